# Slew of a disabled timing group

The files here are made up for the tests `Chains.OpenStaTakesTheSlewOfADisabledGroup`, `Chains.DisablingFalseGroupsGivesTheOwnGroupsSlew` and `Chains.WhenIsFalseUnderTheConstants`, and hold none of the kit's numbers. `two_groups.lib` has one two-input cell `xg` whose A-to-Y arc has a group for B low (0.1 ns delay, 0.02 ns transition) and one for B high (0.3 ns, 0.5 ns), and a buffer `bf` whose delay grows with its input slew. `chain_low.v` ties B low and `chain_high.v` ties it high, each driving the buffer from Y. `slew.tcl` reports the path, after `disable_false_when` of `sta/false_when.tcl` when CASE_DISABLE is 1. `unlinked.tcl` calls `disable_false_when` with no design linked, and `when.tcl` asks `when_is_false` about a list of `when` strings on `chain_low.v`.

OpenSTA 3.1.0 takes the 0.1 ns delay of the enabled group but the 0.5 ns transition of the disabled one at Y, so the buffer is timed at 0.0995 ns instead of 0.0501 ns. The first test fails once a build of OpenSTA takes the enabled group's transition. After `disable_false_when` OpenSTA takes 0.02 ns with B low and still 0.5 ns with B high, which the second test holds.
