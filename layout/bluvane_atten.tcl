file delete -force build/layout
file mkdir build/layout
cd build/layout

# DRAWING HELPERS
proc area {x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values ${x1}um ${y1}um ${x2}um ${y2}um
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    rect $layer [expr {$x1 - $h}] [expr {$y - $h}] [expr {$x2 + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect $layer [expr {$x - $h}] [expr {$y1 - $h}] [expr {$x + $h}] [expr {$y2 + $h}]
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Metal pads are painted before the cut, so the cut keeps both layers.
proc via {level x y} {
    switch $level {
        0 {square m1 $x $y 0.175; square mcon $x $y 0.085}
        1 {square m1 $x $y 0.19; square m2 $x $y 0.19; square via1 $x $y 0.13}
        2 {square m2 $x $y 0.25; rect m3 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]; square via2 $x $y 0.14}
        3 {square m3 $x $y 0.3; square m4 $x $y 0.3; square via3 $x $y 0.16}
        4 {square m4 $x $y 0.75; square m5 $x $y 0.85; square via4 $x $y 0.6}
    }
}

proc device {cell generator overrides} {
    load $cell -silent
    box values 0 0 0 0
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $overrides]
    save $cell
}

proc place {cell x y {orientation 0}} {
    if {$orientation == 0} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orientation child 0 0 parent ${x}um ${y}um
    }
}

proc pin {name index layer x y} {
    square $layer $x $y 0.3
    area [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make $index
}

# DEVICES FROM THE KIT GENERATORS
device unit_mim sky130_fd_pr__cap_mim_m3_1 {w 12 l 12}
device shunt_mim sky130_fd_pr__cap_mim_m3_1 {w 11 l 11}
device last_shunt_mim sky130_fd_pr__cap_mim_m3_1 {w 11.25 l 11.25}
device term_mim sky130_fd_pr__cap_mim_m3_1 {w 12.9 l 12.9}
device decap_mim sky130_fd_pr__cap_mim_m3_1 {w 30 l 30}
# The tap switch has metal on the lower part of one diffusion strip and the upper part of the
# other, which keeps the off-state coupling from each ladder node to the output bus down.
device tap_switch sky130_fd_pr__nfet_01v8 {w 4 l 0.15 viasrc -25 viadrn +25}
device bias_res sky130_fd_pr__res_high_po_0p35 {l 100}
device boot_res sky130_fd_pr__res_high_po_0p35 {l 49 nx 2 snake 1}
device input_res sky130_fd_pr__res_high_po_0p35 {l 88}
device divider_r1 sky130_fd_pr__res_high_po_0p35 {l 40}
device divider_r2 sky130_fd_pr__res_high_po_0p35 {l 76}
device ls_n042 sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 viagb 100}
device ls_n060 sky130_fd_pr__nfet_01v8 {w 0.6 l 0.15 viagb 100}
device ls_n1 sky130_fd_pr__nfet_01v8 {w 1 l 0.15 viagb 100}
device ls_n2 sky130_fd_pr__nfet_01v8 {w 2 l 0.15 viagb 100}
device ls_n3 sky130_fd_pr__nfet_01v8 {w 3 l 0.15 viagb 100}
device ls_nlk sky130_fd_pr__nfet_01v8 {w 0.42 l 0.5 viagb 100}
device ls_p084 sky130_fd_pr__pfet_01v8 {w 0.84 l 0.15 viagb 100}
device ls_p2 sky130_fd_pr__pfet_01v8 {w 2 l 0.15 viagb 100}
device ls_plvt6 sky130_fd_pr__pfet_01v8_lvt {w 6 l 0.35 viagb 100}
device ls_plvt042 sky130_fd_pr__pfet_01v8_lvt {w 0.42 l 0.35 viagb 100}
device ls_mim sky130_fd_pr__cap_mim_m3_1 {w 2 l 2}

# LEVEL SHIFTER
# One row of NMOS, one row of PMOS turned over, and a channel of M3 tracks between them.
load lvlshift_tree -silent
# FOOT and FOOTB are held only weakly while their legs are off (by their leakers, and by nothing
# while VDDD is down), so each lies between a quiet track and its own leg's input. Beside INB,
# FOOT followed the VDDD ramp to 1.95 V at fast_hot.
set tracks {VSS FOOT INF INB FOOTB CASC VMID VQ1 LATCH LATCHB CASCB OUT OUTB VDDD VQ3}
set track_left -2.0
set track_right 70.0
foreach net $tracks {
    set track_y($net) [expr {5.0 + [lsearch $tracks $net]}]
    hwire m3 $track_y($net) $track_left $track_right 0.4
}

proc to_track {x y net} {
    global track_y
    via 1 $x $y
    vwire m2 $x $y $track_y($net) 0.4
    via 2 $x $track_y($net)
}

# name cell w l left right gate
set nmos_row {
    MI2 ls_n042 0.42 0.15 VSS INB INF
    MN1 ls_n2 2 0.15 VSS FOOT INF
    MN2 ls_n3 3 0.15 FOOT CASC VMID
    MN5 ls_n042 0.42 0.15 VQ1 LATCH LATCHB
    MN6 ls_n1 1 0.15 VQ1 OUT LATCH
    MN1B ls_n2 2 0.15 VSS FOOTB INB
    MN2B ls_n3 3 0.15 FOOTB CASCB VMID
    MN5B ls_n060 0.6 0.15 VQ1 LATCHB LATCH
    MN6B ls_n1 1 0.15 VQ1 OUTB LATCHB
    MLK ls_nlk 0.42 0.5 VMID FOOT INB
    MLKB ls_nlk 0.42 0.5 VMID FOOTB INF
}
set rail_y -3.1
set index 0
foreach {name cell w l left right gate} $nmos_row {
    set x [expr {4.0 + 4.5 * $index}]
    place $cell $x 0
    set strip [expr {$l / 2.0 + 0.145}]
    hwire m1 0 [expr {$x - $strip}] [expr {$x - 1.6}] 0.3
    hwire m1 0 [expr {$x + $strip}] [expr {$x + 1.6}] 0.3
    to_track [expr {$x - 1.6}] 0 $left
    to_track [expr {$x + 1.6}] 0 $right
    set gate_y [expr {$w / 2.0 + 1.3}]
    vwire m1 $x [expr {$w / 2.0 + 0.4}] $gate_y 0.24
    to_track $x $gate_y $gate
    # the unused gate pad alone is under the M1 minimum area
    rect m1 [expr {$x - 0.145}] [expr {-($w / 2.0 + 0.5)}] [expr {$x + 0.145}] [expr {-($w / 2.0 + 0.2)}]
    vwire m1 [expr {$x + 0.7}] [expr {-($w / 2.0 + 0.8)}] $rail_y 0.3
    incr index
}
set nmos_right [expr {4.0 + 4.5 * ($index - 1) + 2.0}]
hwire m1 $rail_y 0.5 $nmos_right 0.4
to_track 1.0 $rail_y VSS

# name cell w l left right gate body
set pmos_row {
    MI1 ls_p084 0.84 0.15 VDDD INB INF VDDD
    MP3 ls_plvt6 6 0.35 LATCH CASC VQ1 LATCH
    MP4 ls_plvt042 0.42 0.35 VQ3 LATCH LATCHB VQ3
    MP6 ls_p2 2 0.15 VQ3 OUT LATCH VQ3
    MP3B ls_plvt6 6 0.35 LATCHB CASCB VQ1 LATCHB
    MP4B ls_plvt042 0.42 0.35 VQ3 LATCHB LATCH VQ3
    MP6B ls_p2 2 0.15 VQ3 OUTB LATCHB VQ3
}
set row_y 26.0
set index 0
foreach {name cell w l left right gate body} $pmos_row {
    set x [expr {6.25 + 4.5 * $index}]
    place $cell $x $row_y 180
    set strip [expr {$l / 2.0 + 0.145}]
    hwire m1 $row_y [expr {$x - $strip}] [expr {$x - 1.6}] 0.3
    hwire m1 $row_y [expr {$x + $strip}] [expr {$x + 1.6}] 0.3
    to_track [expr {$x - 1.6}] $row_y $left
    to_track [expr {$x + 1.6}] $row_y $right
    set gate_y [expr {$row_y - $w / 2.0 - 1.3}]
    vwire m1 $x [expr {$row_y - $w / 2.0 - 0.4}] $gate_y 0.24
    to_track $x $gate_y $gate
    rect m1 [expr {$x - 0.155}] [expr {$row_y + $w / 2.0 + 0.25}] [expr {$x + 0.155}] [expr {$row_y + $w / 2.0 + 0.55}]
    set body_y [expr {$row_y + $w / 2.0 + 1.3}]
    vwire m1 [expr {$x + 0.7}] [expr {$row_y + $w / 2.0 + 0.8}] $body_y 0.3
    to_track [expr {$x + 0.7}] $body_y $body
    incr index
}

# input filter resistor, lying along the cell below the NMOS rail
set input_y -7.5
place input_res 20 $input_y 90
via 1 -25.0 $input_y
via 1 65.0 $input_y
to_track 65.0 $input_y INF
set ls_in_x -25.0
set ls_in_y $input_y

area -25.1 [expr {$input_y - 0.1}] -24.9 [expr {$input_y + 0.1}]
label IN c m2
port make 1
set index 2
foreach net {OUT OUTB VDDD VQ1 VMID VQ3 VSS} {
    area 69.6 [expr {$track_y($net) - 0.1}] 69.8 [expr {$track_y($net) + 0.1}]
    label $net c m3
    port make $index
    incr index
}
# power-up MIMs beyond the PMOS row, top plates on the latch nodes
# top bottom x
foreach {top bottom x} {LATCH VQ3 46.0 LATCHB VSS 55.0} {
    place ls_mim $x $row_y
    set riser_x [expr {$x - 0.73}]
    vwire m4 $riser_x 23.0 $row_y 0.4
    via 3 $riser_x 23.0
    via 2 $riser_x 23.0
    vwire m2 $riser_x 23.0 $track_y($top) 0.4
    via 2 $riser_x $track_y($top)
    set plate_x [expr {$x + 3.0}]
    hwire m3 $row_y [expr {$x + 1.8}] $plate_x 0.4
    via 2 $plate_x $row_y
    vwire m2 $plate_x $row_y $track_y($bottom) 0.4
    via 2 $plate_x $track_y($bottom)
}
save lvlshift_tree

# LADDER HALF
# The N half is this cell turned through 180 degrees about the array centre, so each group of
# units of the two sides together has its centroid there.
load bluvane_atten_half -silent
set row_y 9.0
set dummy_y 24.0
proc column_x {c} {expr {16.0 * ($c - 8.5)}}

# MIM geometry about its origin, for a unit of side w
proc m3_half_x {w} {expr {$w / 2.0 + 0.93}}
proc m3_half_y {w} {expr {$w / 2.0 + 0.2}}
proc top_left {w} {expr {-($w / 2.0 + 0.535)}}
proc top_right {w} {expr {$w / 2.0 - 0.925}}
proc strip_left {w} {expr {$w / 2.0 + 0.43}}
set top_centre -0.73
set m3_half_x [m3_half_x 12]
set m3_half_y [m3_half_y 12]

# column top bottom
set units {
    0 INU N0   1 INL N0
    2 N0 N1    3 N0 N1    4 N1 VSS
    5 N1 N2    6 N1 N2    7 N2 VSS
    8 N2 N3    9 N2 N3    10 N3 VSS
    11 N3 N4   12 N3 N4   13 N4 VSS
    14 N4 N5   15 N4 N5   16 N5 VSS
    17 N5 VSS
}
foreach {c top bottom} $units {
    set top_net($c) $top
    set bottom_net($c) $bottom
    set side($c) 12.0
    set unit_cell($c) unit_mim
}
# Shunt and termination units are sized against the extracted array (see the schematic).
foreach c {4 7 10 13} {
    set side($c) 11.0
    set unit_cell($c) shunt_mim
}
set side(16) 11.25
set unit_cell(16) last_shunt_mim
set side(17) 12.9
set unit_cell(17) term_mim
foreach c {-1 18} {
    set side($c) 12.0
}

# active row with a dummy at each end, and the dummy row above it
for {set c -1} {$c <= 18} {incr c} {
    if {$c >= 0 && $c <= 17} {
        place $unit_cell($c) [column_x $c] $row_y
    } else {
        place unit_mim [column_x $c] $row_y
    }
    place unit_mim [column_x $c] $dummy_y
}

# bottom plates shared by neighbours
for {set c 0} {$c < 17} {incr c} {
    if {$bottom_net($c) eq $bottom_net([expr {$c + 1}])} {
        set next [expr {$c + 1}]
        set half_y [expr {min([m3_half_y $side($c)], [m3_half_y $side($next)])}]
        rect m3 [expr {[column_x $c] + [m3_half_x $side($c)] - 0.1}] [expr {$row_y - $half_y}] \
            [expr {[column_x $next] - [m3_half_x $side($next)] + 0.1}] [expr {$row_y + $half_y}]
    }
}

# bottom plate of one unit to the top plate of the next
for {set c 0} {$c < 17} {incr c} {
    if {$bottom_net($c) eq $top_net([expr {$c + 1}])} {
        set next [expr {$c + 1}]
        rect m4 [expr {[column_x $c] + [strip_left $side($c)]}] [expr {$row_y - 2.0}] \
            [expr {[column_x $next] + [top_left $side($next)] + 0.2}] [expr {$row_y + 2.0}]
    }
}

# dummies with both plates on VSS
for {set c -1} {$c <= 18} {incr c} {
    foreach y [list $row_y $dummy_y] {
        if {$y == $row_y && $c >= 0 && $c <= 17} continue
        rect m4 [expr {[column_x $c] + [top_right 12] - 0.2}] [expr {$y - 2.0}] \
            [expr {[column_x $c] + [strip_left 12] + 0.2}] [expr {$y + 2.0}]
    }
}
for {set c -1} {$c < 18} {incr c} {
    rect m3 [expr {[column_x $c] + $m3_half_x - 0.1}] [expr {$dummy_y - $m3_half_y}] \
        [expr {[column_x [expr {$c + 1}]] - $m3_half_x + 0.1}] [expr {$dummy_y + $m3_half_y}]
}
foreach c {-1 18} {
    rect m3 [expr {[column_x $c] - 3.0}] [expr {$row_y + $m3_half_y - 0.1}] \
        [expr {[column_x $c] + 3.0}] [expr {$dummy_y - $m3_half_y + 0.1}]
}

# VSS rail along the array centre, shared with the N half
set edge 162.6
rect m3 -$edge -0.5 $edge 1.5
foreach c {-1 4 7 10 13 16 17 18} {
    rect m3 [expr {[column_x $c] - 2.0}] 1.0 [expr {[column_x $c] + 2.0}] [expr {$row_y - [m3_half_y $side($c)] + 0.1}]
}

# top plates of each node joined on M5, through tabs clear of the MIM contacts
set via_y 16.2
proc top_tab {x} {
    global row_y via_y
    rect m4 [expr {$x - 0.75}] [expr {$row_y + 4.8}] [expr {$x + 0.75}] [expr {$via_y + 0.75}]
    via 4 $x $via_y
}
set groups {N0 {2 3} N1 {4 5 6} N2 {7 8 9} N3 {10 11 12} N4 {13 14 15} N5 {16 17}}
foreach {node columns} $groups {
    foreach c $columns {
        top_tab [expr {[column_x $c] + $top_centre}]
    }
    set first [expr {[column_x [lindex $columns 0]] + $top_centre}]
    set last [expr {[column_x [lindex $columns end]] + $top_centre}]
    rect m5 [expr {$first - 1.0}] [expr {$via_y - 1.0}] [expr {$last + 1.0}] [expr {$via_y + 1.0}]
}

# TAP SLICES
set switch_y 154.0
set top_y [expr {$switch_y + 12.0}]
set riser_columns {2 5 8 11 14 17}
set g_line_end 179.2
set vq1_line_end 188.0
set vq3_line_end 185.0
for {set k 0} {$k < 6} {incr k} {
    set g_y($k) [expr {53.5 + 1.2 * $k}]
    hwire m3 $g_y($k) -$g_line_end $g_line_end 0.5
}

for {set k 0} {$k < 6} {incr k} {
    set xr [expr {[column_x [lindex $riser_columns $k]] + $top_centre}]
    set riser($k) $xr

    # node riser from the array, landing beside the bootstrap MIM
    rect m5 [expr {$xr - 1.0}] $via_y [expr {$xr + 1.0}] 35.45
    set boot_x [expr {$xr - 7.4}]
    place unit_mim $boot_x 42.0
    rect m4 [expr {$xr - 0.97}] 33.6 [expr {$xr + 1.0}] 48.14
    via 4 $xr 34.6

    # node on M3 and M2 to the bias resistor and the switch source
    rect m3 [expr {$xr - 0.6}] 36.5 [expr {$xr + 3.5}] 37.5
    via 2 [expr {$xr + 3.2}] 37.0
    set source_y [expr {$switch_y + 1.37}]
    set drain_y [expr {$switch_y - 1.37}]
    vwire m2 [expr {$xr + 3.2}] 36.2 $source_y 0.4
    hwire m2 36.2 [expr {$xr + 3.2}] [expr {$xr + 6.0}] 0.4
    place bias_res [expr {$xr + 6.0}] 87.0
    via 1 [expr {$xr + 6.0}] 36.2
    via 1 [expr {$xr + 6.0}] 138.0
    vwire m2 [expr {$xr + 6.0}] 138.0 [expr {$switch_y + 4.6}] 0.4
    via 2 [expr {$xr + 6.0}] [expr {$switch_y + 4.6}]

    # switch gate from the MIM top plate, through the bootstrap resistor to G
    rect m4 [expr {$xr - 8.3}] 47.5 [expr {$xr - 7.7}] 50.45
    via 3 [expr {$xr - 8.0}] 50.0
    rect m3 [expr {$xr - 8.3}] 49.7 [expr {$xr - 7.7}] 51.3
    via 2 [expr {$xr - 8.0}] 51.0
    set xs [expr {$xr + 1.6}]
    vwire m2 [expr {$xr - 8.0}] 51.0 [expr {$switch_y - 3.3}] 0.4
    hwire m2 [expr {$switch_y - 3.3}] [expr {$xr - 8.0}] $xs 0.4
    place boot_res [expr {$xr - 8.415}] 88.3
    set terminal_y [expr {88.3 - 23.42}]
    foreach x [list [expr {$xr - 8.0}] [expr {$xr - 8.83}]] {
        square mcon $x $terminal_y 0.085
        rect m1 [expr {$x - 0.2}] [expr {$terminal_y - 0.5}] [expr {$x + 0.2}] [expr {$terminal_y + 0.5}]
        via 1 $x $terminal_y
    }
    vwire m2 [expr {$xr - 8.83}] $terminal_y $g_y($k) 0.4
    via 2 [expr {$xr - 8.83}] $g_y($k)

    # tap switch: drain to the bus, source to the node, body to VQ1
    place tap_switch $xs $switch_y
    hwire m1 $source_y [expr {$xs + 0.22}] [expr {$xs + 1.6}] 0.3
    via 1 [expr {$xs + 1.6}] $source_y
    hwire m1 $drain_y [expr {$xs - 0.22}] [expr {$xs - 1.6}] 0.3
    via 1 [expr {$xs - 1.6}] $drain_y
    vwire m2 [expr {$xs - 1.6}] $drain_y [expr {$switch_y + 7.1}] 0.4
    via 2 [expr {$xs - 1.6}] [expr {$switch_y + 7.1}]
    vwire m1 $xs [expr {$switch_y - 2.4}] [expr {$switch_y - 3.3}] 0.24
    rect m1 [expr {$xs - 0.145}] [expr {$switch_y + 2.2}] [expr {$xs + 0.145}] [expr {$switch_y + 2.5}]
    via 1 $xs [expr {$switch_y - 3.3}]
    square mcon [expr {$xs + 0.55}] [expr {$switch_y + 2.785}] 0.085
    rect m1 [expr {$xs + 0.3}] [expr {$switch_y + 2.64}] [expr {$xs + 0.8}] [expr {$switch_y + 2.93}]
    vwire m1 [expr {$xs + 0.55}] [expr {$switch_y + 2.785}] [expr {$switch_y + 3.6}] 0.3
    via 1 [expr {$xs + 0.55}] [expr {$switch_y + 3.6}]
    vwire m2 [expr {$xs + 0.55}] [expr {$switch_y + 3.6}] [expr {$switch_y + 4.6}] 0.4
    via 2 [expr {$xs + 0.55}] [expr {$switch_y + 4.6}]
}

# isolated p-well of the switches on VQ1, deep n-well and its ring on VQ3
area [expr {$riser(0) - 3.0}] [expr {$switch_y - 6.0}] [expr {$riser(5) + 6.0}] [expr {$switch_y + 6.0}]
sky130::deep_nwell_draw
set ring_x [expr {$riser(5) + 4.0}]
set ring_y [expr {$switch_y + 6.03}]
square mcon $ring_x $ring_y 0.085
rect m1 [expr {$ring_x - 0.5}] [expr {$ring_y - 0.145}] [expr {$ring_x + 0.5}] [expr {$ring_y + 0.145}]
vwire m1 $ring_x $ring_y [expr {$switch_y + 6.9}] 0.4
via 1 $ring_x [expr {$switch_y + 6.9}]
vwire m2 $ring_x [expr {$switch_y + 6.9}] [expr {$switch_y + 9.9}] 0.4
via 2 $ring_x [expr {$switch_y + 9.9}]

# supply lines, output bus and its VSS shield
hwire m3 [expr {$switch_y + 4.6}] -$vq1_line_end $vq1_line_end 0.6
hwire m3 [expr {$switch_y + 9.9}] -$vq3_line_end $vq3_line_end 0.6
# The bus is narrow, its VSS lines keep 1.15 um from it and no metal runs over it, because
# its capacitance to VSS divides the code-0 output.
set shield_low [expr {$switch_y + 5.5}]
set shield_high [expr {$switch_y + 8.7}]
hwire m3 $shield_low -$edge $edge 0.4
hwire m3 $shield_high -$edge $edge 0.4
set bus_left $riser(0)
set bus_right [expr {$riser(5) + 1.0}]
hwire m3 [expr {$switch_y + 7.1}] $bus_left $bus_right 0.5
rect m4 161.0 -0.5 163.0 [expr {$shield_high + 0.3}]
via 3 162.0 0.5
via 3 162.0 $shield_low
via 3 162.0 $shield_high

# inputs leave on M5 over the dummy row
set inu_x [expr {[column_x 0] + $top_centre}]
set inl_x [expr {[column_x 1] - 4.0}]
foreach x [list $inu_x $inl_x] {
    top_tab $x
    rect m5 [expr {$x - 1.0}] $via_y [expr {$x + 1.0}] $top_y
}
save bluvane_atten_half

# TOP CELL
load bluvane_atten_tree -silent
place bluvane_atten_half 0 0
place bluvane_atten_half 0 0 180

# G lines to the level shifters, supplies down the left side
set ls_y {105 62 20 -30 -82 -128}
set ls_x -262.0
set ls_right [expr {$ls_x + $track_right}]
set supply_x {VQ1 -182.0 VQ3 -184.0 VMID -186.0 VDDD -188.0 VSS -190.0}
set divider_tap_y 155.0
for {set k 0} {$k < 6} {incr k} {
    set xg [expr {-172.0 - 1.2 * $k}]
    set y [lindex $ls_y $k]
    set out_y [expr {$y + $track_y(OUT)}]
    via 2 $xg $g_y($k)
    via 2 $xg -$g_y($k)
    place lvlshift_tree $ls_x $y
    if {$k == 0} {
        vwire m2 $xg -$g_y($k) $divider_tap_y 0.4
        via 2 $xg $divider_tap_y
        hwire m3 $out_y $ls_right -180.0 0.4
    } else {
        vwire m2 $xg [expr {min(-$g_y($k), $out_y)}] [expr {max($g_y($k), $out_y)}] 0.4
        hwire m3 $out_y $ls_right $xg 0.4
        via 2 $xg $out_y
    }
    foreach {net x} $supply_x {
        hwire m3 [expr {$y + $track_y($net)}] $ls_right $x 0.4
        via 2 $x [expr {$y + $track_y($net)}]
    }
}

# G0 DIVIDER
# R1 (one 40 um finger) from shifter 0 and R2 (four 76 um fingers) to VQ1 hold the on level
# of G0 about 0.2 V below VQ3, which keeps tap 0 under 1.89 V when node 0 clips.
set r1_y 159.5
place divider_r1 -236.0 $r1_y 90
set r2_y {141.0 145.0 149.0 153.0}
foreach y $r2_y {
    place divider_r2 -237.0 $y 90
    via 1 -276.0 $y
    via 1 -198.0 $y
}
via 1 -257.0 $r1_y
via 1 -215.0 $r1_y

# shifter 0 output up the left side to R1
via 2 -180.0 [expr {[lindex $ls_y 0] + $track_y(OUT)}]
vwire m2 -180.0 [expr {[lindex $ls_y 0] + $track_y(OUT)}] 162.5 0.4
via 2 -180.0 162.5
hwire m3 162.5 -180.0 -257.0 0.4
via 2 -257.0 162.5
vwire m2 -257.0 $r1_y 162.5 0.4

# G0 tap to R1 and the top of R2
hwire m3 $divider_tap_y -172.0 -215.0 0.4
via 2 -215.0 $divider_tap_y
vwire m2 -215.0 $divider_tap_y $r1_y 0.4
via 2 -198.0 $divider_tap_y
vwire m2 -198.0 [lindex $r2_y 3] $divider_tap_y 0.4

# R2 fingers in series, the last one to VQ1
vwire m2 -276.0 [lindex $r2_y 2] [lindex $r2_y 3] 0.4
vwire m2 -198.0 [lindex $r2_y 1] [lindex $r2_y 2] 0.4
vwire m2 -276.0 [lindex $r2_y 0] [lindex $r2_y 1] 0.4
hwire m2 [lindex $r2_y 0] -198.0 -195.0 0.4
via 2 -195.0 [lindex $r2_y 0]
hwire m3 [lindex $r2_y 0] -195.0 -182.0 0.4
via 2 -182.0 [lindex $r2_y 0]

set ls_low [expr {[lindex $ls_y end] + 4.0}]
set ls_high [expr {[lindex $ls_y 0] + 20.0}]
vwire m2 -182.0 [expr {-($switch_y + 4.6)}] [expr {$switch_y + 4.6}] 0.4
via 2 -182.0 [expr {$switch_y + 4.6}]
via 2 -182.0 [expr {-($switch_y + 4.6)}]
vwire m2 -184.0 [expr {-($switch_y + 9.9)}] [expr {$switch_y + 9.9}] 0.4
via 2 -184.0 [expr {$switch_y + 9.9}]
via 2 -184.0 [expr {-($switch_y + 9.9)}]
foreach x {-186.0 -188.0 -190.0} {
    vwire m2 $x $ls_low $ls_high 0.4
}
hwire m3 0 -190.0 -162.0 1.0
via 2 -190.0 0

# VQ1 decoupling on the right
place decap_mim 215.0 18.0
place decap_mim 215.0 -18.0
rect m3 162.0 -3.0 215.0 3.0
rect m4 186.0 [expr {-($switch_y + 4.6) - 0.3}] 188.0 [expr {$switch_y + 4.6 + 0.3}]
via 3 187.0 [expr {$switch_y + 4.6}]
via 3 187.0 [expr {-($switch_y + 4.6)}]
hwire m4 18.0 187.0 205.0 2.0
hwire m4 -18.0 187.0 205.0 2.0

# PORTS, IN THE SCHEMATIC'S ORDER
pin INUP 1 m5 $inu_x [expr {$top_y - 1.0}]
pin INUN 2 m5 [expr {-$inu_x}] [expr {1.0 - $top_y}]
pin INLP 3 m5 $inl_x [expr {$top_y - 1.0}]
pin INLN 4 m5 [expr {-$inl_x}] [expr {1.0 - $top_y}]
pin OUTP 5 m3 $riser(2) [expr {$switch_y + 7.1}]
pin OUTN 6 m3 [expr {-$riser(2)}] [expr {-($switch_y + 7.1)}]
for {set k 0} {$k < 6} {incr k} {
    pin ATT$k [expr {7 + $k}] m2 [expr {$ls_x + $ls_in_x}] [expr {[lindex $ls_y $k] + $ls_in_y}]
}
pin VQ1 13 m2 -182.0 100.0
pin VMID 14 m2 -186.0 [expr {$ls_low + 1.0}]
pin VQ3 15 m2 -184.0 100.0
pin VDDD 16 m2 -188.0 [expr {$ls_low + 1.0}]
pin VSS 17 m2 -190.0 [expr {$ls_low + 1.0}]
save bluvane_atten_tree

# The GDS is written from a flattened copy, because Magic leaves the high-resistance poly
# marker (86/20) out of resistors that it writes as subcells.
load lvlshift_tree
flatten bluvane_lvlshift
load bluvane_lvlshift
save bluvane_lvlshift
load bluvane_atten_tree
flatten bluvane_atten
load bluvane_atten
save bluvane_atten

# GDS
load bluvane_lvlshift
gds write bluvane_lvlshift.gds
load bluvane_atten
gds write bluvane_atten.gds
quit -noprompt
