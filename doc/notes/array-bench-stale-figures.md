# Array bench figures that outlived their inputs

The tests of the third cut's array bench (tests/array.test) remove a node from the stand-in cells and
expect the figures that need it to be absent. Three of them printed numbers instead: with the array input
renamed, input_own_pf, drain_pf, drain_ohm and carried_pf all printed 3.99, the coupling capacitance left
in the vector `figure`; with path P90 removed, path_node_90_pf printed path 180's 0.500 pF and the Q residue
read 448040 %. A `let` or `meas` that fails in ngspice keeps the value of its last success.

The bench now clears every vector with `unlet` before the `let` or `meas` that forms it, so a figure that
cannot form prints empty and signoff finds no number. The three tests pass and are no longer listed as
misses.
