# Integrator 1 input array layout

# Stripe order of one block, repeated across the array. Each block is symmetric about its own
# centre, so all four resistors share the array's centroid.
set block {r1p rdn r1n rdp rdp r1n rdn r1p}
set blocks 5

# resistors: input net, output net, track level at both ends
array set resistor {
    r1p {inp vgp 0}
    rdn {dacn vgp 1}
    r1n {inn vgn 2}
    rdp {dacp vgn 3}
}
# output lines below the array: level of each virtual ground
array set output_level {vgp 2 vgn 3}

# capacitor units, bottom row first, one list per column; p is vgp to outn, n is vgn to outp
set cap_columns {
    {p n n p p n n p}
    {n p p n n p p n}
}
array set cap_top {p vgp n vgn}
array set cap_bottom {p outn n outp}

# unit sizes; the stripe pitch is the one the generator uses for nx segments
set segment_length 200
set segment_width 0.35
set stripe_pitch 0.83
set cap_width 11
set cap_length 21.73

# Plate of a generated MIM unit around its centre: met3 reaches 0.2 um past capm on three
# sides and 1.66 um on the side of the bottom plate's via3 strip. Recheck after a kit update.
set plate_half_x [expr {($cap_width + 1.86) / 2}]
set plate_half_y [expr {($cap_length + 0.4) / 2}]
set strip_offset [expr {$plate_half_x - 0.26}]
set top_reach [expr {$plate_half_x - 0.63}]

set ports {vss vdd rst rstb inp inn dacp dacn vgp vgn outp outn}

source [file join [file dirname [info script]] draw.tcl]

# Paint a tap ring of contact type over diffusion type, with contacts kept clear of the
# corners, where two strips of cuts would come too close.
proc tap_ring {diffusion contact x1 y1 x2 y2} {
    set inner_x1 [expr {$x1 + 0.17}]
    set inner_y1 [expr {$y1 + 0.17}]
    set inner_x2 [expr {$x2 - 0.17}]
    set inner_y2 [expr {$y2 - 0.17}]
    foreach {a b c d} [list $x1 $y1 $inner_x1 $y2 $inner_x2 $y1 $x2 $y2 \
            $x1 $y1 $x2 $inner_y1 $x1 $inner_y2 $x2 $y2] {
        rect $diffusion $a $b $c $d
        rect li $a $b $c $d
    }
    rect $contact $x1 [expr {$y1 + 0.45}] $inner_x1 [expr {$y2 - 0.45}]
    rect $contact $inner_x2 [expr {$y1 + 0.45}] $x2 [expr {$y2 - 0.45}]
    rect $contact [expr {$x1 + 0.25}] $y1 [expr {$x2 - 0.25}] $inner_y1
    rect $contact [expr {$x1 + 0.25}] $inner_y2 [expr {$x2 - 0.25}] $y2
}

# Join two stripe ends with a met2 jumper at height y.
proc jumper {x1 x2 end_y y} {
    foreach x [list $x1 $x2] {
        stub $x $end_y $y
    }
    rect m2 [expr {min($x1, $x2) - 0.18}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.18}] [expr {$y + 0.15}]
}

# Run met1 from a stripe's head to a via1 at height y.
proc stub {x end_y y} {
    rect m1 [expr {$x - 0.13}] [expr {min($end_y, $y)}] [expr {$x + 0.13}] [expr {max($end_y, $y)}]
    via1 $x $y vertical
}

# Place one switch and drop its drain and source onto met3 through via1 and via2, away
# from the gate pad that carries the gate bus.
proc place_switch {model x y drain_x source_x gate_side} {
    global switch_cells
    if {![info exists switch_cells($model)]} {
        set switch_cells($model) [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w 0.5 l 1 nf 1 guard 1]
    }
    box [um $x] [um $y] [um $x] [um $y]
    getcell $switch_cells($model) child 0 0 parent [um $x] [um $y]
    set offset [expr {$gate_side eq "top" ? -0.6 : 0.6}]
    foreach strip_x [list $drain_x $source_x] {
        via1 $strip_x $y vertical
        rect m2 [expr {$strip_x - 0.15}] [expr {min($y, $y + $offset)}] [expr {$strip_x + 0.15}] [expr {max($y, $y + $offset)}]
        via2 $strip_x [expr {$y + $offset}]
    }
    set pad [expr {[string match pfet* $model] ? 0.57 : 0.525}]
    set gate_y [expr {$gate_side eq "top" ? $y + $pad : $y - $pad}]
    via1 $x $gate_y horizontal
    return $gate_y
}

# start a clean top cell
drc off
cellname create integrator1_rc
load integrator1_rc
box 0 0 0 0
puts "drawing integrator1_rc"

# stripe order with a dummy at each end
set stripes [list dummy]
for {set i 0} {$i < $blocks} {incr i} {
    lappend stripes {*}$block
}
lappend stripes dummy
puts "pattern resistors: [lrange $stripes 1 8] repeated $blocks times, dummies at both ends"

# Array geometry. The dummies sit 0.7 um from the outer segments, since Magic keeps unrelated
# poly 0.4 um from a precision resistor (rpm.3, rpm.7) and the generator's pitch is closer.
set ring_left 5.2
set dummy_gap 0.7
set dummy_x [expr {$ring_left + 0.17 + 0.48 + $segment_width / 2}]
set centre_y 106.6
set body_half [expr {$segment_length / 2.0 - 0.08}]
set head_half [expr {$body_half + 2.16}]
set segments [expr {[llength $stripes] - 2}]

# find the centre of a stripe, -1 and segments being the dummies
proc stripe_x {index} {
    global dummy_x dummy_gap stripe_pitch segment_width segments
    set first [expr {$dummy_x + $segment_width + $dummy_gap}]
    if {$index < 0} {
        return $dummy_x
    }
    if {$index >= $segments} {
        return [expr {$first + ($segments - 1) * $stripe_pitch + $segment_width + $dummy_gap}]
    }
    return [expr {$first + $index * $stripe_pitch}]
}
set ring_right [expr {[stripe_x $segments] + $segment_width / 2 + 0.48 + 0.17}]
set ring_bottom [expr {$centre_y - $head_half - 0.48 - 0.17}]
set ring_top [expr {$centre_y + $head_half + 0.48 + 0.17}]
set head_top [expr {$centre_y + $body_half + 1.08}]
set head_bottom [expr {$centre_y - $body_half - 1.08}]
for {set level 0} {$level < 4} {incr level} {
    lappend top_track [expr {$ring_top + 0.6 + 0.7 * $level}]
    lappend bottom_track [expr {$ring_bottom - 0.6 - 0.7 * $level}]
}

# draw the resistor segments in one generated device
set resistor_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w $segment_width l $segment_length nx $segments guard 0]
set array_x [expr {([stripe_x 0] + [stripe_x [expr {$segments - 1}]]) / 2}]
box [um $array_x] [um $centre_y] [um $array_x] [um $centre_y]
getcell $resistor_cell child 0 0 parent [um $array_x] [um $centre_y]
identify resistors

# Draw the dummies as plain poly, so that extraction finds no device in them.
foreach index [list -1 $segments] {
    set x [stripe_x $index]
    rect poly [expr {$x - $segment_width / 2}] [expr {$centre_y - $head_half}] \
        [expr {$x + $segment_width / 2}] [expr {$centre_y + $head_half}]
}

# ring the array on vss, with met1 down both sides, and tie the dummies to it
tap_ring psubdiff psubdiffcont $ring_left $ring_bottom $ring_right $ring_top
set tie_y [expr {$centre_y + $head_half - 0.3}]
foreach index [list -1 $segments] ring_x [list $ring_left $ring_right] {
    set x [stripe_x $index]
    rect polycont [expr {$x - 0.085}] [expr {$tie_y - 0.085}] [expr {$x + 0.085}] [expr {$tie_y + 0.085}]
    rect li [expr {$x - 0.165}] [expr {$tie_y - 0.165}] [expr {$x + 0.165}] [expr {$tie_y + 0.165}]
    rect li [expr {min($x, $ring_x)}] [expr {$tie_y - 0.085}] [expr {max($x, $ring_x)}] [expr {$tie_y + 0.085}]
}
foreach side_x [list [expr {$ring_left + 0.085}] [expr {$ring_right - 0.085}]] {
    rect viali [expr {$side_x - 0.085}] [expr {$ring_bottom + 0.5}] [expr {$side_x + 0.085}] [expr {$ring_top - 0.5}]
    rect m1 [expr {$side_x - 0.115}] 0 [expr {$side_x + 0.115}] [expr {$ring_top - 0.47}]
}
puts "placed resistors: $segments segments of res_high_po [format %.2f $segment_width]/$segment_length, [llength $stripes] stripes"

# route each resistor as a serpentine
puts "routing resistors"
foreach name [array names resistor] {
    lassign $resistor($name) input output level
    set indices [lsearch -all $stripes $name]
    set xs [lmap index $indices {stripe_x [expr {$index - 1}]}]
    for {set k 0} {$k < [llength $xs] - 1} {incr k} {
        set x1 [lindex $xs $k]
        set x2 [lindex $xs [expr {$k + 1}]]
        if {$k % 2 == 0} {
            jumper $x1 $x2 [expr {$head_top - 0.5}] [lindex $top_track $level]
        } else {
            jumper $x1 $x2 [expr {$head_bottom + 0.5}] [lindex $bottom_track $level]
        }
    }
    set first_x [lindex $xs 0]
    set last_x [lindex $xs end]
    set input_y [lindex $bottom_track $level]
    stub $first_x [expr {$head_bottom + 0.5}] $input_y
    set input_x($input) [expr {0.2 + 1.2 * $level}]
    set input_level($input) $input_y
    rect m2 [expr {$input_x($input) - 0.19}] [expr {$input_y - 0.15}] [expr {$first_x + 0.18}] [expr {$input_y + 0.15}]
    set output_y [lindex $bottom_track $output_level($output)]
    stub $last_x [expr {$head_bottom + 0.5}] $output_y
    lappend output_x($output) $last_x
    puts "routed $name: $input to $output over [llength $xs] segments"
}

# bring the inputs out on met3 at the bottom edge
foreach net [array names input_x] {
    via2 $input_x($net) $input_level($net)
    rect m3 [expr {$input_x($net) - 0.2}] 0 [expr {$input_x($net) + 0.2}] [expr {$input_level($net) + 0.165}]
}

# Capacitor columns, column 0 mirrored so that both top plates face the middle gap. Trunks
# keep 1.25 um from the plates (capm.2b, capm.11).
set gap_trunk 1.5
set trunk_pitch 1.14
set column_x(0) [expr {$ring_right + 0.9 + $plate_half_x + $gap_trunk + $trunk_pitch + 0.25}]
set column_x(1) [expr {$column_x(0) + 2 * ($plate_half_x + $gap_trunk) + $trunk_pitch}]
set trunk(vgp) [expr {$column_x(0) + $plate_half_x + $gap_trunk}]
set trunk(vgn) [expr {$trunk(vgp) + $trunk_pitch}]
set out_trunk(0,outn) [expr {$column_x(0) - $plate_half_x - $gap_trunk}]
set out_trunk(0,outp) [expr {$out_trunk(0,outn) - $trunk_pitch}]
set out_trunk(1,outp) [expr {$column_x(1) + $plate_half_x + $gap_trunk}]
set out_trunk(1,outn) [expr {$out_trunk(1,outp) + $trunk_pitch}]
set right_edge [expr {$out_trunk(1,outn) + 0.75}]
set row_pitch [expr {2 * $plate_half_y + 1.25}]
set top_row_y [expr {[lindex $top_track end] - $plate_half_y}]
set cap_bottom_y [expr {$top_row_y - 7 * $row_pitch - $plate_half_y}]

set cap_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cap_width l $cap_length]
set units(p) 0
set units(n) 0
foreach column {0 1} {
    set sign [expr {$column == 0 ? 1 : -1}]
    set row 0
    foreach side [lindex $cap_columns $column] {
        set x $column_x($column)
        set y [expr {$top_row_y - (7 - $row) * $row_pitch}]
        box [um $x] [um $y] [um $x] [um $y]
        if {$column == 0} {
            getcell $cap_cell h child 0 0 parent [um $x] [um $y]
        } else {
            getcell $cap_cell child 0 0 parent [um $x] [um $y]
        }
        incr units($side)

        # top plate over met4 into the middle gap, each column in its own band
        set band [expr {$y + 4.0 * $sign}]
        set top_x $trunk($cap_top($side))
        set reach [expr {$x + $top_reach * $sign}]
        rect m4 [expr {min($reach, $top_x)}] [expr {$band - 1.0}] [expr {max($reach, $top_x)}] [expr {$band + 1.0}]
        via3 $top_x $band

        # Take the bottom plate out from its via3 strip over met4, since met3 near the plate must
        # keep the MIM spacing.
        set bottom_x $out_trunk($column,$cap_bottom($side))
        set strip [expr {$x - $strip_offset * $sign}]
        rect m4 [expr {min($bottom_x, $strip)}] [expr {$y - 1.0}] [expr {max($bottom_x, $strip)}] [expr {$y + 1.0}]
        via3 $bottom_x $y
        incr row
    }
    puts "pattern capacitors, column $column: [lindex $cap_columns $column]"
}
puts "placed capacitors: $units(p) units on vgp, $units(n) on vgn, mim [format %.2f $cap_width]/$cap_length"

# reset switches below the middle gap, drains under the virtual ground trunks
set nmos_y 8.5
set pmos_y 13.0
set left_switch [expr {$trunk(vgp) - 0.645}]
set right_switch [expr {$trunk(vgn) + 0.645}]
set source(outn) [expr {$left_switch - 0.645}]
set source(outp) [expr {$right_switch + 0.645}]
set rst_y [place_switch nfet_01v8 $left_switch $nmos_y $trunk(vgp) $source(outn) bottom]
place_switch nfet_01v8 $right_switch $nmos_y $trunk(vgn) $source(outp) bottom
set rstb_y [place_switch pfet_01v8 $left_switch $pmos_y $trunk(vgp) $source(outn) top]
place_switch pfet_01v8 $right_switch $pmos_y $trunk(vgn) $source(outp) top
puts "placed switches: nfet_01v8 and pfet_01v8 0.50/1 on each side"

# join the PMOS wells and tie their rings to vdd
set well_x1 [expr {$left_switch - 1.48}]
set well_x2 [expr {$right_switch + 1.48}]
rect nwell $well_x1 [expr {$pmos_y - 1.345}] $well_x2 [expr {$pmos_y + 1.345}]
rect viali [expr {$left_switch - 0.8}] [expr {$pmos_y + 0.995}] [expr {$right_switch + 0.8}] [expr {$pmos_y + 1.165}]
rect m1 [expr {$left_switch - 0.85}] [expr {$pmos_y + 0.95}] $right_edge [expr {$pmos_y + 1.21}]

# tie the NMOS rings to the vss bus along the bottom edge
rect viali [expr {$left_switch - 0.8}] [expr {$nmos_y - 1.12}] [expr {$right_switch + 0.8}] [expr {$nmos_y - 0.95}]
rect m1 [expr {$left_switch - 0.85}] [expr {$nmos_y - 1.165}] [expr {$right_switch + 0.85}] [expr {$nmos_y - 0.905}]
rect m1 [expr {$left_switch - 0.85}] 0 [expr {$left_switch - 0.45}] [expr {$nmos_y - 0.905}]
rect m1 [expr {$ring_left - 0.03}] 0 [expr {$left_switch - 0.45}] 0.6

# gate buses down to the bottom edge
puts "routing switches"
set rst_x [expr {$left_switch - 1.9}]
set rstb_x [expr {$right_switch + 1.9}]
rect m2 [expr {$rst_x - 0.15}] [expr {$rst_y - 0.15}] [expr {$right_switch + 0.18}] [expr {$rst_y + 0.15}]
rect m2 [expr {$rst_x - 0.15}] 0 [expr {$rst_x + 0.15}] [expr {$rst_y + 0.15}]
rect m2 [expr {$left_switch - 0.18}] [expr {$rstb_y - 0.15}] [expr {$rstb_x + 0.15}] [expr {$rstb_y + 0.15}]
rect m2 [expr {$rstb_x - 0.15}] 0 [expr {$rstb_x + 0.15}] [expr {$rstb_y + 0.15}]

# virtual ground lines from the array to their trunks, vgn lower since its trunk lies further
set line_x [expr {$ring_right + 0.5}]
foreach net {vgp vgn} {
    set y [lindex $bottom_track $output_level($net)]
    rect m2 [expr {[lindex [lsort -real $output_x($net)] 0] - 0.18}] [expr {$y - 0.15}] [expr {$line_x + 0.19}] [expr {$y + 0.15}]
    via2 $line_x $y
    rect m3 [expr {$line_x - 0.19}] [expr {$y - 0.165}] [expr {$trunk($net) + 0.25}] [expr {$y + 0.165}]
    rect m3 [expr {$trunk($net) - 0.25}] [expr {$y - 0.165}] [expr {$trunk($net) + 0.25}] [expr {$top_row_y + 10.0}]
    puts "routed $net: array, switches and [expr {$net eq "vgp" ? $units(p) : $units(n)}] top plates"
}

# outputs: outer trunks, switch sources and the joins over met4 below the capacitors
set join_y(outn) [expr {$cap_bottom_y - 1.9}]
set join_y(outp) [expr {$cap_bottom_y - 3.3}]
set port_y(vgp) [expr {$cap_bottom_y - 4.7}]
set port_y(vgn) [expr {$cap_bottom_y - 6.1}]
foreach net {outn outp} {
    set y $join_y($net)
    foreach column {0 1} {
        set x $out_trunk($column,$net)
        rect m3 [expr {$x - 0.25}] [expr {$join_y(outp) - 0.4}] [expr {$x + 0.25}] [expr {$top_row_y + 11.0}]
        via3 $x $y
    }
    rect m3 [expr {$source($net) - 0.25}] [expr {$nmos_y + 0.45}] [expr {$source($net) + 0.25}] [expr {$y + 0.3}]
    via3 $source($net) $y
    rect m4 [expr {$out_trunk(0,$net) - 0.2}] [expr {$y - 0.3}] $right_edge [expr {$y + 0.3}]
    puts "routed $net: both columns, switches and the right edge"
}
foreach net {vgp vgn} {
    via3 $trunk($net) $port_y($net)
    rect m4 [expr {$trunk($net) - 0.2}] [expr {$port_y($net) - 0.3}] $right_edge [expr {$port_y($net) + 0.3}]
}

# label the ports on the cell's edges
set index 1
foreach net $ports {
    switch -- $net {
        vss {
            box [um [expr {$ring_left}]] [um 0] [um [expr {$ring_left + 0.4}]] [um 0.4]
            set layer m1
        }
        vdd {
            box [um [expr {$right_edge - 0.4}]] [um [expr {$pmos_y + 0.95}]] [um $right_edge] [um [expr {$pmos_y + 1.21}]]
            set layer m1
        }
        rst - rstb {
            set x [set ${net}_x]
            box [um [expr {$x - 0.15}]] [um 0] [um [expr {$x + 0.15}]] [um 0.4]
            set layer m2
        }
        inp - inn - dacp - dacn {
            set x $input_x($net)
            box [um [expr {$x - 0.2}]] [um 0] [um [expr {$x + 0.2}]] [um 0.4]
            set layer m3
        }
        vgp - vgn {
            box [um [expr {$right_edge - 0.4}]] [um [expr {$port_y($net) - 0.3}]] [um $right_edge] [um [expr {$port_y($net) + 0.3}]]
            set layer m4
        }
        outp - outn {
            box [um [expr {$right_edge - 0.4}]] [um [expr {$join_y($net) - 0.3}]] [um $right_edge] [um [expr {$join_y($net) + 0.3}]]
            set layer m4
        }
    }
    label $net c $layer
    port make $index
    incr index
}

write_cell integrator1_rc
quit -noprompt
