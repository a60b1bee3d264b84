# Controller d_cosim port width and order

## Cause

The first cosimulation wrapper brought every controller output out on one 59-bit port. The run gave wrong levels on most pins (row and col all low after reset) because the Icarus shim of d_cosim holds one 32-bit word per Verilog port, so bits above 31 are lost and the bit masks of a wider port are wrong.

Splitting the instance into one SPICE vector per Verilog port then failed to parse ("Too many connections"). The d_cosim instance takes exactly one input, one output and one inout vector.

## Fix

The wrapper `secmask_cosim` has one 3-bit input port and four output ports of at most 18 bits (`control`, `status`, `key`, `stable`). On the SPICE side they form one output vector, because the shim joins the Verilog output ports in their order of declaration. Within each port the first SPICE node is the most significant bit, so `benches/secmask_logic.inc` lists the nodes of each port from the highest index down.
