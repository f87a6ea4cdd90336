# Drawing procedures shared by the layout scripts

# A script that draws rows sets top_cell, device, drain, gate, half_pair and trunk_x,
# starts buses and cells empty, and may set dummy_style to stripe after this file.
set dummy_style finger

# snap to the 5 nm grid
proc grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc um {value} {
    return [format %.3fum [grid $value]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# drop a via1 on a met1 strip along direction
proc via1 {x y direction} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$direction eq "vertical"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    } else {
        rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    }
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.2}] [expr {$x + 0.165}] [expr {$y + 0.2}]
}

# find the unit finger of a group of devices
proc unit {names} {
    global device
    set units {}
    foreach name $names {
        lassign $device($name) model width length fingers
        lappend units [list $model [grid [expr {double($width) / $fingers}]] [expr {double($length)}]]
    }
    if {[llength [lsort -unique $units]] != 1} {
        error "devices $names do not share one unit finger: $units"
    }
    return [lindex $units 0]
}

# count the finger pairs of a device
proc pairs {name} {
    global device half_pair
    set fingers [lindex $device($name) 3]
    if {[info exists half_pair($name)]} {
        incr fingers $half_pair($name)
    }
    if {$fingers % 2} {
        error "$name has $fingers fingers; a shared row takes pairs around a drain"
    }
    return [expr {$fingers / 2}]
}

# Spread the pairs of each device over the rows, then place each row's pairs
# mirror-symmetric from the ends inwards, odd ones in the middle.
proc mirror_rows {names rows} {
    set load [lrepeat $rows 0]
    foreach name $names {
        set count [pairs $name]
        for {set r 0} {$r < $rows} {incr r} {
            dict set share $name $r [expr {$count / $rows}]
            lset load $r [expr {[lindex $load $r] + $count / $rows}]
        }
        set extra [expr {$count % $rows}]
        while {$extra > 0} {
            set lightest 0
            for {set r 1} {$r < $rows} {incr r} {
                if {[lindex $load $r] < [lindex $load $lightest]} { set lightest $r }
            }
            dict set share $name $lightest [expr {[dict get $share $name $lightest] + 1}]
            lset load $lightest [expr {[lindex $load $lightest] + 1}]
            incr extra -1
        }
    }
    set sequences {}
    for {set r 0} {$r < $rows} {incr r} {
        set total [lindex $load $r]
        set slots [lrepeat $total {}]
        set left 0
        set right [expr {$total - 1}]
        set placed 1
        while {$placed} {
            set placed 0
            foreach name $names {
                if {[dict get $share $name $r] >= 2} {
                    lset slots $left $name
                    lset slots $right $name
                    incr left
                    incr right -1
                    dict set share $name $r [expr {[dict get $share $name $r] - 2}]
                    set placed 1
                }
            }
        }
        foreach name $names {
            if {[dict get $share $name $r] == 1} {
                lset slots $left $name
                incr left
            }
        }
        if {$r % 2} { set slots [lreverse $slots] }
        lappend sequences $slots
    }
    return $sequences
}

# List the diffusion and gate nets of a mirror row, with one dummy at each end
# and more where the row is shorter than the others. An end dummy's gate is
# "dummy"; an off finger's is "-".
proc mirror_nets {sequence source length} {
    global drain gate half_pair
    set ends [expr {$length - [llength $sequence] + 1}]
    set total [expr {2 * ($ends + [llength $sequence])}]
    set diffusions [lrepeat [expr {$ends + 1}] $source]
    set gates [lrepeat $ends dummy]
    foreach name $sequence {
        lappend diffusions $drain($name) $source
        if {[info exists half_pair($name)] && $half_pair($name) > 0} {
            # The off finger is the one whose outer side is a source, where the row ties
            # a dummy's gate, so that it is off and not a diode.
            incr half_pair($name) -1
            if {[llength $gates] < $total / 2} {
                lappend gates - $gate($name)
            } else {
                lappend gates $gate($name) -
            }
        } else {
            lappend gates $gate($name) $gate($name)
        }
    }
    lappend diffusions {*}[lrepeat $ends $source]
    lappend gates {*}[lrepeat $ends dummy]
    return [list $diffusions $gates]
}

# Interleave two devices as a b b a blocks, common centroid, one dummy at each end.
proc centroid_nets {first second drains gates source} {
    lassign $drains drain_a drain_b
    lassign $gates gate_a gate_b
    set blocks [pairs $first]
    if {[pairs $second] != $blocks} {
        error "$first and $second differ in fingers"
    }
    set diffusions [list $drain_a $drain_a]
    set fingers [list dummy]
    for {set i 0} {$i < $blocks} {incr i} {
        lappend diffusions $source $drain_b $source $drain_a
        lappend fingers $gate_a $gate_b $gate_b $gate_a
    }
    lappend diffusions $drain_a
    lappend fingers dummy
    return [list $diffusions $fingers]
}

# Return the ring pitch {x y} of a generated device with a guard ring. The
# constants repeat the generator's own spacings, so recheck DRC after a kit update.
proc ring_size {model width length fingers} {
    set above [expr {[string match pfet* $model] ? 0.32 : 0.275}]
    set height [expr {$width + 2 * $above + 0.33 + 0.69}]
    set core [expr {($fingers - 1) * ($length + 0.29) + $length + 0.58}]
    return [list [expr {$core + 0.85}] $height]
}

# Generate each device cell once. Room for stripes at each end widens the ring
# by one finger pitch each, so that it keeps the size of a row of dummy fingers.
proc make_device {model width length fingers {stripes 0}} {
    global cells
    set key "$model $width $length $fingers $stripes"
    if {![dict exists $cells $key]} {
        set options [list w $width l $length nf $fingers guard 1 viagl 100 viagr 100]
        if {$stripes > 0} {
            lappend options set_x_to_guard [expr {0.425 + $stripes * ($length + 0.29)}]
        }
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$options]
        dict set cells $key $cell
    }
    return [dict get $cells $key]
}

# Place one generated row at centre (x, y) and wire its diffusions and gates to
# met2 buses. Returns the ring's {left bottom right top}.
proc row {name model width length diffusions gates ring x y {reach {}}} {
    global buses top_cell dummy_style
    load $top_cell
    set fingers [llength $gates]

    # count the end dummies, drawn as fingers or as stripes
    set ends 0
    while {$ends < $fingers && [lindex $gates $ends] eq "dummy"} { incr ends }
    set tail 0
    while {$tail < $fingers && [lindex $gates end-$tail] eq "dummy"} { incr tail }
    set stripes 0
    if {$dummy_style eq "stripe" && $ends > 0} {
        if {$tail != $ends} { error "$name has $ends dummies on the left and $tail on the right" }
        if {$length < 0.4} { error "$name: a $length um stripe has no room for its contact" }
        set stripes $ends
    }
    set first $stripes
    set last [expr {$fingers - $stripes}]
    set cell [make_device $model $width $length [expr {$last - $first}] $stripes]
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name

    lassign [ring_size $model $width $length $fingers] ring_width ring_height
    set left [expr {$x - $ring_width / 2}]
    set right [expr {$x + $ring_width / 2}]
    set bottom [expr {$y - $ring_height / 2}]
    set top [expr {$y + $ring_height / 2}]
    set pitch [expr {$length + 0.29}]
    set above [expr {[string match pfet* $model] ? 0.32 : 0.275}]
    set pad_top [expr {$y + $width / 2 + $above + 0.02}]
    set pad_bottom [expr {$y - $width / 2 - $above - 0.02}]
    if {$reach eq {}} {
        set reach [list [expr {$left - 0.3}] [expr {$right + 0.3}]]
    }
    lassign $reach reach_left reach_right
    if {$fingers == 1} {
        set strip_x [list [expr {$x - $length / 2.0 - 0.145}] [expr {$x + $length / 2.0 + 0.145}]]
    } else {
        set strip_x {}
        for {set j 0} {$j <= $fingers} {incr j} {
            lappend strip_x [expr {$x + ($j - $fingers / 2.0) * $pitch}]
        }
    }

    # join the ring sides of stacked rows
    rect m1 [expr {$left - 0.115}] [expr {$bottom - 0.085}] [expr {$left + 0.115}] [expr {$top + 0.085}]
    rect m1 [expr {$right - 0.115}] [expr {$bottom - 0.085}] [expr {$right + 0.115}] [expr {$top + 0.085}]

    # tie outer diffusions of the ring's net to the ring
    set bused {}
    for {set j $first} {$j <= $last} {incr j} {
        set net [lindex $diffusions $j]
        set xs [lindex $strip_x $j]
        if {$net eq $ring && $j == $first} {
            rect li $left [expr {$y - $width / 2 + 0.1}] $xs [expr {$y + $width / 2 - 0.1}]
        } elseif {$net eq $ring && $j == $last} {
            rect li $xs [expr {$y - $width / 2 + 0.1}] $right [expr {$y + $width / 2 - 0.1}]
        } elseif {[lsearch $bused $net] < 0} {
            lappend bused $net
        }
    }

    # put the first gate net on the top pads, the second on the bottom ones
    set gate_nets {}
    foreach net $gates {
        if {$net ni {- dummy} && [lsearch $gate_nets $net] < 0} { lappend gate_nets $net }
    }
    if {[llength $gate_nets] > 2} { error "$name has more than two gate nets" }
    set ring_bus {}
    if {[lsearch $bused $ring] < 0} {
        if {[llength $gate_nets] < 2} {
            set ring_bus $pad_bottom
        } else {
            lappend bused $ring
        }
    }

    # Run a met2 bus along the row for each diffusion net. A single finger with
    # two such nets sends them to opposite sides.
    set count [llength $bused]
    set halves [expr {$fingers == 1 && $count == 2 && $ring_bus ne {}}]
    if {$halves} { set count 1 }
    set spread [expr {$count > 1 ? min(1.0, ($width - 0.8) / ($count - 1)) : 0}]
    set index 0
    foreach net $bused {
        set bus_y [expr {$y + ($index - ($count - 1) / 2.0) * $spread}]
        set bus_left $reach_left
        set bus_right $reach_right
        if {$halves} {
            if {$net eq [lindex $diffusions 0]} {
                set bus_right [expr {[lindex $strip_x 0] + 0.18}]
            } else {
                set bus_left [expr {[lindex $strip_x 1] - 0.18}]
            }
        } else {
            incr index
        }
        rect m2 $bus_left [expr {$bus_y - 0.15}] $bus_right [expr {$bus_y + 0.15}]
        lappend buses [list $net $bus_y $bus_left $bus_right]
        for {set j $first} {$j <= $last} {incr j} {
            if {[lindex $diffusions $j] eq $net} {
                via1 [lindex $strip_x $j] $bus_y vertical
            }
        }
        if {$net eq $ring} {
            via1 $left $bus_y vertical
            via1 $right $bus_y vertical
        }
    }
    if {$ring_bus ne {}} {
        rect m2 $reach_left [expr {$ring_bus - 0.15}] $reach_right [expr {$ring_bus + 0.15}]
        lappend buses [list $ring $ring_bus $reach_left $reach_right]
        via1 $left $ring_bus vertical
        via1 $right $ring_bus vertical
    }

    # run the gate buses over the pads
    foreach net $gate_nets pad_y [list $pad_top $pad_bottom] {
        if {$net eq {}} { continue }
        rect m2 $reach_left [expr {$pad_y - 0.15}] $reach_right [expr {$pad_y + 0.15}]
        lappend buses [list $net $pad_y $reach_left $reach_right]
        for {set i 0} {$i < $fingers} {incr i} {
            if {[lindex $gates $i] eq $net} {
                set gate_x [expr {([lindex $strip_x $i] + [lindex $strip_x [expr {$i + 1}]]) / 2}]
                via1 $gate_x $pad_y horizontal
            }
        }
    }

    # Widen the idle gate pads of short gates to met1's minimum area.
    if {$length < 0.5} {
        for {set i $first} {$i < $last} {incr i} {
            set gate_x [expr {([lindex $strip_x $i] + [lindex $strip_x [expr {$i + 1}]]) / 2}]
            foreach pad_y [list $pad_top $pad_bottom] {
                rect m1 [expr {$gate_x - 0.18}] [expr {$pad_y - 0.13}] [expr {$gate_x + 0.18}] [expr {$pad_y + 0.13}]
            }
        }
    }

    # Tie each dummy gate to its outer diffusion, so that LVS drops the dummy.
    set pad_centre [expr {$y + $width / 2 + $above}]
    for {set i $first} {$i < $last} {incr i} {
        if {[lindex $gates $i] ni {- dummy}} { continue }
        set gate_x [expr {([lindex $strip_x $i] + [lindex $strip_x [expr {$i + 1}]]) / 2}]
        set outer [expr {$i < $fingers / 2 ? $i : $i + 1}]
        set outer_x [lindex $strip_x $outer]
        if {[lindex $diffusions $outer] eq $ring} {
            rect li [expr {$gate_x - 0.15}] [expr {$pad_top - 0.1}] [expr {$gate_x + 0.15}] $top
        } else {
            rect m1 [expr {$outer_x - 0.115}] [expr {$y + $width / 2 - 0.3}] [expr {$outer_x + 0.115}] [expr {$pad_centre + 0.115}]
            rect m1 [expr {min($outer_x, $gate_x) - 0.115}] [expr {$pad_centre - 0.115}] [expr {max($outer_x, $gate_x) + 0.115}] [expr {$pad_centre + 0.115}]
        }
    }

    # Draw the end dummies as poly stripes on field, each tied to the ring through a
    # contact at its top. They stand 0.1 um off the end diffusion (poly.4), and the
    # contact 0.33 um off it (licon.14 and licon.9 against pdiff).
    set poly_bottom [expr {$y - $width / 2 - $above - 0.165}]
    set poly_top [expr {$y + $width / 2 + $above + 0.165}]
    for {set k 0} {$k < $stripes} {incr k} {
        foreach side {-1 1} {
            set edge [expr {[lindex $strip_x [expr {$side < 0 ? $first : $last}]] + $side * 0.145}]
            set inner [expr {$edge + $side * (0.1 + $k * $pitch)}]
            set outer [expr {$inner + $side * $length}]
            rect poly [expr {min($inner, $outer)}] $poly_bottom [expr {max($inner, $outer)}] $poly_top
            set contact_inner [expr {$inner + $side * 0.15}]
            set contact_outer [expr {$outer - $side * 0.08}]
            set contact_left [expr {min($contact_inner, $contact_outer)}]
            set contact_right [expr {max($contact_inner, $contact_outer)}]
            rect li $contact_left [expr {$pad_centre - 0.165}] $contact_right $top
            rect pc [expr {$contact_left + 0.08}] [expr {$pad_centre - 0.085}] [expr {$contact_right - 0.08}] [expr {$pad_centre + 0.085}]
        }
    }

    set shown [expr {$stripes > 0 ? ", [expr {2 * $stripes}] dummy stripes" : ""}]
    puts "placed $name: [expr {$last - $first}] fingers of $model [format %.2f $width]/$length$shown"
    return [list $left $bottom $right $top]
}

# Draw a net's met3 trunk and drop a via2 on every bus of the net it crosses.
proc trunk {net y1 y2 {x {}}} {
    global buses trunk_x
    if {$x eq {}} { set x $trunk_x($net) }
    rect m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    set taps 0
    foreach bus $buses {
        lassign $bus bus_net bus_y bus_left bus_right
        if {$bus_net eq $net && $bus_left < $x - 0.3 && $bus_right > $x + 0.3 && $bus_y > $y1 && $bus_y < $y2} {
            via2 $x $bus_y
            incr taps
        }
    }
    if {$taps == 0} {
        error "the $net trunk at $x meets none of its buses"
    }
    return $taps
}

# Join a net's trunks over met4 at height y.
proc link {net y from to} {
    via3 $from $y
    via3 $to $y
    rect m4 [expr {min($from, $to) - 0.165}] [expr {$y - 0.2}] [expr {max($from, $to) + 0.165}] [expr {$y + 0.2}]
}

# Label each port on its rectangle, {layer x1 y1 x2 y2} in the dict pins, in the order given.
proc label_ports {ports pins} {
    set index 1
    foreach net $ports {
        lassign [dict get $pins $net] layer x1 y1 x2 y2
        box [um $x1] [um $y1] [um $x2] [um $y2]
        label $net c $layer
        port make $index
        incr index
    }
}

# Write the top cell and its generated devices, and the GDS, into the working folder.
proc write_cell {name} {
    select top cell
    set size [box size]
    cellname delete (UNNAMED)
    puts "$name: [format %.2f [expr {[lindex $size 0] * 0.005}]] x [format %.2f [expr {[lindex $size 1] * 0.005}]] um"
    writeall force
    gds write $name.gds
    puts "wrote $name.gds"
}
