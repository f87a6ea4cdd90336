# Re-timer layout

source [file join [file dirname [info script]] draw.tcl]

set ports {vdd vss clk pd rst latp latn gclk bit rsti rstib pdi pdib selp selpb seln selnb}

# The cells' wells reach 0.19 um past their sides and the ground rail 0.24 um below, so the
# row starts there and the cell's box begins at 0, 0.
set row_x 0.19
set row_y 0.24

# One row on the unithd site, in signal order from the comparator side. Taps stand at the
# ends and at most 11.04 um apart, inside the 13 um tap distance of the kit's OpenLane setup.
set row {
    tap0 tapvpwrvgnd_1 N
    xpdi inv_1 N
    xgbuf buf_1 N
    xrstib inv_1 N
    xrsti inv_1 FN
    tap1 tapvpwrvgnd_1 N
    xrstff dfrtn_1 FN
    xrstn inv_1 N
    tap2 tapvpwrvgnd_1 N
    xbitff dfrtn_1 N
    xbit buf_1 N
    tap3 tapvpwrvgnd_1 N
    xbitb inv_1 N
    xselpb nand2_1 FN
    xselp inv_1 N
    xselnb nand2_1 N
    xseln inv_1 N
    xgate and2_1 N
    xpdb inv_1 N
    tap4 tapvpwrvgnd_1 N
}
array set width {tapvpwrvgnd_1 0.46 inv_1 1.38 buf_1 1.38 nand2_1 1.38 and2_1 2.30 dfrtn_1 9.20}

# pin access columns in each cell's own frame, on li1 but RESET_B on met1
array set column {
    inv_1.A 0.485 inv_1.Y 0.935
    buf_1.A 0.275 buf_1.X 1.205
    nand2_1.A 1.1075 nand2_1.B 0.2625 nand2_1.Ylow 0.95
    and2_1.A 0.44 and2_1.B 1.165 and2_1.X 2.09
    dfrtn_1.CLK_N 0.265 dfrtn_1.D 1.645 dfrtn_1.RESET_B 7.19 dfrtn_1.Q 9.005
}

# Channel tracks run above the row on met1 at a 0.46 um pitch. Nets that share a track
# keep to its two ends.
set track_y0 3.50
set track_pitch 0.46
array set track {latp 0 bit 0 pdib 1 pdi 2 clkg 2 gclk 3 rst 3 rsti 4 clk 4 rstib 5 pd 5}

# access heights in the row for inputs, lifted outputs, and low and high links
set input_y 1.195
set lift_y 2.1
set low_y 0.55
set high_y 2.0

proc track_y {net} {
    global track track_y0 track_pitch
    return [expr {$track_y0 + $track($net) * $track_pitch}]
}

# absolute x of a pin's access column
proc pin_x {name port} {
    global origin kind flip column width
    set x $column($kind($name).$port)
    if {$flip($name)} { set x [expr {$width($kind($name)) - $x}] }
    return [expr {$origin($name) + $x}]
}

# li1 to met1 contact with its met1 pad
proc contact {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

# via1 with 0.085 um of both metals above and below the cut
proc via {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# Lift a pin to its net's track: contact, via1, a met2 riser and a via1 on the track.
proc rise {net name port y} {
    global row_y span kind
    set x [pin_x $name $port]
    set y [expr {$row_y + $y}]
    if {$kind($name) ne "dfrtn_1" || $port ne "RESET_B"} { contact $x $y }
    via $x $y
    set top [track_y $net]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$top + 0.16}]
    via $x $top
    lappend span($net) $x
}

# Join pins at one height on met1.
proc link {y pins} {
    global row_y
    set y [expr {$row_y + $y}]
    set xs {}
    foreach {name port} $pins {
        set x [pin_x $name $port]
        contact $x $y
        lappend xs $x
    }
    rect m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.115}] [expr {$y - 0.145}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.115}] [expr {$y + 0.145}]
}

# Join an output at height y to an input on the input line, across and then up or down.
proc bend {y from from_port to to_port} {
    global row_y input_y
    set x1 [pin_x $from $from_port]
    set x2 [pin_x $to $to_port]
    set y1 [expr {$row_y + $y}]
    set y2 [expr {$row_y + $input_y}]
    contact $x1 $y1
    contact $x2 $y2
    rect m1 [expr {min($x1, $x2) - 0.115}] [expr {$y1 - 0.145}] [expr {max($x1, $x2) + 0.115}] [expr {$y1 + 0.145}]
    rect m1 [expr {$x2 - 0.115}] [expr {min($y1, $y2) - 0.145}] [expr {$x2 + 0.115}] [expr {max($y1, $y2) + 0.145}]
}

# Take an output down to a met2 pin on the bottom edge.
proc drop {net name port y} {
    global row_y pin
    set x [pin_x $name $port]
    set y [expr {$row_y + $y}]
    contact $x $y
    via $x $y
    rect m2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] [expr {$y + 0.16}]
    set pin($net) [list m2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 0.4]
}

# start a clean top cell
drc off
cellname create retimer
load retimer
box 0 0 0 0
puts "drawing retimer"

# place the row
set x $row_x
foreach {name cell orientation} $row {
    set kind($name) $cell
    set origin($name) $x
    set flip($name) [expr {$orientation eq "FN"}]
    box [um $x] [um $row_y] [um $x] [um $row_y]
    getcell sky130_fd_sc_hd__$cell child 0 0 parent [um $x] [um $row_y]
    if {$flip($name)} { sideways }
    identify $name
    set x [expr {$x + $width($cell)}]
}
set row_end $x
set right [expr {$row_end + 0.19}]
puts "placed [expr {[llength $row] / 3}] cells in one row, [format %.2f [expr {$row_end - $row_x}]] um long"

# links inside the row
link $input_y {xrstib A xrsti Y}
link $input_y {xrsti A xrstff Q}
link 0.72 {xrstff D xrstn Y}
link $input_y {xbitff Q xbit A xbitb A xselpb A}
bend $high_y xbitb Y xselnb A
bend $low_y xselpb Ylow xselp A
bend $low_y xselnb Ylow xseln A
puts "routed 7 links in the row"

# lift the long nets to the channel
rise pdi xpdi Y $lift_y
rise pdib xpdi A $input_y
rise clkg xgbuf A 1.17
rise gclk xgbuf X $lift_y
rise rstib xrstib Y $lift_y
rise rsti xrsti Y $lift_y
rise pdib xrstff RESET_B 1.05
rise clkg xrstff CLK_N 1.3
rise rst xrstn A $input_y
rise clkg xbitff CLK_N 1.3
rise latp xbitff D 0.76
rise pdib xbitff RESET_B 1.05
rise bit xbit X $lift_y
rise pdib xselpb B $input_y
rise pdib xselnb B $input_y
rise pdib xgate A $input_y
rise clk xgate B $input_y
rise clkg xgate X $input_y
rise pd xpdb A $input_y
rise pdib xpdb Y $lift_y

# DAC drives down to the bottom edge
drop selpb xselpb Ylow $low_y
drop selp xselp Y $low_y
drop selnb xselnb Ylow $low_y
drop seln xseln Y $low_y

# edge pins on met2, each on its net's track
foreach net {latp pdib pdi gclk rsti rstib} {
    set y [track_y $net]
    via 0.3 $y
    rect m2 0 [expr {$y - 0.16}] 0.43 [expr {$y + 0.16}]
    lappend span($net) 0.3
    set pin($net) [list m2 0 [expr {$y - 0.16}] 0.43 [expr {$y + 0.16}]]
}
foreach net {bit rst clk pd} {
    set y [track_y $net]
    set x [expr {$right - 0.3}]
    via $x $y
    rect m2 [expr {$right - 0.43}] [expr {$y - 0.16}] $right [expr {$y + 0.16}]
    lappend span($net) $x
    set pin($net) [list m2 [expr {$right - 0.43}] [expr {$y - 0.16}] $right [expr {$y + 0.16}]]
}

# run the tracks
foreach net [lsort [array names span]] {
    set xs $span($net)
    set y [track_y $net]
    rect m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$y - 0.13}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$y + 0.13}]
}
puts "routed [llength [array names span]] nets on [llength [lsort -unique [lmap net [array names span] {set track($net)}]]] channel tracks"

# The comparator's latn output has no load here; its pin sits beside latp over the supply rail.
set pin(latn) [list m2 0 2.88 0.43 3.2]
rect m2 0 2.88 0.43 3.2

# supply pins on the rails at the right edge
set rail_x [expr {$row_end - 0.23}]
foreach {net y} [list vss $row_y vdd [expr {$row_y + 2.72}]] {
    via $rail_x $y
    rect m2 [expr {$rail_x - 0.13}] [expr {$y - 0.24}] $right [expr {$y + 0.24}]
    set pin($net) [list m2 [expr {$rail_x - 0.13}] [expr {$y - 0.24}] $right [expr {$y + 0.24}]]
}

# label the ports in the schematic's order
set index 1
foreach net $ports {
    lassign $pin($net) layer x1 y1 x2 y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $net c $layer
    port make $index
    incr index
}

write_cell retimer
quit -noprompt
