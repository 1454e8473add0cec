# Groups that the constants turn off

# Tell whether the when string cond of an edge of instance is false at every level of the inputs
# that no constant sets. A when that cannot be read stops with an error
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

# Disable every conditional edge whose when the constants make false, and return how many.
# OpenSTA 3.1.0 leaves such a group out of the arrival but still takes its transition table into
# the output slew, so a stage tied in a state that is not its slowest would hand the slowest
# group's slew to the next stage. Call it after link_design on a netlist whose side inputs are
# tied in the netlist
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
