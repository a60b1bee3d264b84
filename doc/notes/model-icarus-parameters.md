# Model parameters in Icarus 13

## Cause

The first model kept its parameters in an associative array indexed by name and chose the parameter in a `case` on the name. Icarus 13 (-g2012) rejects associative arrays with string keys, and a `case` on a string compiles but fails at run time with "%cmp/u operand width mismatch", so every parameter kept its default. Functions with `inout` arguments are also rejected.

## Fix

Every parameter is a module variable set by an `if` chain on the name, the trim curve is an array over the 64 codes with a flag for each tabulated one, and both random streams are module variables that one function draws from. An unknown name or a line without a name and a value stops the run with `$fatal`.
