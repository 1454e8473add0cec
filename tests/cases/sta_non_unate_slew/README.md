# Slew of a non_unate timing group

The files here are made up for the test `Chains.OpenStaTimesANonUnateGroupFromBothEdges` and hold none of the kit's numbers. `non_unate.lib` has a buffer `rf` whose rising output has a 0.02 ns transition and whose falling output 0.2 ns, and a two-input cell `nx` whose A-to-Y group is non_unate, with a transition of 0.01 ns at a 0.01 ns input slew and 1 ns at 1 ns. `chain.v` drives `nx` A from `rf` with B tied high, so `nx` follows A. `slew.tcl` reports the path for a rising and a falling input.

OpenSTA 3.1.0 times the rising path's `nx` arc from A's rising slew (delay 0.101 ns) but gives Y the 0.2 ns transition that A's falling slew of 0.2 ns yields, because it takes the output slew of both input edges of a non_unate group. `opcorner chains` expects this after a non_unate stage, and the test fails once a build of OpenSTA takes the slew of the path's own input edge alone.
