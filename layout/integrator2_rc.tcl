# Integrator 2 passives layout

source [file join [file dirname [info script]] draw.tcl]

set ports {vss vdd rst rstb inp inn vgp vgn outp outn}

# resistor array: 20 four-leg snakes of res_high_po, 0.83 um leg pitch
# The generator counts the snake's end regions in l, so l = 101.2 per leg extracts as 401.03 um.
set leg_pitch 0.83
set leg_length 101.2
set first_leg 1.6
set array_y 54.2
set legs 84
set track_n 1.6
set track_p 2.6
set contact_y 4.9

# R2p and R2n in p n n p blocks, so both sides share one centroid
set order {}
for {set block 0} {$block < 5} {incr block} {
    lappend order p n n p
}

# channel and capacitor column
set vdd_x 72.8
set rstb_x 73.4
set rst_x 74.0
set plate_left 81.5
set vgp_x 77.4
set vgn_x 79.6
set top 111.5
set bottom -1.6

proc leg_x {index} {
    global first_leg leg_pitch
    return [expr {$first_leg + $index * $leg_pitch}]
}

proc put_cell {cell x y} {
    load integrator2_rc
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# stack via2 and via3 on a met3 pad of legal area
proc via23 {x y} {
    via2 $x $y
    via3 $x $y
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.25}] [expr {$x + 0.3}] [expr {$y + 0.25}]
}

proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# drop from met3 to a li strip
proc stack_to_li {x y} {
    mcon $x $y
    via1 $x $y vertical
    via2 $x $y
}

# Draw a transmission gate: NMOS at y, PMOS above it, both drains on the right
# column (x + 0.645), both sources joined on met2 in the left column.
proc gate_pair {nmos pmos x y out_x out_net vg_layer} {
    global rst_x rstb_x vdd_x ring_x2
    set yp [expr {$y + 3.7}]
    set mid [expr {$y + 1.85}]
    put_cell $nmos $x $y
    put_cell $pmos $x $yp

    # join the sources and run them to the output
    set left [expr {$x - 0.645}]
    via1 $left $y horizontal
    via1 $left $yp horizontal
    rect m2 [expr {$left - 0.15}] $y [expr {$left + 0.15}] $yp
    rect m2 [expr {$left - 0.15}] [expr {$mid - 0.15}] [expr {$out_x + 0.19}] [expr {$mid + 0.15}]
    if {$out_net eq "outp"} {
        via23 $out_x $mid
    } else {
        via2 $out_x $mid
    }

    # lift the drains to the virtual ground
    set right [expr {$x + 0.645}]
    foreach level [list $y $yp] {
        via1 $right $level horizontal
        if {$vg_layer eq "m4"} {
            via23 $right $level
        } else {
            via2 $right $level
        }
    }

    # gates to the rst and rstb lines
    rect m1 [expr {$rst_x - 0.18}] [expr {$y - 0.64}] $x [expr {$y - 0.41}]
    via1 $rst_x [expr {$y - 0.525}] horizontal
    rect m1 [expr {$rstb_x - 0.18}] [expr {$yp + 0.455}] $x [expr {$yp + 0.685}]
    via1 $rstb_x [expr {$yp + 0.57}] horizontal

    # well tie to vdd, substrate ring to the resistor ring
    set ring [expr {$x - 1.215}]
    mcon $ring $yp
    rect m1 [expr {$vdd_x - 0.18}] [expr {$yp - 0.145}] [expr {$ring + 0.115}] [expr {$yp + 0.145}]
    via1 $vdd_x $yp horizontal
    rect li [expr {$ring_x2 - 0.1}] [expr {$y - 0.085}] [expr {$x - 1.13}] [expr {$y + 0.085}]
    puts "placed switches to $out_net at [format %.2f $x], [format %.2f $y]"
}

# start a clean top cell
drc off
cellname create integrator2_rc
load integrator2_rc
box 0 0 0 0
puts "drawing integrator2_rc"

# generate the devices
set snake [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l $leg_length nx 4 snake 1 guard 0]
set c2_unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 16.95 l 16.95]
set load_unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 14 l 14]
set nmos [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.5 l 1 nf 1 guard 1]
set pmos [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 0.5 l 1 nf 1 guard 1]
load integrator2_rc

# place the snakes and note their terminals
set leg_bottom [expr {$array_y - $leg_length / 2}]
set leg_top [expr {$array_y + $leg_length / 2}]
set terminals(p) {}
set terminals(n) {}
for {set index 0} {$index < 20} {incr index} {
    set side [lindex $order $index]
    set first [expr {2 + 4 * $index}]
    put_cell $snake [expr {[leg_x $first] + 1.245}] $array_y
    foreach leg [list $first [expr {$first + 3}]] {
        set x [leg_x $leg]
        rect li [expr {$x - 0.175}] $leg_bottom [expr {$x + 0.175}] [expr {$leg_bottom + 2.16}]
        mcon $x $contact_y
        lappend terminals($side) $x
    }
}
puts "pattern R2: [join $order {}]"

# draw plain poly dummies at both ends, tied to the ring
foreach leg [list 0 1 [expr {$legs - 2}] [expr {$legs - 1}]] {
    set x [leg_x $leg]
    rect poly [expr {$x - 0.175}] $leg_bottom [expr {$x + 0.175}] $leg_top
    rect pc [expr {$x - 0.085}] [expr {$leg_bottom + 0.1}] [expr {$x + 0.085}] [expr {$leg_bottom + 0.27}]
    rect li [expr {$x - 0.085}] 0.085 [expr {$x + 0.085}] [expr {$leg_bottom + 0.35}]
}
puts "placed 20 snakes and 4 dummy stripes"

# draw the substrate ring around the array
set ring_right [grid [expr {[leg_x [expr {$legs - 1}]] + 0.175 + 1.0}]]
set ring_top [grid [expr {$leg_top + 1.0}]]
set ring_x2 [expr {$ring_right + 0.17}]
set ring_y2 [expr {$ring_top + 0.17}]
rect psd 0 0 $ring_x2 $ring_y2
box [um 0.17] [um 0.17] [um $ring_right] [um $ring_top]
erase psd
# keep the contact strips apart at the corners (licon.2)
rect psc 0.5 0 [expr {$ring_right - 0.33}] 0.17
rect psc 0.5 $ring_top [expr {$ring_right - 0.33}] $ring_y2
rect psc 0 0.5 0.17 [expr {$ring_top - 0.33}]
rect psc $ring_right 0.5 $ring_x2 [expr {$ring_top - 0.33}]
rect li 0 0 $ring_x2 0.17
rect li 0 $ring_top $ring_x2 $ring_y2
rect li 0 0 0.17 $ring_y2
rect li $ring_right 0 $ring_x2 $ring_y2

# chain each side along its track
puts "routing R2"
foreach side {p n} {
    set track [set track_$side]
    set chain $terminals($side)
    foreach x $chain {
        rect m1 [expr {$x - 0.15}] [expr {$track - 0.18}] [expr {$x + 0.15}] [expr {$contact_y + 0.145}]
        via1 $x $track vertical
    }
    for {set link 1} {$link < 19} {incr link 2} {
        set from [lindex $chain $link]
        set to [lindex $chain [expr {$link + 1}]]
        rect m2 [expr {$from - 0.18}] [expr {$track - 0.15}] [expr {$to + 0.18}] [expr {$track + 0.15}]
    }
}

# run the inputs to the left edge and the far ends to the capacitor column
set first_p [lindex $terminals(p) 0]
set first_n [lindex $terminals(n) 0]
rect m2 0 [expr {$track_p - 0.15}] $first_p [expr {$track_p + 0.15}]
rect m2 0 [expr {$track_n - 0.15}] $first_n [expr {$track_n + 0.15}]
rect m2 [lindex $terminals(p) end] [expr {$track_p - 0.15}] [expr {$vgp_x + 0.19}] [expr {$track_p + 0.15}]
rect m2 [lindex $terminals(n) end] [expr {$track_n - 0.15}] [expr {$vgn_x + 0.19}] [expr {$track_n + 0.15}]
puts "routed R2: 9 links a side"

# tie the ring to the vss strip along the bottom
rect m3 0 $bottom [expr {$plate_left + 22.3}] -0.6
foreach x {12 36 60} {
    stack_to_li $x 0.085
    rect m3 [expr {$x - 0.19}] $bottom [expr {$x + 0.19}] 0.25
}

# place the capacitor column: CMn, C2p, C2n, C2n, C2p, CMp from the bottom
set c2_half_width 9.405
set c2_half_height 8.675
set load_half_width 7.93
set load_half_height 7.2
set gap 2.0
set y 1.0
set plate_right [expr {$plate_left + 2 * $c2_half_width}]
foreach {name kind} {cmn load c2p1 c2 c2n1 c2 c2n2 c2 c2p2 c2 cmp load} {
    if {$kind eq "load"} {
        set half $load_half_height
        set cell $load_unit
        set center_x [expr {$plate_left + $load_half_width}]
    } else {
        set half $c2_half_height
        set cell $c2_unit
        set center_x [expr {$plate_left + $c2_half_width}]
    }
    set center($name) [expr {$y + $half}]
    set low($name) $y
    set high($name) [expr {$y + 2 * $half}]
    put_cell $cell $center_x $center($name)
    set y [expr {$high($name) + $gap}]
}
puts "pattern C2: p n n p, load capacitors at both ends"

# join the split C2p tops to the vgp strip
puts "routing capacitors"
rect m4 [expr {$vgp_x - 0.5}] $bottom [expr {$vgp_x + 0.5}] [expr {$center(c2p2) + 0.5}]
via23 $vgp_x $track_p
foreach name {c2p1 c2p2} {
    rect m4 [expr {$vgp_x + 0.5}] [expr {$center($name) - 0.5}] [expr {$plate_left + 1.0}] [expr {$center($name) + 0.5}]
}

# join the C2p bottoms to the outn strip
set outn_x [expr {$plate_right + 1.1}]
rect m3 [expr {$outn_x - 0.5}] 20.0 [expr {$outn_x + 0.5}] 88.0
foreach name {c2p1 c2p2} {
    rect m3 [expr {$plate_right - 0.1}] [expr {$center($name) - 2.0}] [expr {$outn_x + 0.5}] [expr {$center($name) - 1.0}]
}
rect m3 [expr {$outn_x - 0.5}] 60.0 [expr {$plate_right + 3.4}] 61.0

# join the C2n tops and take them down the vgn drop
set inner_gap [expr {$high(c2n1) + $gap / 2}]
rect m4 [expr {$plate_left + 4}] [expr {$high(c2n1) - 0.5}] [expr {$plate_left + 10}] [expr {$low(c2n2) + 0.5}]
rect m4 [expr {$vgn_x - 0.2}] [expr {$inner_gap - 0.5}] [expr {$plate_left + 10}] [expr {$inner_gap + 0.5}]
via3 $vgn_x $inner_gap
rect m3 [expr {$vgn_x - 0.3}] 0.7 [expr {$vgn_x + 0.3}] [expr {$inner_gap + 0.16}]
via2 $vgn_x $track_n
via3 $vgn_x 0.95
rect m4 [expr {$vgn_x - 0.3}] $bottom [expr {$vgn_x + 0.3}] 1.15

# join the C2n bottoms and bring them to the outp strip
set outp_x [expr {$plate_right + 2.9}]
set strap_x [expr {$plate_left + 18.55}]
rect m4 [expr {$strap_x - 0.24}] [expr {$high(c2n1) - 0.2}] [expr {$strap_x + 0.24}] [expr {$low(c2n2) + 0.2}]
foreach name {c2n1 c2n2} {
    rect m4 $strap_x [expr {$center($name) + 3.0}] [expr {$outp_x + 0.5}] [expr {$center($name) + 4.0}]
}
rect m4 [expr {$outp_x - 0.5}] [expr {$center(c2n1) - 1.0}] [expr {$outp_x + 0.5}] $top

# load capacitor tops: CMn through the gap onto C2p1, CMp over its top edge to outp
# The via sits near C2p1, because met3 of another net keeps 1.34 um from a MIM (capm.11).
set x [expr {$plate_left + 8}]
set y [expr {$high(cmn) + 1.5}]
rect m4 [expr {$x - 0.3}] [expr {$high(cmn) - 0.5}] [expr {$x + 0.3}] [expr {$y + 0.2}]
via3 $x $y
rect m3 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$low(c2p1) + 0.1}]
rect m4 [expr {$plate_left + 4}] [expr {$high(cmp) - 0.5}] [expr {$plate_left + 10}] $top
rect m4 [expr {$plate_left + 4}] [expr {$top - 1.0}] [expr {$outp_x + 0.5}] $top

# load capacitor bottoms to vss
rect m3 [expr {$plate_left + 3}] $bottom [expr {$plate_left + 12}] [expr {$low(cmn) + 0.1}]
set y [expr {$center(cmp) - 1.5}]
rect m3 [expr {$ring_right - 0.1}] [expr {$y - 0.5}] [expr {$plate_left + 0.1}] [expr {$y + 0.5}]
stack_to_li [expr {$ring_right + 0.085}] $y
puts "routed capacitors"

# place the reset switches beside the column
puts "routing switches"
gate_pair $nmos $pmos [expr {$vgp_x - 0.645}] 24.0 $outn_x outn m4
gate_pair $nmos $pmos [expr {$vgn_x - 0.645}] 43.5 $outp_x outp m3

# run vdd, rstb and rst up to the top edge
foreach x [list $vdd_x $rstb_x $rst_x] {
    rect m2 [expr {$x - 0.15}] 23.0 [expr {$x + 0.15}] $top
}
puts "routed switches"

# label the ports in the schematic's order
set pins [dict create \
    vss [list m3 40.0 $bottom 41.0 -0.6] \
    vdd [list m2 [expr {$vdd_x - 0.15}] [expr {$top - 0.5}] [expr {$vdd_x + 0.15}] $top] \
    rst [list m2 [expr {$rst_x - 0.15}] [expr {$top - 0.5}] [expr {$rst_x + 0.15}] $top] \
    rstb [list m2 [expr {$rstb_x - 0.15}] [expr {$top - 0.5}] [expr {$rstb_x + 0.15}] $top] \
    inp [list m2 0 [expr {$track_p - 0.15}] 0.5 [expr {$track_p + 0.15}]] \
    inn [list m2 0 [expr {$track_n - 0.15}] 0.5 [expr {$track_n + 0.15}]] \
    vgp [list m4 [expr {$vgp_x - 0.5}] $bottom [expr {$vgp_x + 0.5}] [expr {$bottom + 0.5}]] \
    vgn [list m4 [expr {$vgn_x - 0.3}] $bottom [expr {$vgn_x + 0.3}] [expr {$bottom + 0.5}]] \
    outp [list m4 [expr {$outp_x - 0.5}] 90.0 [expr {$outp_x + 0.5}] 91.0] \
    outn [list m3 [expr {$plate_right + 2.9}] 60.0 [expr {$plate_right + 3.4}] 61.0] \
]
label_ports $ports $pins

write_cell integrator2_rc
quit -noprompt
