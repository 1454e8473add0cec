# Disable the conditional timing groups that the design's constants turn off
#
# OpenSTA 3.1.0 leaves a timing group whose when is false under the constants (1'b0 and 1'b1 in
# Verilog, tie cells, set_case_analysis) out of the arrival, yet still takes its transition table
# into the slew at the output pin, so a stage tied in any state but its slowest hands the slowest
# group's slew to the next stage. set_disable_timing on the group's edge leaves it out of both.
# Call disable_false_when after link_design and after the last set_case_analysis. It disables
# every conditional edge whose when is false for each level of the inputs that no constant sets,
# and returns how many it disabled. A when that it cannot read stops it with an error

# 1 when the when string cond of an edge of instance is false for each level of the free inputs
proc when_is_false {instance cond} {
  set levels [dict create]
  foreach pin [get_pins -of_objects $instance] {
    dict set levels [get_name [$pin port]] [sta::pin_sim_logic_value $pin]
  }

  # Write cond as a Tcl expression, a constant input as its level and a free one as a variable
  set expression ""
  set free {}
  foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|\S} $cond] {
    if {[regexp {^[A-Za-z_]} $token]} {
      if {![dict exists $levels $token]} {
        error "the when \"$cond\" of [get_full_name $instance] names $token, which is no pin of it"
      }
      set level [dict get $levels $token]
      if {$level == "0" || $level == "1"} {
        append expression $level
      } else {
        if {[lsearch -exact $free $token] < 0} {
          lappend free $token
        }
        append expression "\$free_level($token)"
      }
    } else {
      switch -- $token {
        "!" { append expression "!" }
        "*" - "&" { append expression " && " }
        "+" - "|" { append expression " || " }
        "^" { append expression " ^ " }
        "(" - ")" - "0" - "1" { append expression $token }
        default {
          error "the when \"$cond\" of [get_full_name $instance] holds $token, which is not read"
        }
      }
    }
  }
  if {$expression == ""} {
    error "the when of [get_full_name $instance] is empty"
  }

  # Try every level of the free inputs
  for {set code 0} {$code < (1 << [llength $free])} {incr code} {
    set index 0
    foreach name $free {
      set free_level($name) [expr {($code >> $index) & 1}]
      incr index
    }
    if {[expr $expression]} {
      return 0
    }
  }
  return 1
}

proc disable_false_when {} {
  set count 0
  foreach instance [get_cells -hierarchical *] {
    # OpenSTA 3.1.0 gives the edges of one instance as one list inside the list
    foreach edges [get_timing_edges -of_objects $instance] {
      foreach edge $edges {
        set cond [$edge cond]
        if {$cond != "" && [when_is_false $instance $cond]} {
          set_disable_timing $edge
          incr count
        }
      }
    }
  }
  return $count
}
