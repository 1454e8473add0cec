# Slew of a disabled timing group

The files here are made up for `Chains.OpenStaTakesTheSlewOfADisabledGroup` and hold none of the kit's numbers. `two_groups.lib` has one two-input cell `xg` whose A-to-Y arc has a group for B low (0.1 ns delay, 0.02 ns transition) and one for B high (0.3 ns, 0.5 ns), and a buffer `bf` whose delay grows with its input slew. `chain.v` ties B low and drives the buffer from Y. `slew.tcl` reports the path.

OpenSTA 3.1.0 takes the 0.1 ns delay of the enabled group but the 0.5 ns transition of the disabled one at Y, so the buffer is timed at 0.0995 ns instead of 0.0501 ns. The test fails once a build of OpenSTA takes the enabled group's transition.
