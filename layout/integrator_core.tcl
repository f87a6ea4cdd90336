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

set top_cell integrator_core
set ports {vdd vss ibias pd pdb vcm vgp vgn outp outn sensep sensen pbias}
set buses {}
set cells {}

source [file join [file dirname [info script]] draw.tcl]

# Draw the end dummies as poly stripes, so that the extraction holds no dummy devices.
set dummy_style stripe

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

write_cell integrator_core
quit -noprompt
