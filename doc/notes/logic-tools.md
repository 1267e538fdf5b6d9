# Tool traps met in the logic tests

## Icarus Verilog 13
For a fully known concatenation `$isunknown({a, b})` returned 0, as it should, but its negation
`!$isunknown({a, b})` returned 0 too. The testbenches find unknown bits with a reduction XOR instead
(`(^value) !== 1'bx`).
Icarus also rejects `case` on a string and `automatic` variables in static blocks, so the stimulus testbench
picks its scenario with `if` and `==`.

## ngspice control language
In `let ok = a < b`, the `<` is taken as input redirection and the line fails. The relational operators
`lt` and `gt` and the logical `and` work. Measures made after the first transient live in that run's plot,
so after a second `tran` they are "not available", and an `if` on them is silently false. The cosimulation
test keeps each run's verdict in a variable (`set trim_ok = $&ok`) before starting the next run, and starts
every verdict at 0 so that a measure that fails counts as a failure.
