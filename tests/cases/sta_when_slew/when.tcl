# when_is_false of sta/false_when.tcl on stage1 of chain_low.v (A free, B tied low): prints each
# when string with 1 where it is false for both levels of A, 0 where not, or the error it gives
read_liberty two_groups.lib
read_verilog chain_low.v
link_design chain
source ../../../sta/false_when.tcl
foreach cond {B !B A*B A+B A*!B !A*!B (A+!A)*B A^B !(A^B)*B 0 1 A&B A|B A%B C {}} {
  if {[catch {when_is_false [get_cells stage1] $cond} result]} {
    puts "when {$cond} error: $result"
  } else {
    puts "when {$cond} $result"
  }
}
