# Integrator core layout

# device sizes: model, total width, length, fingers
set device(xdiode) {nfet_01v8 32 4 2}
set device(xnref) {nfet_01v8 32 4 2}
set device(xpref) {pfet_01v8 128 4 8}
set device(xreplica) {pfet_01v8 32 4 2}
set device(xsink) {nfet_01v8 4 4 1}
set device(xkickclamp) {nfet_01v8 0.42 0.5 1}
set device(xinvp) {pfet_01v8 0.42 0.15 1}
set device(xinvn) {nfet_01v8 0.42 0.5 1}
set device(xkick) {nfet_01v8 0.42 1 1}
set device(xkickpd) {nfet_01v8 0.42 0.5 1}
set device(xpdn) {nfet_01v8 0.84 0.15 1}
set device(xpdp) {pfet_01v8 0.84 0.15 1}
set device(xtop) {pfet_01v8 496 4 31}
set device(xpa) {pfet_01v8 180 0.72 10}
set device(xpb) {pfet_01v8 180 0.72 10}
set device(xna) {nfet_01v8_lvt 64 4 4}
set device(xnb) {nfet_01v8_lvt 64 4 4}
set device(xbot) {nfet_01v8 128 8 16}
set device(xtaila) {pfet_01v8 64 4 4}
set device(xtailb) {pfet_01v8 64 4 4}
set device(xsa) {pfet_01v8_lvt 48 2 4}
set device(xra) {pfet_01v8_lvt 48 2 4}
set device(xsb) {pfet_01v8_lvt 48 2 4}
set device(xrb) {pfet_01v8_lvt 48 2 4}
set device(xds) {nfet_01v8 16 8 2}
set device(xd) {nfet_01v8 16 8 2}
set device(xpd) {nfet_01v8 0.42 0.5 1}

# drain and gate of each mirror device
array set drain {
    xdiode ibias xnref pbias xpref pbias xreplica kickon xtop vtop
    xtaila taila xtailb tailb xbot vbot xd cmctl xds dump
}
array set gate {
    xdiode ibias xnref ibias xpref pbias xreplica pbias xtop pbias
    xtaila pbias xtailb pbias xbot cmctl xd cmctl xds dump
}

# mirror devices with off fingers: that many of their pairs have one finger off, its gate
# on the source, drawn as the circuit's xtopoff
array set half_pair {xtop 1}

# small devices, bottom to top: drain, source and gate
set small_nmos {
    xpd {cmctl vss pd}
    xpdn {ibias vss pd}
    xkickclamp {kickon vss pd}
    xsink {kickon vss ibias}
    xinvn {kickgate vss kickon}
    xkickpd {kick vss pdb}
    xkick {pbias kick kickgate}
}
set small_pmos {
    xinvp {kickgate vdd kickon}
    xpdp {pbias vdd pdb}
}

# met3 trunks: over the input and bias rows, 3 um apart, the bias row's between and right of
# the input rows' (which run over the bias row too); then over the CMFB pairs and over the
# small devices, each from the left edge of its group
array set trunk_x {
    vtop 2.0 outn 5.0 vgp 8.0 vgn 14.0 outp 17.0 vbot 20.0
    pbias 11.0 ibias 23.0 vss 26.0
}
set cmfb_offset {taila 1.5 tailb 3.5 dump 5.5 cmctl 7.5 sensep 9.5 sensen 11.5 vcm 13.5}
set column_offset {
    pbias 0.4 ibias 1.4 cmctl 2.4 vdd 3.4 vss 4.4
    pd 5.4 pdb 6.4 kickon 7.4 kickgate 8.4 kick 9.4
}

set ports {vdd vss ibias pd pdb vcm vgp vgn outp outn sensep sensen pbias}
set buses {}
set cells {}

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
# and more where the row is shorter than the others.
proc mirror_nets {sequence source length} {
    global drain gate half_pair
    set ends [expr {$length - [llength $sequence] + 1}]
    set total [expr {2 * ($ends + [llength $sequence])}]
    set diffusions [lrepeat [expr {$ends + 1}] $source]
    set gates [lrepeat $ends -]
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
    lappend gates {*}[lrepeat $ends -]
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
    set fingers [list -]
    for {set i 0} {$i < $blocks} {incr i} {
        lappend diffusions $source $drain_b $source $drain_a
        lappend fingers $gate_a $gate_b $gate_b $gate_a
    }
    lappend diffusions $drain_a
    lappend fingers -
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

# generate each device cell once
proc make_device {model width length fingers} {
    global cells
    set key "$model $width $length $fingers"
    if {![dict exists $cells $key]} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w $width l $length nf $fingers guard 1 viagl 100 viagr 100]
        dict set cells $key $cell
    }
    return [dict get $cells $key]
}

# Place one generated row at centre (x, y) and wire its diffusions and gates to
# met2 buses. Returns the ring's {left bottom right top}.
proc row {name model width length diffusions gates ring x y {reach {}}} {
    global buses
    load integrator_core
    set fingers [llength $gates]
    set cell [make_device $model $width $length $fingers]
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
    for {set j 0} {$j <= $fingers} {incr j} {
        set net [lindex $diffusions $j]
        set xs [lindex $strip_x $j]
        if {$net eq $ring && $j == 0} {
            rect li $left [expr {$y - $width / 2 + 0.1}] $xs [expr {$y + $width / 2 - 0.1}]
        } elseif {$net eq $ring && $j == $fingers} {
            rect li $xs [expr {$y - $width / 2 + 0.1}] $right [expr {$y + $width / 2 - 0.1}]
        } elseif {[lsearch $bused $net] < 0} {
            lappend bused $net
        }
    }

    # put the first gate net on the top pads, the second on the bottom ones
    set gate_nets {}
    foreach net $gates {
        if {$net ne "-" && [lsearch $gate_nets $net] < 0} { lappend gate_nets $net }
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
        for {set j 0} {$j <= $fingers} {incr j} {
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
        for {set i 0} {$i < $fingers} {incr i} {
            set gate_x [expr {([lindex $strip_x $i] + [lindex $strip_x [expr {$i + 1}]]) / 2}]
            foreach pad_y [list $pad_top $pad_bottom] {
                rect m1 [expr {$gate_x - 0.18}] [expr {$pad_y - 0.13}] [expr {$gate_x + 0.18}] [expr {$pad_y + 0.13}]
            }
        }
    }

    # Tie each dummy gate to its outer diffusion, so that LVS drops the dummy.
    set pad_centre [expr {$y + $width / 2 + $above}]
    for {set i 0} {$i < $fingers} {incr i} {
        if {[lindex $gates $i] ne "-"} { continue }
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

    puts "placed $name: $fingers fingers of $model [format %.2f $width]/$length"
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

# start a clean top cell
drc off
cellname create integrator_core
load integrator_core
box 0 0 0 0
puts "drawing integrator_core"

# find the row units
set pmos_unit [unit {xtop xpref xtaila xtailb xreplica}]
set sink_unit [unit {xbot xd xds}]
set bias_unit [unit {xdiode xnref}]
set input_n_unit [unit {xna xnb}]
set input_p_unit [unit {xpa xpb}]
set cmfb_unit [unit {xsa xra xsb xrb}]

# draw the sink rows at the bottom
set sink_rows [mirror_rows {xbot xd xds} 2]
set length [tcl::mathfunc::max {*}[lmap sequence $sink_rows {llength $sequence}]]
lassign [ring_size {*}$sink_unit [expr {2 * $length + 2}]] sink_width sink_height
set index 0
foreach sequence $sink_rows {
    lassign [mirror_nets $sequence vss $length] diffusions gates
    puts "pattern sink$index: $sequence"
    set ring_box [row sink$index {*}$sink_unit $diffusions $gates vss \
        [expr {0.5 + $sink_width / 2}] [expr {0.5 + ($index + 0.5) * $sink_height}]]
    incr index
}
set sink_bottom 0.5
set sink_box $ring_box
set sink_top [lindex $sink_box 3]

# draw the bias diode and reference row
lassign [mirror_rows {xdiode xnref} 1] sequence
puts "pattern bias: $sequence"
lassign [mirror_nets $sequence vss [llength $sequence]] diffusions gates
lassign [ring_size {*}$bias_unit [llength $gates]] bias_width bias_height
set bias_box [row bias {*}$bias_unit $diffusions $gates vss \
    [expr {0.5 + $bias_width / 2}] [expr {$sink_top + 0.6 + $bias_height / 2}]]

# draw the NMOS inputs in common centroid
lassign [centroid_nets xna xnb {outn outp} {vgp vgn} vbot] diffusions gates
lassign [ring_size {*}$input_n_unit [llength $gates]] input_n_width input_n_height
set input_n_box [row input_n {*}$input_n_unit $diffusions $gates vss \
    [expr {0.5 + $input_n_width / 2}] [expr {[lindex $bias_box 3] + 0.6 + $input_n_height / 2}]]

# draw the PMOS inputs in their own well on vtop
lassign [centroid_nets xpa xpb {outn outp} {vgp vgn} vtop] diffusions gates
lassign [ring_size {*}$input_p_unit [llength $gates]] input_p_width input_p_height
set input_p_box [row input_p {*}$input_p_unit $diffusions $gates vtop \
    [expr {0.5 + $input_p_width / 2}] [expr {[lindex $input_n_box 3] + 2.0 + $input_p_height / 2}]]

# draw the CMFB pairs, one well for each tail
lassign [centroid_nets xsb xrb {dump cmctl} {sensen vcm} tailb] diffusions gates
lassign [ring_size {*}$cmfb_unit [llength $gates]] cmfb_width cmfb_height
set cmfb_left [expr {max([lindex $bias_box 2], [lindex $input_n_box 2], [lindex $input_p_box 2]) + 2.5}]
set cmfb_x [expr {$cmfb_left + $cmfb_width / 2}]
foreach {net offset} $cmfb_offset {
    set trunk_x($net) [expr {$cmfb_left + $offset}]
}
set cmfb_b_box [row cmfb_b {*}$cmfb_unit $diffusions $gates tailb \
    $cmfb_x [expr {$sink_top + 2.0 + $cmfb_height / 2}]]
lassign [centroid_nets xsa xra {dump cmctl} {sensep vcm} taila] diffusions gates
set cmfb_a_box [row cmfb_a {*}$cmfb_unit $diffusions $gates taila \
    $cmfb_x [expr {[lindex $cmfb_b_box 3] + 2.0 + $cmfb_height / 2}]]

# draw the PMOS mirror rows at the top
set mirror_rows [mirror_rows {xtop xpref xtaila xtailb xreplica} 2]
set length [tcl::mathfunc::max {*}[lmap sequence $mirror_rows {llength $sequence}]]
lassign [ring_size {*}$pmos_unit [expr {2 * $length + 2}]] mirror_width mirror_height
set mirror_bottom [expr {max([lindex $input_p_box 3], [lindex $cmfb_a_box 3]) + 2.0}]
set index 0
foreach sequence $mirror_rows {
    lassign [mirror_nets $sequence vdd $length] diffusions gates
    puts "pattern mirror$index: $sequence"
    set ring_box [row mirror$index {*}$pmos_unit $diffusions $gates vdd \
        [expr {0.5 + $mirror_width / 2}] [expr {$mirror_bottom + ($index + 0.5) * $mirror_height}]]
    incr index
}
set mirror_box $ring_box
set mirror_top [lindex $mirror_box 3]

# Stack single-finger devices upwards in the column from level, each in its own ring
# on the ring net, gap apart. Returns the level above the last one.
proc stack_small {devices ring gap level} {
    global column_centre column_reach small_box
    foreach {name nets} $devices {
        lassign $nets drain_net source_net gate_net
        set model [unit $name]
        lassign [ring_size {*}$model 1] small_width small_height
        set small_box($name) [row $name {*}$model [list $drain_net $source_net] [list $gate_net] \
            $ring $column_centre [expr {$level + $small_height / 2}] $column_reach]
        set level [expr {[lindex $small_box($name) 3] + $gap}]
    }
    return $level
}

# stack the small devices right of the CMFB pairs
set column_left [expr {[lindex $cmfb_a_box 2] + 1.0}]
set column_reach [list $column_left [expr {$column_left + 10.1}]]
set column_centre [expr {$column_left + 4.9}]
foreach {net offset} $column_offset {
    set column_x($net) [expr {$column_left + $offset}]
}
if {[lindex $column_reach 1] > [lindex $mirror_box 2] - 0.5} {
    error "the small devices reach beyond the mirror rows"
}
set level [stack_small $small_nmos vss 0.6 [expr {$sink_top + 1.5}]]
set level [stack_small $small_pmos vdd 0.0 [expr {$level + 1.4}]]
set column_top $level
if {$column_top > $mirror_bottom - 1.5} {
    error "the small devices reach the mirror rows"
}

# route the trunks
puts "routing trunks"
set bottom 0.0
set top [expr {$mirror_top + 0.5}]
foreach {net y1 y2} [list \
    pbias $bottom $mirror_top \
    vtop [lindex $input_p_box 1] $mirror_top \
    taila [lindex $cmfb_a_box 1] $mirror_top \
    tailb [lindex $cmfb_b_box 1] $mirror_top \
    outn $bottom [lindex $input_p_box 3] \
    outp $bottom [lindex $input_p_box 3] \
    vgp $bottom [lindex $input_p_box 3] \
    vgn $bottom [lindex $input_p_box 3] \
    vbot $sink_bottom [lindex $input_n_box 3] \
    ibias $bottom [lindex $bias_box 3] \
    vss $bottom [lindex $input_n_box 3] \
    dump $sink_bottom [lindex $cmfb_a_box 3] \
    cmctl $sink_bottom [lindex $cmfb_a_box 3] \
    sensep $bottom [lindex $cmfb_a_box 3] \
    sensen $bottom [lindex $cmfb_b_box 3] \
    vcm $bottom [lindex $cmfb_a_box 3] \
] {
    puts "routed $net: [trunk $net $y1 $y2] taps"
}
foreach {net y1 y2} [list \
    pbias 0.5 $column_top \
    ibias 0.5 $column_top \
    cmctl 0.5 $column_top \
    vdd [lindex $small_box(xinvp) 1] $top \
    vss 0.5 $column_top \
    pd $bottom $column_top \
    pdb $bottom $column_top \
    kickon 0.5 $mirror_top \
    kickgate 0.5 $column_top \
    kick 0.5 $column_top \
] {
    puts "routed $net over the small devices: [trunk $net $y1 $y2 $column_x($net)] taps"
}

# join the column's trunks to the main ones over met4
set link_y [expr {$sink_top - 1.5}]
foreach net {pbias ibias cmctl vss} {
    link $net $link_y $trunk_x($net) $column_x($net)
    set link_y [expr {$link_y - 2.0}]
}

# label the ports at the trunk ends
set index 1
foreach net $ports {
    if {$net eq "vdd"} {
        set x $column_x($net)
        box [um [expr {$x - 0.2}]] [um [expr {$top - 0.4}]] [um [expr {$x + 0.2}]] [um $top]
    } else {
        set x [expr {[info exists trunk_x($net)] ? $trunk_x($net) : $column_x($net)}]
        box [um [expr {$x - 0.2}]] [um $bottom] [um [expr {$x + 0.2}]] [um [expr {$bottom + 0.4}]]
    }
    label $net c m3
    port make $index
    incr index
}

# write the cell
select top cell
set size [box size]
cellname delete (UNNAMED)
puts "integrator_core: [format %.2f [expr {[lindex $size 0] * 0.005}]] x [format %.2f [expr {[lindex $size 1] * 0.005}]] um"
writeall force
gds write integrator_core.gds
puts "wrote integrator_core.gds"
quit -noprompt
