# Summer layout

source [file join [file dirname [info script]] draw.tcl]

set ports {vss x1p x1n x2p x2n dp dn sump sumn}

# resistors: schematic length, legs, left and right terminal nets
array set resistor {
    rxp {616.34 10 x1p x2n}
    rxn {616.34 10 x1n x2p}
    rd0p1 {550.91 8 dp r0p1}
    rd0p2 {550.91 8 r0p1 r0p2}
    rd0p3 {550.91 8 r0p2 r0p3}
    rd0p4 {550.91 8 r0p3 sump}
    rd0n1 {550.91 8 dn r0n1}
    rd0n2 {550.91 8 r0n1 r0n2}
    rd0n3 {550.91 8 r0n2 r0n3}
    rd0n4 {550.91 8 r0n3 sumn}
    rf1p {288.67 4 x1p sump}
    rf1n {288.67 4 x1n sumn}
    rf2p {288.67 4 x2p sump}
    rf2n {288.67 4 x2n sumn}
}

# Array order, left to right. Rx is one device a side and so offsets its own pair; the R0
# segments are ordered to cancel it, and the sides' centroids meet within 0.1 um.
set order {rxp rxn rd0p1 rd0n1 rd0p2 rd0n2 rd0n3 rd0n4 rd0p3 rd0p4 rf1p rf1n rf2p rf2n}

# capacitors: size, top plate net, bottom plate net
array set capacitor {
    cf1p {24.07 sump x1p}
    cf2p {24.07 sump x2p}
    cd0p {9.1 sump dp}
    cxp {15.58 x1p x2n}
    cf1n {24.07 sumn x1n}
    cf2n {24.07 sumn x2n}
    cd0n {9.1 sumn dn}
    cxn {15.58 x1n x2p}
}

# capacitor columns, bottom unit first; the left one is mirrored so that both top plates
# face the middle channel
set column_left {cxp cd0p cf2p cf1p}
set column_right {cxn cd0n cf2n cf1n}

# Bus tracks under the array, bottom first; r0p and r0n carry the R0 joints. Each sum track
# lies between inputs of its own side, so that track coupling only adds to its own shunts.
set tracks {dp x2p sump x1p x1n sumn x2n dn r0n r0p}

# trunks of each channel, left to right
set channel_nets(left) {x2n dp x2p x1p}
set channel_nets(middle) {sump x1p x1n sumn}
set channel_nets(right) {x1n x2p dn x2n}

# geometry
set pitch 0.83
set width 0.35
set track_bottom 1.1
set track_pitch 0.7
set ring_left 0.5
set ring_bottom 8.0
set strap_top 0.5
set plate_gap 1.25
set trunk_gap 1.5
set trunk_pitch 1.0
set column_bottom 8.6

proc track_y {net} {
    global tracks track_bottom track_pitch
    if {[string match r0?? $net]} { set net [string range $net 0 2] }
    return [expr {$track_bottom + [lsearch $tracks $net] * $track_pitch}]
}

proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Extend a net's span to cover x.
proc reach {net x} {
    global span
    if {![info exists span($net)]} {
        set span($net) [list $x $x]
    }
    lassign $span($net) low high
    set span($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

# start a clean top cell
drc off
cellname create summer
load summer
box 0 0 0 0
puts "drawing summer"

# Leg positions: one dummy stripe at each end, the devices' legs between. The dummies stand
# 0.7 um off the outer legs, since Magic keeps unrelated poly 0.4 um from the resistor's
# implant (rpm.3, rpm.7), which is wider than the leg.
set dummy_gap 0.7
set base [expr {$ring_bottom + 0.17 + 0.48}]
set dummy_left [expr {$ring_left + 0.17 + 0.48 + $width / 2}]
set first_leg [expr {$dummy_left + $width + $dummy_gap}]
set leg 0
foreach name $order {
    lassign $resistor($name) length legs
    set first($name) $leg
    incr leg $legs
}
set dummy_right [expr {$first_leg + ($leg - 1) * $pitch + $width + $dummy_gap}]
set ring_right [expr {$dummy_right + $width / 2 + 0.48 + 0.17}]
puts "pattern resistors: $order, one dummy stripe at each end"

# Place each resistor as one generated snake. Magic extracts a snake of n legs of length
# leg as n * leg + 1.07 + 0.13 n, counting its heads and bends, so the leg is set from that.
# Legs are kept on a 0.01 um grid, because a 10-leg snake with a 61.395 um leg extracted
# 0.8 um long.
set tallest 0
foreach name $order {
    lassign $resistor($name) length legs left right
    set leg_length [format %.2f [expr {($length - 1.07 - 0.13 * $legs) / $legs}]]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_0p35 \
        w $width l $leg_length nx $legs snake 1 guard 0]
    set x_left [expr {$first_leg + $first($name) * $pitch}]
    set x_right [expr {$x_left + ($legs - 1) * $pitch}]
    set height($name) [expr {$leg_length + 2.68}]
    set tallest [expr {max($tallest, $height($name))}]
    load summer
    set x [expr {($x_left + $x_right) / 2}]
    set y [expr {$base + $height($name) / 2}]
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
    set middle($name) $x

    # contact both heads and drop them to their tracks
    foreach terminal_x [list $x_left $x_right] net [list $left $right] {
        rect li [expr {$terminal_x - 0.175}] $base [expr {$terminal_x + 0.175}] [expr {$base + 2.16}]
        mcon $terminal_x [expr {$base + 1.0}]
        set y_track [track_y $net]
        rect m1 [expr {$terminal_x - 0.15}] [expr {$y_track - 0.18}] [expr {$terminal_x + 0.15}] [expr {$base + 1.145}]
        via1 $terminal_x $y_track vertical
        reach $net $terminal_x
    }
    puts "placed $name: $legs legs of res_xhigh_po [format %.2f $width]/$leg_length, $left to $right"
}

# Draw the end dummies as plain poly, tied to the ring, so that they extract as no device.
foreach x [list $dummy_left $dummy_right] neighbour [list [lindex $order 0] [lindex $order end]] ring_x [list $ring_left $ring_right] {
    rect poly [expr {$x - $width / 2}] $base [expr {$x + $width / 2}] [expr {$base + $height($neighbour)}]
    set tie_y [expr {$base + 0.3}]
    rect pc [expr {$x - 0.085}] [expr {$tie_y - 0.085}] [expr {$x + 0.085}] [expr {$tie_y + 0.085}]
    rect li [expr {$x - 0.165}] [expr {$tie_y - 0.165}] [expr {$x + 0.165}] [expr {$tie_y + 0.165}]
    rect li [expr {min($x, $ring_x)}] [expr {$tie_y - 0.085}] [expr {max($x, $ring_x)}] [expr {$tie_y + 0.085}]
}

# ring the array on vss, with met1 down both sides to the strap
set ring_top [expr {$base + $tallest + 0.48 + 0.17}]
set inner_left [expr {$ring_left + 0.17}]
set inner_right [expr {$ring_right - 0.17}]
set inner_bottom [expr {$ring_bottom + 0.17}]
set inner_top [expr {$ring_top - 0.17}]
foreach {x1 y1 x2 y2} [list $ring_left $ring_bottom $inner_left $ring_top $inner_right $ring_bottom $ring_right $ring_top \
        $ring_left $ring_bottom $ring_right $inner_bottom $ring_left $inner_top $ring_right $ring_top] {
    rect psd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
}
rect psc $ring_left [expr {$ring_bottom + 0.45}] $inner_left [expr {$ring_top - 0.45}]
rect psc $inner_right [expr {$ring_bottom + 0.45}] $ring_right [expr {$ring_top - 0.45}]
rect psc [expr {$ring_left + 0.25}] $ring_bottom [expr {$ring_right - 0.25}] $inner_bottom
rect psc [expr {$ring_left + 0.25}] $inner_top [expr {$ring_right - 0.25}] $ring_top
foreach side_x [list [expr {$ring_left + 0.085}] [expr {$ring_right - 0.085}]] {
    rect viali [expr {$side_x - 0.085}] [expr {$ring_bottom + 0.5}] [expr {$side_x + 0.085}] [expr {$ring_top - 0.5}]
    rect m1 [expr {$side_x - 0.115}] 0 [expr {$side_x + 0.115}] [expr {$ring_top - 0.3}]
    via1 $side_x [expr {$strap_top / 2}] vertical
}
puts "placed resistor ring: [format %.2f [expr {$ring_right - $ring_left}]] x [format %.2f [expr {$ring_top - $ring_bottom}]] um"

# antenna diodes under the tracks, cathodes up to the sum tracks, rings down to the strap
set diode [magic::gencell_makecell sky130::sky130_fd_pr__diode_pw2nd_05v5 w 0.5 l 0.5]
load summer
set diode_y 2.3
foreach net {sump sumn} name {rf1p rf1n} {
    set x $middle($name)
    box [um $x] [um $diode_y] [um $x] [um $diode_y]
    getcell $diode child 0 0 parent [um $x] [um $diode_y]
    set y_track [track_y $net]
    rect m1 [expr {$x - 0.15}] [expr {$diode_y - 0.1}] [expr {$x + 0.15}] [expr {$y_track + 0.18}]
    via1 $x $y_track vertical
    mcon $x [expr {$diode_y - 0.675}]
    rect m1 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$diode_y - 0.53}]
    via1 $x [expr {$strap_top / 2}] vertical
    reach $net $x
}
puts "placed antenna diodes on sump and sumn"

# capacitor columns: the left one right-aligned at its channel, the right one left-aligned
set plate_right_left [expr {$ring_right + $trunk_gap + 3 * $trunk_pitch + 0.4 + $trunk_gap + 25.93}]
set x_trunk(left) [expr {$ring_right + $trunk_gap + 0.2}]
set x_trunk(middle) [expr {$plate_right_left + $trunk_gap + 0.2}]
set plate_left_right [expr {$x_trunk(middle) + 3 * $trunk_pitch + 0.2 + $trunk_gap}]
set x_trunk(right) [expr {$plate_left_right + 25.93 + $trunk_gap + 0.2}]
set cell_right [expr {$x_trunk(right) + 3 * $trunk_pitch + 0.2 + 0.5}]
foreach channel {left middle right} {
    set index 0
    foreach net $channel_nets($channel) {
        set trunk_x($channel,$net) [expr {$x_trunk($channel) + $index * $trunk_pitch}]
        incr index
    }
}

# The plate of a generated unit is centred on the cell: met3 reaches 0.2 um past capm on
# three sides and 1.66 um on the side of the bottom plate's via3 strip.
foreach side {left right} {
    set y $column_bottom
    set sign [expr {$side eq "left" ? -1 : 1}]
    foreach name [set column_$side] {
        lassign $capacitor($name) size top bottom
        set half_x [expr {($size + 1.86) / 2}]
        set half_y [expr {($size + 0.4) / 2}]
        set y_centre [expr {$y + $half_y}]
        if {$side eq "left"} {
            set x_centre [expr {$plate_right_left - $half_x}]
        } else {
            set x_centre [expr {$plate_left_right + $half_x}]
        }
        if {![info exists unit($size)]} {
            set unit($size) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $size l $size]
        }
        set cell $unit($size)
        load summer
        box [um $x_centre] [um $y_centre] [um $x_centre] [um $y_centre]
        if {$side eq "left"} {
            getcell $cell h child 0 0 parent [um $x_centre] [um $y_centre]
        } else {
            getcell $cell child 0 0 parent [um $x_centre] [um $y_centre]
        }
        identify $name

        # top plate over met4 into the middle channel
        set reach_x [expr {$x_centre - $sign * ($half_x - 0.63)}]
        set to_x $trunk_x(middle,$top)
        rect m4 [expr {min($reach_x, $to_x)}] [expr {$y_centre + 1.0}] [expr {max($reach_x, $to_x) + 0.165}] [expr {$y_centre + 3.0}]
        via3 $to_x [expr {$y_centre + 2.0}]
        lappend taps(middle,$top) [expr {$y_centre + 2.0}]

        # bottom plate from its via3 strip over met4 into the outer channel
        set strip_x [expr {$x_centre + $sign * ($half_x - 0.26)}]
        set to_x $trunk_x($side,$bottom)
        rect m4 [expr {min($strip_x, $to_x) - 0.165}] [expr {$y_centre - 3.0}] [expr {max($strip_x, $to_x) + 0.165}] [expr {$y_centre - 1.0}]
        via3 $to_x [expr {$y_centre - 2.0}]
        lappend taps($side,$bottom) [expr {$y_centre - 2.0}]

        set y [expr {$y + 2 * $half_y + $plate_gap}]
    }
    puts "pattern capacitors, $side column: [set column_$side]"
}
puts "placed capacitors: Cf1, Cf2, C0 and Cx of both sides, top plates on the middle channel"

# run each trunk from its highest plate down to its track, and dp and dn on to the bottom edge
puts "routing trunks"
foreach key [array names trunk_x] {
    lassign [split $key ,] channel net
    set x $trunk_x($key)
    set y_track [track_y $net]
    set y_low [expr {$net in {dp dn} ? 0 : $y_track - 0.2}]
    set y_high [expr {[tcl::mathfunc::max {*}$taps($key)] + 0.2}]
    rect m3 [expr {$x - 0.2}] $y_low [expr {$x + 0.2}] $y_high
    via2 $x $y_track
    reach $net $x
}

# run the bus tracks, inputs from the left edge and sums to the right edge
foreach net {x1p x1n x2p x2n} {
    reach $net 0
}
foreach net {sump sumn} {
    reach $net $cell_right
}
foreach net [lsort [array names span]] {
    lassign $span($net) low high
    set y [track_y $net]
    rect m2 [expr {max(0, $low - 0.2)}] [expr {$y - 0.15}] [expr {min($cell_right, $high + 0.2)}] [expr {$y + 0.15}]
}
puts "routed tracks: [join [lsort [array names span]] {, }]"

# vss strap along the bottom edge
rect m2 0 0 $cell_right $strap_top

# label the ports in the schematic's order, and the R0 joints for probes
set index 1
foreach net $ports {
    switch -- $net {
        vss {
            box 0 0 [um 1.0] [um $strap_top]
            set layer m2
        }
        x1p - x1n - x2p - x2n {
            set y [track_y $net]
            box 0 [um [expr {$y - 0.15}]] [um 0.5] [um [expr {$y + 0.15}]]
            set layer m2
        }
        dp - dn {
            set x $trunk_x([expr {$net eq "dp" ? "left" : "right"}],$net)
            box [um [expr {$x - 0.2}]] 0 [um [expr {$x + 0.2}]] [um 0.5]
            set layer m3
        }
        sump - sumn {
            set y [track_y $net]
            box [um [expr {$cell_right - 0.5}]] [um [expr {$y - 0.15}]] [um $cell_right] [um [expr {$y + 0.15}]]
            set layer m2
        }
    }
    label $net c $layer
    port make $index
    incr index
}
foreach net {r0p1 r0p2 r0p3 r0n1 r0n2 r0n3} {
    lassign $span($net) low high
    set y [track_y $net]
    set x [expr {($low + $high) / 2}]
    box [um [expr {$x - 0.15}]] [um [expr {$y - 0.15}]] [um [expr {$x + 0.15}]] [um [expr {$y + 0.15}]]
    label $net c m2
}

write_cell summer
quit -noprompt
