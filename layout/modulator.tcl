# Modulator macro layout

source [file join [file dirname [info script]] draw.tcl]

set ports {vdda vddd vss inp inn vrefp vrefn vcm ibias clk pd rst bit}
set leaves {integrator1_rc integrator_core integrator2_rc integrator2_core summer dac comparator retimer}

# floorplan: origin of each leaf; the signal runs left to right along the bottom row
set input_room 8.0
set array_y 10.5
set core_y 36.0
set origin(integrator1_rc) [list $input_room $array_y]
set origin(integrator_core) [list [expr {$input_room + 78.36 + 6.3 - 0.2}] $core_y]
set origin(integrator2_rc) [list [expr {[lindex $origin(integrator_core) 0] + 122.06 + 7.5 + 0.125}] [expr {$core_y + 1.6}]]
set origin(integrator2_core) [list [expr {[lindex $origin(integrator2_rc) 0] + 103.8 + 4.2 - 0.2}] $core_y]
set origin(dac) [list 190.5 1.5]
set rail_y [expr {$core_y + 115.46 + 2.0}]
set strip_y [expr {$rail_y + 3.6}]
set origin(summer) [list 175.0 $strip_y]
set origin(comparator) [list 332.9 [expr {$strip_y + 2.5 - 1.29}]]
set origin(retimer) [list 359.0 175.0]

# pins of the leaves in their own frames: layer, x, y
array set pin {
    integrator1_rc.inp {m3 0.2 0} integrator1_rc.dacn {m3 1.4 0} integrator1_rc.inn {m3 2.6 0}
    integrator1_rc.dacp {m3 3.8 0} integrator1_rc.vss {m1 5.4 0} integrator1_rc.rst {m2 56.925 0}
    integrator1_rc.rstb {m2 63.155 0} integrator1_rc.vdd {m1 78.36 14.08}
    integrator1_rc.vgn {m4 78.36 20.14} integrator1_rc.vgp {m4 78.36 21.54}
    integrator1_rc.outp {m4 78.36 22.94} integrator1_rc.outn {m4 78.36 24.34}
    integrator_core.outn {m3 5 0} integrator_core.vgp {m3 8 0} integrator_core.pbias {m3 11 0}
    integrator_core.vgn {m3 14 0} integrator_core.outp {m3 17 0} integrator_core.ibias {m3 23 0}
    integrator_core.vss {m3 26 0} integrator_core.sensep {m3 56.54 0} integrator_core.sensen {m3 58.54 0}
    integrator_core.vcm {m3 60.54 0} integrator_core.pd {m3 77.48 0} integrator_core.pdb {m3 78.48 0}
    integrator_core.vdd {m3 75.48 115.46}
    integrator2_rc.inp {m2 0 2.6} integrator2_rc.inn {m2 0 1.6} integrator2_rc.vgp {m4 77.4 -1.6}
    integrator2_rc.vgn {m4 79.6 -1.6} integrator2_rc.vss {m3 40.5 -1.6} integrator2_rc.outn {m3 103.71 60.5}
    integrator2_rc.outp {m4 103.71 90.5} integrator2_rc.vdd {m2 72.8 111.5}
    integrator2_rc.rstb {m2 73.4 111.5} integrator2_rc.rst {m2 74.0 111.5}
    integrator2_core.outn {m3 5 0} integrator2_core.vgp {m3 8 0} integrator2_core.vgn {m3 11 0}
    integrator2_core.outp {m3 14 0} integrator2_core.vss {m3 20 0} integrator2_core.pbias {m3 23 0}
    integrator2_core.sensep {m3 39.38 0} integrator2_core.sensen {m3 41.38 0}
    integrator2_core.vcm {m3 43.38 0} integrator2_core.pd {m3 55.42 0} integrator2_core.vdd {m3 26 110.95}
    dac.vrefp {m3 1.05 0} dac.vrefn {m3 2.65 0} dac.dacp {m3 1.85 17.415} dac.dacn {m3 3.45 17.415}
    dac.seln {m2 5.3 1.105} dac.vss {m2 0 6.4} dac.selp {m2 5.3 7.695} dac.selnb {m2 5.3 9.675}
    dac.vdd {m2 0 15.015} dac.selpb {m2 5.3 16.355}
    summer.x2p {m2 0 1.8} summer.x1p {m2 0 3.2} summer.x1n {m2 0 3.9} summer.x2n {m2 0 5.3}
    summer.vss {m2 0 0.25} summer.dp {m3 89.12 0} summer.dn {m3 154.78 0}
    summer.sump {m2 156.48 2.5} summer.sumn {m2 156.48 4.6}
    retimer.vdd {m2 39.94 2.96} retimer.vss {m2 39.94 0.24} retimer.clk {m2 39.94 5.34}
    retimer.pd {m2 39.94 5.8} retimer.rst {m2 39.94 4.88} retimer.bit {m2 39.94 3.5}
    retimer.latp {m2 0 3.5} retimer.latn {m2 0 3.04} retimer.gclk {m2 0 4.88}
    retimer.rsti {m2 0 5.34} retimer.rstib {m2 0 5.8} retimer.pdi {m2 0 4.42} retimer.pdib {m2 0 3.96}
    comparator.inp {m2 0 1.29} comparator.inn {m2 0 7.59} comparator.latp {m2 28.325 2.34}
    comparator.pd {m2 28.325 3.34} comparator.vss {m2 28.325 4.44} comparator.gclk {m2 28.325 5.635}
    comparator.latn {m2 28.325 6.54} comparator.vdd {m2 28.325 8.64}
    retimer.selp {m2 32.405 0} retimer.selpb {m2 30.52 0} retimer.seln {m2 35.165 0} retimer.selnb {m2 33.8 0}
}

# find a leaf pin in the macro's frame
proc at {leaf_pin} {
    global pin origin
    lassign [split $leaf_pin .] leaf
    lassign $pin($leaf_pin) layer x y
    lassign $origin($leaf) x0 y0
    return [list [expr {$x0 + $x}] [expr {$y0 + $y}]]
}
proc px {leaf_pin} { return [lindex [at $leaf_pin] 0] }
proc py {leaf_pin} { return [lindex [at $leaf_pin] 1] }

# wires: a horizontal run at y, a vertical run at x
array set wire_width {m1 0.3 m2 0.3 m3 0.4 m4 0.4}
proc hw {layer y x1 x2} {
    global wire_width
    set half [expr {$wire_width($layer) / 2}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}
proc vw {layer x y1 y2} {
    global wire_width
    set half [expr {$wire_width($layer) / 2}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# via stacks between met1 and met4
proc via12 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
}
proc via23 {x y} { via2 $x $y }
proc via34 {x y} { via3 $x $y }

# Route a riser on met3 from a met2 track at y1 to y2, with a via at each met2 end.
proc riser {x y1 y2 {ends {both}}} {
    vw m3 $x $y1 $y2
    if {$ends in {both first}} { via2 $x $y1 }
    if {$ends in {both last}} { via2 $x $y2 }
}

# read the leaves
drc off
foreach leaf $leaves {
    set path [file join [file dirname [info script]] .. build layout $leaf.gds]
    if {[file exists $path]} {
        gds read $path
    }
}

# start the top cell
cellname create modulator
load modulator
box 0 0 0 0
puts "drawing modulator"

# place the leaves
foreach leaf $leaves {
    if {![info exists origin($leaf)] || [lsearch [cellname list allcells] $leaf] < 0} {
        puts "leaf $leaf not placed"
        continue
    }
    lassign $origin($leaf) x y
    box [um $x] [um $y] [um $x] [um $y]
    getcell $leaf child 0 0 parent [um $x] [um $y]
    identify x$leaf
    puts "placed $leaf at [format %.2f $x], [format %.2f $y]"
}

# tracks of the bottom channel, met2, each net on its own height
array set track {
    inn 2.4 inp 3.2 rstib_low 4.0 rsti_low 4.8 dacn_low 5.6 dacp_low 6.4
    pd 19.8 pdb 20.6 vcm 21.4 pbias 22.2 x1p 23.0 x1n 23.8 dacp 24.6 dacn 25.4
    rsti 26.2 rstib 27.0 x2p 28.6 x2n 29.4
}
foreach {net offset} {dacp_top 1.2 dacn_top 2.0 rst_top 1.2 rstb_top 2.0} {
    set track($net) [expr {$rail_y + $offset}]
}

# risers: the gap left of integrator 1's core, the gaps beside integrator 2's array, the right column
set gap_left {vdd 87.6 dacn 89.0 dacp 89.8 rsti 90.6 rstib 91.4}
set gap_middle {dacp 216.0 dacn 217.5 x1n 219.0 x1p 220.5}
set gap_right {x2n 326.8 x2p 328.78}
set right_column {pdi 399.4 pdib 400.2 rsti 401.0 rstib 401.8 selp 402.6 selpb 403.4 seln 404.2 selnb 405.0}
set macro_width 406.4
set ground_x 405.8
array set riser_x [concat $right_column]
foreach {net x} $gap_middle { set middle_x($net) $x }
foreach {net x} $gap_left { set left_x($net) $x }
foreach {net x} $gap_right { set right_x($net) $x }

# supplies: vss rail along the bottom edge, vdda rail above the cores
puts "routing supplies"
rect m2 0 0 $macro_width 0.8
rect m2 [lindex $gap_left 1] [expr {$rail_y - 0.4}] 398.2 [expr {$rail_y + 0.4}]
foreach leaf_pin {integrator_core.vss integrator2_core.vss integrator2_rc.vss} {
    riser [px $leaf_pin] 0.4 [py $leaf_pin] first
}
vw m1 [px integrator1_rc.vss] 0.4 [py integrator1_rc.vss]
via12 [px integrator1_rc.vss] 0.4
foreach leaf_pin {integrator_core.vdd integrator2_core.vdd} {
    riser [px $leaf_pin] [py $leaf_pin] $rail_y last
}
vw m2 [px integrator2_rc.vdd] [py integrator2_rc.vdd] $rail_y
hw m1 [py integrator1_rc.vdd] [px integrator1_rc.vdd] $left_x(vdd)
via12 $left_x(vdd) [py integrator1_rc.vdd]
vw m2 $left_x(vdd) [py dac.vdd] $rail_y
hw m2 [py dac.vdd] $left_x(vdd) [px dac.vdd]
set dac_ground_x [expr {[px dac.vss] - 1.3}]
hw m2 [py dac.vss] $dac_ground_x [px dac.vss]
riser $dac_ground_x 0.4 [py dac.vss]

# integrator 1: inputs from the left edge, the DAC and the reset under the array
puts "routing integrator 1"
foreach net {inp inn} {
    hw m2 $track($net) 0.15 [px integrator1_rc.$net]
    riser [px integrator1_rc.$net] $track($net) [py integrator1_rc.$net] first
}
foreach net {dacp dacn} {
    hw m2 $track(${net}_low) [px integrator1_rc.$net] $left_x($net)
    riser [px integrator1_rc.$net] $track(${net}_low) [py integrator1_rc.$net] first
    riser $left_x($net) $track(${net}_low) $track($net)
    hw m2 $track($net) $left_x($net) $middle_x($net)
    riser [px dac.$net] [py dac.$net] $track($net) last
    vw m3 $middle_x($net) $track($net) $track(${net}_top)
    via2 $middle_x($net) $track($net)
}
foreach {net pin_net} {rsti rst rstib rstb} {
    set x [px integrator1_rc.$pin_net]
    set y [py integrator1_rc.$pin_net]
    hw m2 $track(${net}_low) $x $left_x($net)
    riser $x $track(${net}_low) [expr {$y - 0.5}]
    vw m2 $x [expr {$y - 0.5}] [expr {$y + 0.3}]
    riser $left_x($net) $track(${net}_low) $track($net)
    hw m2 $track($net) $left_x($net) $riser_x($net)
}

# Take the virtual grounds and outputs of the input array over met4 under the core, each to its own pin.
foreach net {vgn vgp outp outn} {
    set y [py integrator1_rc.$net]
    set x [px integrator_core.$net]
    hw m4 $y [px integrator1_rc.$net] $x
    via3 $x $y
    vw m3 $x $y [py integrator_core.$net]
}

# integrator 1's outputs, x1, to the sense inputs, integrator 2's array and the summer
foreach {net output sense} {x1p outp sensep x1n outn sensen} {
    riser [px integrator_core.$output] $track($net) [py integrator_core.$output] first
    riser [px integrator_core.$sense] $track($net) [py integrator_core.$sense] first
    hw m2 $track($net) [px integrator_core.$output] $middle_x($net)
    set input [string map {x1p inp x1n inn} $net]
    riser $middle_x($net) $track($net) [py integrator2_rc.$input]
    hw m2 [py integrator2_rc.$input] $middle_x($net) [expr {[px integrator2_rc.$input] + 0.5}]
    riser $middle_x($net) [py integrator2_rc.$input] [py summer.$net] last
}

# bias, vcm and power-down of both cores
puts "routing bias"
foreach leaf {integrator_core integrator2_core} {
    riser [px $leaf.pbias] $track(pbias) [py $leaf.pbias] first
    riser [px $leaf.vcm] $track(vcm) [py $leaf.vcm] first
    riser [px $leaf.pd] $track(pd) [py $leaf.pd] first
}
hw m2 $track(pbias) [px integrator_core.pbias] [px integrator2_core.pbias]
hw m2 $track(vcm) [px integrator_core.vcm] [px integrator2_core.vcm]
vw m3 [px integrator_core.vcm] 0.2 $track(vcm)
vw m3 [px integrator_core.ibias] 0.2 [py integrator_core.ibias]
hw m2 $track(pd) [px integrator_core.pd] $riser_x(pdi)
riser [px integrator_core.pdb] $track(pdb) [py integrator_core.pdb] first
hw m2 $track(pdb) [px integrator_core.pdb] $riser_x(pdib)

# integrator 2: virtual grounds over met4 under its core, outputs down the right gap
puts "routing integrator 2"
foreach {net level} {vgp 32.6 vgn 34.2} {
    set x [px integrator2_core.$net]
    vw m4 [px integrator2_rc.$net] [py integrator2_rc.$net] $level
    hw m4 $level [px integrator2_rc.$net] $x
    via3 $x $level
    vw m3 $x $level [py integrator2_core.$net]
}
set x [expr {$right_x(x2n)}]
hw m3 [py integrator2_rc.outn] [px integrator2_rc.outn] $x
set x [expr {$right_x(x2p)}]
hw m4 [py integrator2_rc.outp] [px integrator2_rc.outp] $x
via3 $x [py integrator2_rc.outp]
foreach {net output sense} {x2p outp sensep x2n outn sensen} {
    riser [px integrator2_core.$output] $track($net) [py integrator2_core.$output] first
    riser [px integrator2_core.$sense] $track($net) [py integrator2_core.$sense] first
    hw m2 $track($net) $right_x($net) [px integrator2_core.$sense]
    riser $right_x($net) $track($net) [py summer.$net]
}

# DAC: references to the bottom edge, switch drives from the right column
puts "routing DAC"
foreach net {vrefp vrefn} {
    vw m3 [px dac.$net] 0.2 [py dac.$net]
}
foreach net {selp selpb seln selnb} {
    hw m2 [py dac.$net] [px dac.$net] $riser_x($net)
}

# top strip: ground under the summer, DAC levels and integrator 2's reset along the rail
puts "routing top strip"
set ground_y [expr {$strip_y - 0.4}]
rect m2 [lindex $origin(summer) 0] [expr {$ground_y - 0.4}] $ground_x [expr {$strip_y + 0.25}]
riser $ground_x 0.4 $ground_y
foreach {net pin_net} {dacp dn dacn dp} {
    set y $track(${net}_top)
    hw m4 $y $middle_x($net) [px summer.$pin_net]
    via3 $middle_x($net) $y
    via3 [px summer.$pin_net] $y
    vw m3 [px summer.$pin_net] $y [py summer.$pin_net]
}
set x [px integrator2_rc.rstb]
vw m2 $x [py integrator2_rc.rstb] [expr {[py integrator2_rc.rstb] + 0.6}]
via2 $x [expr {[py integrator2_rc.rstb] + 0.6}]
riser $x [expr {[py integrator2_rc.rstb] + 0.6}] $track(rstb_top) last
hw m2 $track(rstb_top) $x $riser_x(rstib)
set x [px integrator2_rc.rst]
set jog_y [expr {[py integrator2_rc.rst] + 1.6}]
vw m2 $x [py integrator2_rc.rst] $jog_y
hw m2 $jog_y $x [expr {$x + 1.16}]
riser [expr {$x + 1.16}] $jog_y $track(rst_top)
hw m2 $track(rst_top) [expr {$x + 1.16}] $riser_x(rsti)

# re-timer: its own supply and the digital pins on the right edge
puts "routing re-timer"
foreach net {vdd clk pd rst bit} {
    hw m2 [py retimer.$net] [px retimer.$net] [expr {$macro_width - 0.15}]
}
hw m2 [py retimer.vss] [px retimer.vss] $ground_x
vw m3 $ground_x $ground_y [py retimer.vss]
via2 $ground_x [py retimer.vss]

# re-timer: switch drives down to the right column
set drive_level {selpb 174.4 selp 173.6 selnb 172.8 seln 172.0}
foreach {net level} $drive_level {
    set x [px retimer.$net]
    via2 $x [expr {[py retimer.$net] + 0.3}]
    vw m3 $x [expr {[py retimer.$net] + 0.3}] $level
    via2 $x $level
    hw m2 $level $x $riser_x($net)
    riser $riser_x($net) [py dac.$net] $level
}

# re-timer: reset and power-down over the row, down to its left edge
set over_level {pdi 182.0 pdib 182.8 rsti 183.6 rstib 184.4}
set drop_x {pdi 353.0 pdib 353.8 rsti 354.6 rstib 355.4}
foreach {net level} $over_level {
    set low [expr {$net in {pdi pdib} ? $track([string map {pdi pd pdib pdb} $net]) : $track($net)}]
    riser $riser_x($net) $low $level
    set x [dict get $drop_x $net]
    hw m2 $level $x $riser_x($net)
    riser $x [py retimer.$net] $level
    hw m2 [py retimer.$net] $x [px retimer.$net]
}
foreach {net tie} {rsti rst_top rstib rstb_top} {
    via2 $riser_x($net) $track($tie)
}

# comparator: sum nodes straight in, its outputs up to the re-timer's left edge
puts "routing comparator"
hw m2 [py summer.sump] [px summer.sump] [px comparator.inp]
set x [expr {[px summer.sumn] + 0.45}]
hw m2 [py summer.sumn] [px summer.sumn] $x
vw m2 $x [py summer.sumn] [py comparator.inn]
hw m2 [py comparator.inn] $x [px comparator.inp]
# Rise right of the comparator, jog left under the re-timer, and rise again to its left edge.
set level 168.5
foreach {net rise_x drop_x} {latp 361.8 356.0 latn 362.6 356.8 gclk 363.4 357.6 pd 364.2 358.4} {
    set target [expr {$net eq "pd" ? "pdi" : $net}]
    hw m2 [py comparator.$net] [px comparator.$net] $rise_x
    riser $rise_x [py comparator.$net] $level
    hw m2 $level $drop_x $rise_x
    riser $drop_x $level [py retimer.$target]
    hw m2 [py retimer.$target] $drop_x [px retimer.$target]
    set level [expr {$level + 0.8}]
}
set x 365.0
hw m2 [py comparator.vss] [px comparator.vss] $x
riser $x $ground_y [py comparator.vss]
set x 365.8
hw m2 [py comparator.vdd] [px comparator.vdd] $x
riser $x $rail_y [py comparator.vdd]

# analog supply pin on the top edge, left of the summer
set supply_x [expr {[lindex $origin(summer) 0] - 1.5}]
set summer_top [expr {[lindex $origin(summer) 1] + 86.77}]
set macro_height [expr {max($summer_top, [lindex $origin(integrator1_rc) 1] + 212.21) + 0.5}]
vw m3 $supply_x $rail_y [expr {$macro_height - 0.2}]
via2 $supply_x $rail_y

# label the ports in the schematic's order, on the macro's edges
set right_pin [expr {$macro_width - 0.5}]
set pins [dict create \
    vdda [list m3 [expr {$supply_x - 0.2}] [expr {$macro_height - 0.5}] [expr {$supply_x + 0.2}] $macro_height] \
    vddd [list m2 $right_pin [expr {[py retimer.vdd] - 0.15}] $macro_width [expr {[py retimer.vdd] + 0.15}]] \
    vss [list m2 1.0 0 2.0 0.8] \
    inp [list m2 0 [expr {$track(inp) - 0.15}] 0.5 [expr {$track(inp) + 0.15}]] \
    inn [list m2 0 [expr {$track(inn) - 0.15}] 0.5 [expr {$track(inn) + 0.15}]] \
    vrefp [list m3 [expr {[px dac.vrefp] - 0.2}] 0 [expr {[px dac.vrefp] + 0.2}] 0.5] \
    vrefn [list m3 [expr {[px dac.vrefn] - 0.2}] 0 [expr {[px dac.vrefn] + 0.2}] 0.5] \
    vcm [list m3 [expr {[px integrator_core.vcm] - 0.2}] 0 [expr {[px integrator_core.vcm] + 0.2}] 0.5] \
    ibias [list m3 [expr {[px integrator_core.ibias] - 0.2}] 0 [expr {[px integrator_core.ibias] + 0.2}] 0.5] \
]
foreach net {clk pd rst bit} {
    dict set pins $net [list m2 $right_pin [expr {[py retimer.$net] - 0.15}] $macro_width [expr {[py retimer.$net] + 0.15}]]
}
label_ports $ports $pins

# Label the nets that the benches probe, so that their names survive extraction.
set probes [dict create \
    x1p [list m2 $middle_x(x1p) $track(x1p)] x1n [list m2 $middle_x(x1n) $track(x1n)] \
    x2p [list m2 $right_x(x2p) $track(x2p)] x2n [list m2 $right_x(x2n) $track(x2n)] \
    vg1p [list m4 [expr {[px integrator1_rc.vgp] + 1.0}] [py integrator1_rc.vgp]] \
    vg1n [list m4 [expr {[px integrator1_rc.vgn] + 1.0}] [py integrator1_rc.vgn]] \
    sump [list m2 [expr {[px comparator.inp] - 0.3}] [py comparator.inp]] \
    sumn [list m2 [expr {[px comparator.inn] - 0.3}] [py comparator.inn]] \
    rsti [list m2 [expr {$left_x(rsti) + 2.0}] $track(rsti)] \
    latp [list m3 356.0 172.0] \
]
dict for {net place} $probes {
    lassign $place layer x y
    box [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
}

puts "modulator: area [format %.0f [expr {$macro_width * $macro_height}]] um2"
write_cell modulator
quit -noprompt
