# Taulis logic block pins

# Core and test buffer side, west to east
set south_pins {clk_seq en track_en zero buf_en pre sel_p sel_n}

# Tester and calibration side, west to east
set north_pins {rst_n test_en start side hold_exp[2] hold_exp[1] hold_exp[0] busy cal}

# Collect the x ranges of the met4 supply stripes, which run over both edges
proc stripe_bands {block} {
  set bands {}
  foreach net [$block getNets] {
    if {[$net getSigType] ni {POWER GROUND}} {
      continue
    }
    foreach swire [$net getSWires] {
      foreach box [$swire getWires] {
        if {![$box isVia] && [[$box getTechLayer] getName] eq "met4"} {
          lappend bands [list [$box xMin] [$box xMax]]
        }
      }
    }
  }
  return $bands
}

# Place pins on met2 tracks, spread evenly over the core's width. Each is twice
# the minimum width and 1 um deep, so that a wire of the top level can land on it
# from outside the die. The top level joins each stripe at the edge with its own
# met4, so each pin keeps 1 um clear of every stripe to keep its wire out from
# under that supply wire.
proc place_edge {names edge} {
  set block [ord::get_db_block]
  set micron [$block getDbUnitsPerMicron]
  set die [$block getDieArea]
  set core [$block getCoreArea]
  set layer [[$block getTech] findLayer met2]
  set half_width [expr {0.14 * $micron}]
  set clearance [expr {1.0 * $micron}]
  set bands [stripe_bands $block]
  if {[llength $bands] == 0} {
    error "no met4 supply stripe to keep the pins clear of"
  }

  # Keep the tracks inside the core that clear every stripe
  set tracks {}
  foreach x [[$block findTrackGrid $layer] getGridX] {
    if {$x < [$core xMin] || $x > [$core xMax]} {
      continue
    }
    set clear 1
    foreach band $bands {
      lassign $band low high
      if {$x + $half_width + $clearance > $low && $x - $half_width - $clearance < $high} {
        set clear 0
      }
    }
    if {$clear} {
      lappend tracks $x
    }
  }

  if {$edge eq "south"} {
    set y [expr {double([$die yMin]) / $micron}]
  } else {
    set y [expr {double([$die yMax]) / $micron}]
  }

  # Take the free track nearest to each even slot, keeping the order
  set step [expr {double([$core dx]) / [llength $names]}]
  set last -1
  set index 0
  foreach name $names {
    if {[$block findBTerm $name] eq "NULL"} {
      error "no port $name in the design"
    }
    set slot [expr {[$core xMin] + ($index + 0.5) * $step}]
    set best ""
    foreach x $tracks {
      if {$x > $last && ($best eq "" || abs($x - $slot) < abs($best - $slot))} {
        set best $x
      }
    }
    if {$best eq ""} {
      error "no free met2 track for $name on the $edge edge"
    }
    set last $best
    place_pin -pin_name $name -layer met2 -location [list [expr {double($best) / $micron}] $y] \
      -pin_size {0.28 1.0} -force_to_die_boundary
    incr index
  }
}

# Place every port, then check that none is left to the pin placer
place_edge $south_pins south
place_edge $north_pins north

set placed [concat $south_pins $north_pins]
foreach bterm [[ord::get_db_block] getBTerms] {
  set name [$bterm getName]
  if {[$bterm getSigType] ni {POWER GROUND} && [lsearch -exact $placed $name] < 0} {
    error "port $name has no place on an edge"
  }
}
