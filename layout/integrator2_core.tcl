# Integrator 2 core layout

# device sizes: model, total width, length, fingers
set device(xtop) {pfet_01v8 248 4 16}
set device(xpa) {pfet_01v8 90 0.72 6}
set device(xpb) {pfet_01v8 90 0.72 6}
set device(xna) {nfet_01v8_lvt 32 4 2}
set device(xnb) {nfet_01v8_lvt 32 4 2}
set device(xbot) {nfet_01v8 64 8 8}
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
    xtop vtop xtaila taila xtailb tailb xbot vbot xd cmctl xds dump
}
array set gate {
    xtop pbias xtaila pbias xtailb pbias xbot cmctl xd cmctl xds dump
}
array set half_pair {}

# met3 trunks: over the input rows 3 um apart, then over the CMFB pairs and the
# clamp, each from the left edge of its group
array set trunk_x {
    vtop 2.0 outn 5.0 vgp 8.0 vgn 11.0 outp 14.0 vbot 17.0
    vss 20.0 pbias 23.0 vdd 26.0
}
set cmfb_offset {taila 1.5 tailb 3.5 dump 5.5 cmctl 7.5 sensep 9.5 sensen 11.5 vcm 13.5}
set column_offset {pd 0.5 cmctl 1.5 vss 2.5}

set top_cell integrator2_core
set ports {vdd vss pd vcm vgp vgn outp outn sensep sensen pbias}
set buses {}
set cells {}

source [file join [file dirname [info script]] draw.tcl]

# Draw the end dummies as poly stripes, so that the extraction holds no dummy devices.
set dummy_style stripe

# start a clean top cell
drc off
cellname create integrator2_core
load integrator2_core
box 0 0 0 0
puts "drawing integrator2_core"

# find the row units
set top_unit [unit {xtop}]
set tail_unit [unit {xtaila xtailb}]
set sink_unit [unit {xbot xd xds}]
set input_n_unit [unit {xna xnb}]
set input_p_unit [unit {xpa xpb}]
set cmfb_unit [unit {xsa xra xsb xrb}]
set clamp_unit [unit {xpd}]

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

# draw the NMOS inputs in common centroid
lassign [centroid_nets xna xnb {outn outp} {vgp vgn} vbot] diffusions gates
lassign [ring_size {*}$input_n_unit [llength $gates]] input_n_width input_n_height
set input_n_box [row input_n {*}$input_n_unit $diffusions $gates vss \
    [expr {0.5 + $input_n_width / 2}] [expr {$sink_top + 0.6 + $input_n_height / 2}]]

# draw the PMOS inputs in their own well on vtop
lassign [centroid_nets xpa xpb {outn outp} {vgp vgn} vtop] diffusions gates
lassign [ring_size {*}$input_p_unit [llength $gates]] input_p_width input_p_height
set input_p_box [row input_p {*}$input_p_unit $diffusions $gates vtop \
    [expr {0.5 + $input_p_width / 2}] [expr {[lindex $input_n_box 3] + 2.0 + $input_p_height / 2}]]

# draw the CMFB pairs right of the inputs, one well for each tail
lassign [centroid_nets xsb xrb {dump cmctl} {sensen vcm} tailb] diffusions gates
lassign [ring_size {*}$cmfb_unit [llength $gates]] cmfb_width cmfb_height
set cmfb_left [expr {max([lindex $input_n_box 2], [lindex $input_p_box 2]) + 2.5}]
set cmfb_x [expr {$cmfb_left + $cmfb_width / 2}]
foreach {net offset} $cmfb_offset {
    set trunk_x($net) [expr {$cmfb_left + $offset}]
}
set cmfb_b_box [row cmfb_b {*}$cmfb_unit $diffusions $gates tailb \
    $cmfb_x [expr {$sink_top + 2.0 + $cmfb_height / 2}]]
lassign [centroid_nets xsa xra {dump cmctl} {sensep vcm} taila] diffusions gates
set cmfb_a_box [row cmfb_a {*}$cmfb_unit $diffusions $gates taila \
    $cmfb_x [expr {[lindex $cmfb_b_box 3] + 2.0 + $cmfb_height / 2}]]

# draw the power-down clamp right of the CMFB pairs
set column_left [expr {[lindex $cmfb_a_box 2] + 1.0}]
set column_reach [list $column_left [expr {$column_left + 4.0}]]
foreach {net offset} $column_offset {
    set column_x($net) [expr {$column_left + $offset}]
}
lassign [ring_size {*}$clamp_unit 1] clamp_width clamp_height
set clamp_box [row xpd {*}$clamp_unit {cmctl vss} {pd} vss \
    [expr {$column_left + 2.0}] [expr {$sink_top + 1.5 + $clamp_height / 2}] $column_reach]
if {[lindex $column_reach 1] > [lindex $sink_box 2] - 0.3} {
    error "the clamp's buses reach beyond the sink rows"
}
set column_top [expr {[lindex $clamp_box 3] + 0.5}]

# Draw the tail row and then the top mirror's two rows above it. The units differ
# (16 and 15.5 um), so the tails do not share the top mirror's rows.
set top_rows [mirror_rows {xtop} 2]
set tail_rows [mirror_rows {xtaila xtailb} 1]
set length [tcl::mathfunc::max {*}[lmap sequence [concat $top_rows $tail_rows] {llength $sequence}]]
lassign [ring_size {*}$top_unit [expr {2 * $length + 2}]] mirror_width
set mirror_x [expr {0.5 + $mirror_width / 2}]
set level [expr {max([lindex $input_p_box 3], [lindex $cmfb_a_box 3]) + 2.0}]
set mirror_bottom $level
set index 0
foreach sequence $tail_rows unit [list $tail_unit] name {tail} {
    lassign [mirror_nets $sequence vdd $length] diffusions gates
    lassign [ring_size {*}$unit [llength $gates]] row_width row_height
    puts "pattern $name: $sequence"
    set tail_box [row $name {*}$unit $diffusions $gates vdd $mirror_x [expr {$level + $row_height / 2}]]
    set level [lindex $tail_box 3]
}
foreach sequence $top_rows {
    lassign [mirror_nets $sequence vdd $length] diffusions gates
    lassign [ring_size {*}$top_unit [llength $gates]] row_width row_height
    puts "pattern mirror$index: $sequence"
    set ring_box [row mirror$index {*}$top_unit $diffusions $gates vdd $mirror_x [expr {$level + $row_height / 2}]]
    set level [lindex $ring_box 3]
    incr index
}
set mirror_top $level

# route the trunks
puts "routing trunks"
set bottom 0.0
set top [expr {$mirror_top + 0.5}]
foreach {net y1 y2} [list \
    vtop [lindex $input_p_box 1] $mirror_top \
    outn $bottom [lindex $input_p_box 3] \
    vgp $bottom [lindex $input_p_box 3] \
    vgn $bottom [lindex $input_p_box 3] \
    outp $bottom [lindex $input_p_box 3] \
    vbot $sink_bottom [lindex $input_n_box 3] \
    vss $bottom [lindex $input_n_box 3] \
    pbias $bottom $mirror_top \
    vdd $mirror_bottom $top \
    taila [lindex $cmfb_a_box 1] [lindex $tail_box 3] \
    tailb [lindex $cmfb_b_box 1] [lindex $tail_box 3] \
    dump $sink_bottom [lindex $cmfb_a_box 3] \
    cmctl $sink_bottom [lindex $cmfb_a_box 3] \
    sensep $bottom [lindex $cmfb_a_box 3] \
    sensen $bottom [lindex $cmfb_b_box 3] \
    vcm $bottom [lindex $cmfb_a_box 3] \
] {
    puts "routed $net: [trunk $net $y1 $y2] taps"
}

# The clamp's cmctl and vss trunks also land on the sink rows' buses of their
# nets, which join them to the main trunks.
foreach {net y1 y2} [list \
    pd $bottom $column_top \
    cmctl $sink_bottom $column_top \
    vss $sink_bottom $column_top \
] {
    puts "routed $net over the clamp: [trunk $net $y1 $y2 $column_x($net)] taps"
}

# label the ports at the trunk ends
set index 1
foreach net $ports {
    if {$net eq "vdd"} {
        set x $trunk_x($net)
        box [um [expr {$x - 0.2}]] [um [expr {$top - 0.4}]] [um [expr {$x + 0.2}]] [um $top]
    } else {
        set x [expr {[info exists trunk_x($net)] ? $trunk_x($net) : $column_x($net)}]
        box [um [expr {$x - 0.2}]] [um $bottom] [um [expr {$x + 0.2}]] [um [expr {$bottom + 0.4}]]
    }
    label $net c m3
    port make $index
    incr index
}

write_cell integrator2_core
quit -noprompt
