# DAC switch layout

# Each row holds one switch of each kind per side: vrefp on the outer strips, vrefn on the
# middle one, dacp left and dacn right, so the two sides mirror about the centre line.
set diffusions {vrefp dacp vrefn dacn vrefp}
set nmos_gates {selp seln selp seln}
set pmos_gates {selpb selnb selpb selnb}

# geometry: row centre, cell width, row heights and the gap between the rings
set centre_x 2.65
set width 5.3
set nmos_y 4.4
set ring_gap 1.0

# met3 trunks, offsets from the centre line
set trunk_offset {vrefp -1.6 dacp -0.8 vrefn 0.0 dacn 0.8 vrefp_right 1.6}

set top_cell dac
set ports {vdd vss vrefp vrefn selp selpb seln selnb dacp dacn}
set buses {}
set cells {}

source [file join [file dirname [info script]] draw.tcl]

# start a clean top cell
drc off
cellname create dac
load dac
box 0 0 0 0
puts "drawing dac"

# place the NMOS row at the bottom and the PMOS row above it
lassign [ring_size nfet_01v8_lvt 6 0.5 4] nmos_ring_width nmos_ring_height
lassign [ring_size pfet_01v8_lvt 6 0.35 4] pmos_ring_width pmos_ring_height
set pmos_y [expr {$nmos_y + $nmos_ring_height / 2 + $ring_gap + $pmos_ring_height / 2}]
set reach [list 0 $width]
set nmos_box [row nmos nfet_01v8_lvt 6 0.5 $diffusions $nmos_gates vss $centre_x $nmos_y $reach]
set pmos_box [row pmos pfet_01v8_lvt 6 0.35 $diffusions $pmos_gates vdd $centre_x $pmos_y $reach]
set height [expr {$pmos_y + $nmos_y}]

# run the outputs up to the top edge and the references down to the bottom edge
puts "routing trunks"
foreach {name offset} $trunk_offset {
    set net [lindex [split $name _] 0]
    set x [expr {$centre_x + $offset}]
    set trunk_x($name) $x
    if {[string match dac* $net]} {
        set taps [trunk $net [expr {$nmos_y - 2.5}] $height $x]
    } else {
        set taps [trunk $net 0 [expr {$pmos_y + 2.5}] $x]
    }
    puts "routed $name: $taps taps"
}

# label the ports: supplies on the left edge, drives on the right, trunks at their ends
set index 1
foreach net $ports {
    foreach bus $buses {
        lassign $bus bus_net bus_y
        if {$bus_net eq $net} { break }
    }
    switch -- $net {
        vdd - vss {
            box 0 [um [expr {$bus_y - 0.15}]] [um 0.4] [um [expr {$bus_y + 0.15}]]
            set layer m2
        }
        selp - selpb - seln - selnb {
            box [um [expr {$width - 0.4}]] [um [expr {$bus_y - 0.15}]] [um $width] [um [expr {$bus_y + 0.15}]]
            set layer m2
        }
        vrefp - vrefn {
            set x $trunk_x($net)
            box [um [expr {$x - 0.2}]] 0 [um [expr {$x + 0.2}]] [um 0.4]
            set layer m3
        }
        dacp - dacn {
            set x $trunk_x($net)
            box [um [expr {$x - 0.2}]] [um [expr {$height - 0.4}]] [um [expr {$x + 0.2}]] [um $height]
            set layer m3
        }
    }
    label $net c $layer
    port make $index
    incr index
}

write_cell dac
quit -noprompt
