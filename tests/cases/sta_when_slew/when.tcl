# Readings of when strings

# Load chain_low.v, with A free and B tied low
read_liberty two_groups.lib
read_verilog chain_low.v
link_design chain
source ../../../sta/false_when.tcl

# Print 1 for a when that is false at both levels of A, 0 for one that is not, or the error
foreach cond {B !B A*B A+B A*!B !A*!B (A+!A)*B A^B !(A^B)*B 0 1 A&B A|B A%B C {}} {
  if {[catch {when_is_false [get_cells stage1] $cond} result]} {
    puts "when {$cond} error: $result"
  } else {
    puts "when {$cond} $result"
  }
}
