# Comparator layout

source [file join [file dirname [info script]] draw.tcl]

set ports {vdd vss gclk pd inp inn latp latn}

# The two halves mirror about the horizontal axis y = 0 while drawing: the upper half
# carries nodeq, outp and latn, the lower one nodep, outn and latp. The cell is moved
# up at the end so that it starts at 0, 0.
array set node {1 nodeq -1 nodep}
array set out {1 outp -1 outn}
array set latch {1 latn -1 latp}

# column centres, left to right: input quad, tail, node resets, latch PMOS, latch NMOS,
# output resets, then the kit cells (tap, NOR3, tap, inverter)
set pair_x 10.4
set tail_x 13.34
set node_x 15.67
set pmos_x 18.0
set nmos_x 20.33
set reset_x 22.53
set tap_x 23.995
set nor_x 24.455

# The node trunks, where nodep and nodeq cross the axis, stand 8 um left of the quad,
# beyond the extractor's coupling halo of the tail and clock wiring. The input jumpers
# stand either side of them, inp's 0.5 um further out, so that both inputs couple alike
# to the nodes and kickback stays balanced.
set twist_x [expr {$pair_x - 8.0}]
set trunk_left [expr {$twist_x - 0.4}]
set trunk_right [expr {$twist_x + 0.4}]
array set jumper_x [list inn [expr {$twist_x - 1.6}] inp [expr {$twist_x + 2.1}]]
set node_start [expr {$twist_x - 2.0}]
set inverter_x [expr {$nor_x + 2.3}]
set right [expr {$nor_x + 3.87}]

# device centres above the axis; each ring shares its side on the axis with its mirror
array set centre_y {pair 1.83 pmos 1.33 nmos 1.285 reset 0.995}

# track heights above the axis
set gate_y 0.51
set out_y 1.01
set tail_y 1.1
set jog_y 1.65
set node_y 2.3
set latch_y 2.1
set pad_y 3.15
set rail_y 4.2
set half_height 4.44

# length of nodeq's balancing stub, set from the extracted capacitances
set balance_length 0.15

# Vertical trunks where nets cross the axis: the latch outputs between the latch
# columns and the SR outputs over the NOR3s.
array set cross_x [list outp [expr {$pmos_x + 0.8}] outn [expr {$pmos_x + 1.6}] \
    latn [expr {$nor_x + 0.87}] latp [expr {$nor_x + 2.1}]]

proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# li1 pin to met1 pad
proc contact {x y} {
    mcon $x $y
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

# met3 of a via stack, widened to the minimum area
proc landing {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc put {cell x y {flips {}}} {
    load comparator
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
    foreach flip $flips { $flip }
}

# generate each device cell once
proc device {model args} {
    global devices
    set key "$model $args"
    if {![info exists devices($key)]} {
        set devices($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$args guard 1]
    }
    return $devices($key)
}

# tie a strip to the ring side beside it on li1
proc strap {strip_x ring_x y half} {
    rect li [expr {min($strip_x, $ring_x)}] [expr {$y - $half}] [expr {max($strip_x, $ring_x)}] [expr {$y + $half}]
}

proc hline {layer x1 x2 y {half 0.15}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vline {layer x y1 y2 {half 0.2}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# start a clean top cell
drc off
cellname create comparator
load comparator
box 0 0 0 0
puts "drawing comparator"

# generate the devices
set tail [device pfet_01v8 w 2 l 0.15 nf 1 viagl 100 viagr 100]
set pair [device pfet_01v8 w 2 l 0.5 nf 2 viagl 100 viagr 100 set_x_to_guard 1.215]
set pmos [device pfet_01v8 w 1 l 0.15 nf 1]
set nmos [device nfet_01v8 w 1 l 0.15 nf 1]
set reset [device nfet_01v8 w 0.42 l 0.15 nf 1]

# Place the input pair as a cross-coupled quad: nodep inp tail inn nodeq above the axis
# and its mirror, nodeq inn tail inp nodep, below it. Each drain then has two end strips.
foreach {side flips} {1 {} -1 upsidedown} {
    put $tail $tail_x [expr {$side * $centre_y(pair)}] $flips
    put $pair $pair_x [expr {$side * $centre_y(pair)}] $flips
}
puts "placed tail: 2 fingers of pfet_01v8 2/0.15 beside the quad, one in each half"
puts "pattern input pair: inp inn / inn inp, fingers of pfet_01v8 2/0.5, dummy stripes at the row ends"

# place the devices of both halves, the lower ones turned over as true mirror images
foreach {side flips} {1 {} -1 upsidedown} {
    put $reset $node_x [expr {$side * $centre_y(reset)}] $flips
    put $pmos $pmos_x [expr {$side * $centre_y(pmos)}] $flips
    put $nmos $nmos_x [expr {$side * $centre_y(nmos)}] $flips
    put $reset $reset_x [expr {$side * $centre_y(reset)}] $flips
}
puts "placed resets, latch pair and output resets, mirrored about the axis"

# place the kit cells, the lower row turned over so that both share the ground rail
foreach {y flips} [list 0 {} -2.72 upsidedown] {
    put sky130_fd_sc_hd__tapvpwrvgnd_1 $tap_x $y $flips
    put sky130_fd_sc_hd__nor3_1 $nor_x $y [concat sideways $flips]
    put sky130_fd_sc_hd__tapvpwrvgnd_1 [expr {$nor_x + 1.84}] $y $flips
}
put sky130_fd_sc_hd__inv_1 $inverter_x 0
load comparator
puts "placed xsrn above and xsrp below the ground rail, xclkinv beside xsrn"

# Extend the quad's well under the input jumpers and node trunks, so that both trunks
# lie over the same layer.
rect nwell 0.3 -3.925 [expr {$pair_x - 2.3}] 3.925

# Widen the idle gate pads of the short devices to met1's minimum area.
foreach side {1 -1} {
    foreach {x y} [list $tail_x 0.51 $node_x 1.48 $pmos_x 2.15 $nmos_x 2.06 $reset_x 1.48] {
        rect m1 [expr {$x - 0.18}] [expr {$side * $y - 0.13}] [expr {$x + 0.18}] [expr {$side * $y + 0.13}]
    }
}

# Draw a poly stripe beside each end finger of the quad, tied to the ring at both ends,
# so that the outer fingers see the same poly as the inner ones.
foreach row {1 -1} {
    set y [expr {$row * $centre_y(pair)}]
    foreach side {-1 1} {
        set middle [expr {$pair_x + $side * 1.285}]
        rect poly [expr {$middle - 0.25}] [expr {$y - 1.485}] [expr {$middle + 0.25}] [expr {$y + 1.485}]
        foreach end {-1 1} {
            set contact_y [expr {$y + $end * 1.32}]
            rect pc [expr {$middle - 0.085}] [expr {$contact_y - 0.085}] [expr {$middle + 0.085}] [expr {$contact_y + 0.085}]
            vline li $middle [expr {$contact_y - $end * 0.165}] [expr {$y + $end * 1.83}] 0.085
        }
    }
}

# supplies
puts "routing supplies"

# vdd rails along both long edges, met1 with a met2 strap over it
foreach side {1 -1} {
    set y [expr {$side * $rail_y}]
    hline m1 0 $right $y 0.24
    hline m2 0 $right $y 0.24
    for {set x 0.4} {$x < $right - 0.3} {set x [expr {$x + 1.5}]} {
        via1 $x $y horizontal
    }

    # latch PMOS rings, the kit cells' power rails
    foreach dx {-0.4 0 0.4} {
        mcon [expr {$pmos_x + $dx}] [expr {$side * 2.66}]
    }
    rect m1 [expr {$pmos_x - 0.6}] [expr {min($side * 2.5, $side * 3.96)}] [expr {$pmos_x + 0.6}] [expr {max($side * 2.5, $side * 3.96)}]
    rect m1 $tap_x [expr {min($side * 2.48, $side * 3.96)}] [expr {$inverter_x + 1.38}] [expr {max($side * 2.48, $side * 3.96)}]
}

# quad and tail rings up to the rails
foreach x [list [expr {$pair_x - 2.15}] [expr {$tail_x - 0.79}] [expr {$tail_x + 0.79}]] {
    vline m1 $x -3.96 3.96 0.115
}

# tail's outer strips to its ring
foreach side {1 -1} {
    strap [expr {$tail_x + 0.22}] [expr {$tail_x + 0.79}] [expr {$side * $centre_y(pair)}] 0.9
}

# NMOS strips on vss to their rings, the rings on the axis to the ground rail
foreach side {1 -1} {
    strap [expr {$node_x - 0.22}] [expr {$node_x - 0.79}] [expr {$side * $centre_y(reset)}] 0.1
    strap [expr {$nmos_x + 0.22}] [expr {$nmos_x + 0.79}] [expr {$side * $centre_y(nmos)}] 0.4
    strap [expr {$reset_x + 0.22}] [expr {$reset_x + 0.79}] [expr {$side * $centre_y(reset)}] 0.1
}
hline m1 [expr {$node_x - 0.79}] [expr {$tap_x + 0.2}] 0 0.14
foreach x [list $node_x $nmos_x $reset_x] {
    foreach dx {-0.6 -0.2 0.2 0.6} {
        mcon [expr {$x + $dx}] 0
    }
}
puts "routed vdd on two rails and vss on the axis"

# input quad
puts "routing the input quad"

# Bring inn and inp in on the outer pad lines and join each to the inner pad of the other
# row over a met3 jumper and a met4 line. Both met4 lines start at the left jumper and
# pass over the node crossing, one on each side of the axis.
foreach {net side} {inn 1 inp -1} {
    set outer [expr {$side * $pad_y}]
    set inner [expr {-$side * $gate_y}]
    set outer_x [expr {$pair_x + 0.395}]
    set inner_x [expr {$pair_x - 0.395}]
    hline m2 0 [expr {$outer_x + 0.18}] $outer
    via1 $outer_x $outer horizontal
    hline m4 [expr {$jumper_x(inn) - 0.2}] [expr {$inner_x + 0.2}] $inner
    via1 $inner_x $inner horizontal
    via2 $inner_x $inner
    via3 $inner_x $inner
    landing $inner_x $inner
    set x $jumper_x($net)
    via2 $x $outer
    via3 $x $inner
    vline m3 $x $outer $inner
}

# tail node: each half's tail strip to the quad's middle strip, the halves joined on met3
foreach side {1 -1} {
    set y [expr {$side * $tail_y}]
    hline m2 [expr {$pair_x - 0.18}] [expr {$tail_x - 0.04}] $y
    via1 $pair_x $y vertical
    via1 [expr {$tail_x - 0.22}] $y vertical
    via2 [expr {$tail_x - 0.22}] $y
}
vline m3 [expr {$tail_x - 0.22}] -$tail_y $tail_y

# Take each node from its near strip onto its track, and from its far strip in the other
# row over a pair of trunks left of the quad. The nets swap trunks at the axis, nodep
# across on met2 and nodeq under it on met1, so each runs half its length in each column.
foreach side {1 -1} {
    set track [expr {$side * $node_y}]
    set far [expr {-$side * $jog_y}]
    hline m2 $node_start [expr {$pmos_x - 0.04}] $track
    via1 [expr {$pair_x + 0.79}] $track vertical
    via1 [expr {$pair_x - 0.79}] $far vertical
    hline m2 $node_start [expr {$pair_x - 0.61}] $far
    via2 $trunk_left $far
    via2 $trunk_right $track
}
vline m3 $trunk_left $jog_y 0
via2 $trunk_left 0
hline m2 [expr {$trunk_left - 0.19}] [expr {$trunk_right + 0.19}] 0
via2 $trunk_right 0
vline m3 $trunk_right 0 -$node_y
vline m3 $trunk_left -$jog_y -0.95
vline m3 $trunk_right 0.95 $node_y
foreach {x y} [list $trunk_left -0.95 $trunk_right 0.95] {
    via2 $x $y
    via1 $x $y vertical
    vline m1 $x $y 0 0.13
}
hline m1 [expr {$trunk_left - 0.13}] [expr {$trunk_right + 0.13}] 0 0.13

# Give nodeq a met1 stub below its far jog, so that both nodes carry the same wiring
# capacitance despite the crossing. An attofarad of difference moves the offset by about
# 20 uV, and the comparator must resolve 100 uV.
via1 $trunk_left -$jog_y vertical
vline m1 $trunk_left -$jog_y [expr {-$jog_y - $balance_length}] 0.13
puts "routed inn, inp, tail, nodeq and nodep"

# latch and resets, one half at a time
puts "routing the latch"
foreach side {1 -1} {
    set node_track [expr {$side * $node_y}]
    set out_track [expr {$side * $out_y}]
    set gate_line [expr {$side * $gate_y}]

    # node reset drain, level with the output track, and latch PMOS source up to the node track
    via1 [expr {$node_x + 0.22}] $out_track vertical
    vline m2 [expr {$node_x + 0.22}] $out_track $node_track 0.18
    set source_y [expr {$side * 1.6}]
    via1 [expr {$pmos_x - 0.22}] $source_y vertical
    vline m2 [expr {$pmos_x - 0.22}] $source_y $node_track 0.18

    # output track from the latch PMOS drain through both resets to the NOR3's A input
    hline m2 [expr {$pmos_x + 0.04}] [expr {$nor_x + 0.4}] $out_track
    foreach x [list [expr {$pmos_x + 0.22}] [expr {$nmos_x - 0.22}] [expr {$reset_x - 0.22}] [expr {$nor_x + 0.22}]] {
        via1 $x $out_track vertical
    }
    contact [expr {$nor_x + 0.22}] $out_track

    # gate line of the latch pair, fed from the other half's output
    hline m2 [expr {$pmos_x - 0.18}] [expr {$nmos_x + 0.18}] $gate_line
    via1 $pmos_x $gate_line horizontal
    via1 $nmos_x $gate_line horizontal

    # cross to the other half's gate line on met3
    set x $cross_x($out($side))
    via2 $x $out_track
    via2 $x [expr {-$gate_line}]
    vline m3 $x $out_track [expr {-$gate_line}]
    puts "routed $node($side) and $out($side)"
}

# clock
puts "routing the clock"

# Take clkb from the inverter down to a met4 line on the axis, which feeds the reset
# gates over risers and the tail gates over their outer pads.
set clock_x [expr {$inverter_x + 0.885}]
contact $clock_x 0.6
via1 $clock_x 0.6 vertical
via2 $clock_x 0.6
via3 $clock_x 0.6
landing $clock_x 0.6
hline m4 [expr {$tail_x - 0.2}] [expr {$clock_x + 0.2}] 0 0.2
vline m4 $clock_x 0 0.8
foreach x [list $node_x $reset_x] {
    via3 $x 0
    vline m3 $x [expr {-$gate_y - 0.165}] [expr {$gate_y + 0.165}]
    foreach side {1 -1} {
        via1 $x [expr {$side * $gate_y}] horizontal
        via2 $x [expr {$side * $gate_y}]
    }
}
vline m4 $tail_x -3.8 3.8
foreach side {1 -1} {
    set y [expr {$side * 3.6}]
    vline m1 $tail_x [expr {$side * 3.035}] [expr {$side * 3.78}] 0.145
    via1 $tail_x $y vertical
    via2 $tail_x $y
    via3 $tail_x $y
    landing $tail_x $y
}

# gclk into the inverter, out on the right edge
contact [expr {$inverter_x + 0.485}] 1.195
via1 [expr {$inverter_x + 0.485}] 1.195 vertical
hline m2 [expr {$inverter_x + 0.305}] $right 1.195
puts "routed gclk and clkb"

# SR latch
puts "routing the SR latch"

# tie xsrn's spare input to ground and bring pd to xsrp's
contact [expr {$nor_x + 1.58}] 1.16
rect m1 [expr {$nor_x + 1.465}] 0 [expr {$nor_x + 1.695}] 1.305
contact [expr {$nor_x + 1.58}] -1.1
via1 [expr {$nor_x + 1.58}] -1.1 vertical
hline m2 [expr {$nor_x + 1.4}] $right -1.1

# Run each output to the right edge and over the axis to the other gate's B input, the
# two routes equally long.
foreach side {1 -1} {
    set net $latch($side)
    set x $cross_x($net)
    set output_y [expr {$side * $latch_y}]
    set b_y [expr {-$side * 1.6}]
    contact [expr {$nor_x + 1.58}] $output_y
    via1 [expr {$nor_x + 1.58}] $output_y vertical
    hline m2 [expr {min($x, $nor_x + 1.58) - 0.19}] $right $output_y
    via2 $x $output_y
    vline m3 $x $output_y $b_y
    via2 $x $b_y
    hline m2 [expr {min($x, $nor_x + 1.13) - 0.18}] [expr {max($x, $nor_x + 1.13) + 0.18}] $b_y
    contact [expr {$nor_x + 1.13}] $b_y
    via1 [expr {$nor_x + 1.13}] $b_y vertical
}

# vss pin over the ground rail at the right edge
hline m2 [expr {$inverter_x + 0.1}] $right 0
foreach x [list [expr {$inverter_x + 0.3}] [expr {$right - 0.5}]] {
    via1 $x 0 horizontal
}
puts "routed latp, latn, pd and vss"

# move the cell up so that it starts at 0, 0
box [um -1] [um [expr {-$half_height - 1}]] [um [expr {$right + 1}]] [um [expr {$half_height + 1}]]
select area
move n [um $half_height]
select clear

# label the ports in the schematic's order
set pins [dict create \
    vdd [list [expr {$right - 0.4}] [expr {$rail_y - 0.24}] $right [expr {$rail_y + 0.24}]] \
    vss [list [expr {$right - 0.4}] -0.15 $right 0.15] \
    gclk [list [expr {$right - 0.4}] 1.045 $right 1.345] \
    pd [list [expr {$right - 0.4}] -1.25 $right -0.95] \
    inp [list 0 [expr {-$pad_y - 0.15}] 0.4 [expr {-$pad_y + 0.15}]] \
    inn [list 0 [expr {$pad_y - 0.15}] 0.4 [expr {$pad_y + 0.15}]] \
    latp [list [expr {$right - 0.4}] [expr {-$latch_y - 0.15}] $right [expr {-$latch_y + 0.15}]] \
    latn [list [expr {$right - 0.4}] [expr {$latch_y - 0.15}] $right [expr {$latch_y + 0.15}]] \
]
set index 1
foreach net $ports {
    lassign [dict get $pins $net] x1 y1 x2 y2
    box [um $x1] [um [expr {$y1 + $half_height}]] [um $x2] [um [expr {$y2 + $half_height}]]
    label $net c m2
    port make $index
    incr index
}

write_cell comparator
quit -noprompt
