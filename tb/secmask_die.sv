`timescale 1ns / 1ps

// Behavioural die with the ports of model/secmask_model.sv. The testbench sets
// the die by writing its variables, which hold a nominal die until then.
module secmask_die (
  input  logic       clk,
  input  logic [3:0] row,
  input  logic [3:0] col,
  input  logic       read,
  input  logic       equalize,
  input  logic       reference,
  input  logic       ref_sign,
  input  logic [5:0] trim,
  input  logic       centre,
  input  logic       comp_en,
  output logic       decision
);

  real        offset_mv = 0.0;
  real        step_mv = 1.15;
  real        reference_mv = 7.0;
  real        pair_mv [16] = '{25.0, -25.0, 11.0, -11.0, 4.0, -4.0, 0.3, -0.3,
                               8.0, -8.0, 6.0, -6.0, 50.0, -50.0, 1.2, -1.2};

  // A set bit n inverts decision n of each five-decision trial of the offset
  // search, counted from the clock on which comp_en rises in equalize mode.
  logic [4:0] flips = '0;

  int         search_count = 0;

  initial decision = 1'b0;

  function automatic real threshold_mv(input int code, input logic centre_in);
    return offset_mv + step_mv * (code - 31.5 + (centre_in ? 0.5 : 0.0));
  endfunction

  function automatic int onehot_index(input logic [3:0] value);
    for (int i = 0; i < 4; i++)
      if (value == (4'b0001 << i)) return i;
    return -1;
  endfunction

  function automatic real input_mv();
    if (read && !equalize && !reference && onehot_index(row) >= 0 && onehot_index(col) >= 0)
      return pair_mv[4 * onehot_index(row) + onehot_index(col)];
    if (reference && !read && !equalize)
      return ref_sign ? reference_mv : -reference_mv;
    return 0.0;
  endfunction

  // evaluation on the falling edge, settled 5 ns later and held
  always @(negedge clk) begin
    if (comp_en === 1'b1) begin
      logic outcome;
      outcome = input_mv() > threshold_mv(trim, centre);
      if (equalize && !read && !reference) begin
        if (flips[search_count % 5]) outcome = ~outcome;
        search_count++;
      end
      decision <= #5 outcome;
    end else begin
      search_count = 0;
    end
  end

endmodule
