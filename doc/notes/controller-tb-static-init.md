# Static initialisers in the testbench monitor

## Cause

The sequence monitor declared its trial and bit indices with an initialiser inside a procedural block (`int t = (clock - 16) / 5;`). Such a variable is static, so the initialiser runs once at time 0 and never again, and every search clock was checked against trial -3. Icarus only warns about the missing lifetime.

## Fix

The indices are declared first and assigned on their own line in the monitor. Initialisers are kept only inside automatic functions.
