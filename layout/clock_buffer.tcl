# SIZES
# Named after the schematic instances, in um as in cells/clock_buffer.spice: MOS {w l nf},
# resistors {w l}, MIM capacitors by side.

# bias and input pair
set xrbias {1.41 36}              ;# xrbias_a and xrbias_b
set xrbias_segments 2
set xmbias {4 0.5 1}
set xmtail {16 0.5 4}            ;# xmtail0 to xmtail3
set xmtail_units 2              ;# either side of xmbias
set xmpair {8 0.15 4}
set xmpair_units 2              ;# a side, placed a b b a
set xrload {0.69 4.5}

# coupling and trip point
set xcouple 10
set xrtrip {0.35 100}
set xrtrip_segments 8

# inverter paths
set inverter_n {2 0.15 1}        ;# the unit: xmtrip, xminv2
set inverter_p {5 0.15 1}
set inverter1_n {6 0.15 3}       ;# xminv1, three units
set inverter1_p {15 0.15 3}
set output_n {2 0.15 1}
set output_p {6 0.15 1}

# core-off detector
set xrsense {0.35 100}
set xrsense_b {0.35 75}
set xrreference_t {0.35 76}
set xrreference_b {0.35 100}
set divider_segments 4
set xmdetect {2 0.5 1}
set xmdetect_t {0.42 0.5 1}
set xmdetect_m {1 0.5 1}
set xmidle_n {0.42 0.15 1}
set xmidle_p {1 0.15 1}
set xmforce {0.42 0.15 1}

source layout/draw.tcl

# port label in the schematic's pin order
set ports {vdd vss inp inn clk}

# SETUP
set topcell clock_buffer
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set gap 0.8
set track_space 0.45
set mim_cover 15
set half_metal {xminv* xmout* xmtrip*}
set space 1.5
dict set track_width vss 0.8
dict set track_width vdd 0.8

file delete -force build/layout/clock_buffer.gds
cellname create $topcell
load $topcell
snap internal

# Every vertical run is a met4 column and is booked here with its span, so that columns of
# different nets keep apart and none crosses a MIM.
set booked {}
proc book {x0 y0 x1 y1} {
    global booked
    lappend booked [list $x0 $y0 $x1 $y1]
}
proc free_x {x width low high} {
    global booked
    for {set k 0} {$k < 200} {incr k} {
        set candidate [expr {$x + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * 0.25}]
        set clear 1
        foreach b $booked {
            lassign $b bx0 by0 bx1 by1
            if {$candidate + $width / 2.0 + 0.6 > $bx0 && $candidate - $width / 2.0 - 0.6 < $bx1 && $high + 0.6 > $by0 && $low - 0.6 < $by1} {
                set clear 0
                break
            }
        }
        if {$clear} { return $candidate }
    }
    error "no room for a column near $x"
}
# met4 column of one net near x, joining tracks and pads
proc column {x width tracks {extra {}} {fixed 0}} {
    set low 1e9
    set high -1e9
    foreach t $tracks {
        set low [expr {min($low, [lindex $t 1])}]
        set high [expr {max($high, [lindex $t 3])}]
    }
    foreach y $extra {
        set low [expr {min($low, $y)}]
        set high [expr {max($high, $y)}]
    }
    if {!$fixed} { set x [free_x $x $width $low $high] }
    join_tracks $x $width $tracks $extra
    book [expr {$x - $width / 2.0}] $low [expr {$x + $width / 2.0}] $high
    return $x
}

# DIVIDER AND BIAS RESISTORS
# The detector's two dividers side by side, the sense divider between its taps, then the bias
# resistor. Every end sits at the bottom, on a met3 pad.
set resistor_floor 4.0
proc divider_resistor {name spec segments x0} {
    global resistor_floor
    lassign $spec w l
    return [series_resistor $name $w $l $segments $x0 [expr {$resistor_floor + ($l / $segments + 4) / 2.0}]]
}
set x -20
foreach name {xrsense_p xrsense_b xrsense_n xrreference_b xrreference_t} spec [list $xrsense $xrsense_b $xrsense $xrreference_b $xrreference_t] {
    set divider($name) [divider_resistor $name $spec $divider_segments $x]
    set x [expr {[dict get $divider($name) x1] + 1.5}]
}
set rbias [series_resistor xrbias {*}$xrbias $xrbias_segments [expr {$x + 0.5}] [expr {$resistor_floor + ([lindex $xrbias 1] / $xrbias_segments + 4) / 2.0}]]
set resistor_top [dict get $rbias y1]
foreach name [array names divider] { set resistor_top [expr {max($resistor_top, [dict get $divider($name) y1])}] }

# DETECTOR MIRROR
set units {}
lappend units [unit xmdetect_md $pfet $xmdetect_m detect_mirror vdd detect_mirror]
lappend units [unit xmdetect_mo $pfet $xmdetect_m run vdd detect_mirror]
lappend units [unit xmidle_p $pfet $xmidle_p idle vdd run]
set row_detect_p [stack_row $units 0 [expr {$resistor_top + $space}]]

# BIAS AND DETECTOR
# xmbias between the halves of xmtail, dummies of the same finger at both ends
set units [list [dummy bdl $nfet $xmtail]]
set tail_fingers [share [lindex $xmtail 2] $xmtail_units]
set tail_finger [expr {[lindex $xmtail 0] / double([lindex $xmtail 2])}]
for {set k 0} {$k < $xmtail_units} {incr k} {
    if {$k == $xmtail_units / 2} { lappend units [unit xmbias $nfet $xmbias nbias vss nbias] }
    lappend units [list xmtail$k $nfet $tail_finger [lindex $xmtail 1] [lindex $tail_fingers $k] tail vss nbias]
}
lappend units [dummy bdr $nfet $xmtail]
lappend units [unit xmdetect_t $nfet $xmdetect_t detect_tail vss nbias]
lappend units [unit xmdetect_s $nfet $xmdetect run detect_tail sense]
lappend units [unit xmdetect_r $nfet $xmdetect detect_mirror detect_tail reference]
lappend units [unit xmidle_n $nfet $xmidle_n idle vss run]
set row_bias [stack_row $units 0 [expr {[row_top $row_detect_p] + $space}]]

# INPUT PAIR
# Units of xmpair_p (a) and xmpair_n (b) as a b b a, with dummies at both ends. The gates take
# the lower tracks, which run out to the west edge as the input pins.
set units [concat [list [dummy pdl $nfet $xmpair]] [interleaved $nfet $xmpair $xmpair_units {xmpair_p limit_n tail inp} {xmpair_n limit_p tail inn}] [list [dummy pdr $nfet $xmpair]]]
set row_pair [stack_row $units 0 [expr {[row_top $row_bias] + $space}] bottom]

# LOAD RESISTORS
# Two strips of one device, xrload_p on the left; each head is lifted to its own met3 pad.
set load_floor [expr {[row_top $row_pair] + $space}]
set load [resistor xrload {*}$xrload 2 0 [expr {$load_floor + ([lindex $xrload 1] + 4) / 2.0}]]
set shift [expr {-([dict get $load x0] + [dict get $load x1]) / 2.0}]
select clear
select cell xrload
lassign [select bbox] bx0 by0 bx1 by1
move to [um [expr {[real $bx0] + $shift}]] [um [real $by0]]
select clear
foreach key {x0 x1} { dict set load $key [expr {[dict get $load $key] + $shift}] }
dict set load centres [lmap c [dict get $load centres] {expr {$c + $shift}}]
foreach side {p n} centre [dict get $load centres] {
    foreach which {top bottom} {
        lassign [dict get $load $which] y0 y1
        terminal $centre $y0 $y1
        set load_pad($side,$which) [list [expr {$centre - 0.3}] $y0 [expr {$centre + 0.3}] $y1]
    }
}

# COUPLING AND TRIP RESISTORS
# Mirrored about the axis: trip resistors either side of it with their trip ends inward, and
# the coupling MIMs outside, each with its top plate on the gate end of its resistor.
set trip_floor [expr {[dict get $load y1] + $space}]
set trip_height [expr {[lindex $xrtrip 1] / $xrtrip_segments + 4}]
set trip(n) [series_resistor xrtrip_n {*}$xrtrip $xrtrip_segments 1.5 [expr {$trip_floor + $trip_height / 2.0}]]
set trip_width [expr {[dict get $trip(n) x1] - [dict get $trip(n) x0]}]
set trip(p) [series_resistor xrtrip_p {*}$xrtrip $xrtrip_segments [expr {-1.5 - $trip_width}] [expr {$trip_floor + $trip_height / 2.0}]]
set mim_yc [expr {[lindex [dict get $trip(p) first] 3] + 2.0 + ($xcouple + 2.25) / 2.0}]
set couple(p) [mim xcouple_p [expr {[dict get $trip(p) x0] - 1.5 - $xcouple - 2.25}] $mim_yc $xcouple 0]
set couple(n) [mim xcouple_n [expr {[dict get $trip(n) x1] + 1.5}] $mim_yc $xcouple 1]
foreach side {p n} {
    book [dict get $couple($side) x0] [dict get $couple($side) y0] [dict get $couple($side) x1] [dict get $couple($side) y1]
}
set trip_top [expr {max([dict get $trip(p) y1], [dict get $couple(p) y1])}]

# INVERTER PATHS
# Each path has its own short rows, the p path left of the trip replica and the n path right of
# it, so that no inverter net runs past the other path. Units mirror about the axis, inverter
# by inverter from the replica outwards: xminv3_pn and xmout_nn are the loads of inv2_p and
# inv2_n. A dummy at the row end would lengthen every track of the row.
proc path_units {type side} {
    global nfet inverter_n inverter_p inverter1_n inverter1_p output_n output_p xmforce
    set nmos [expr {$type eq $nfet}]
    set unit [expr {$nmos ? $inverter_n : $inverter_p}]
    set first [expr {$nmos ? $inverter1_n : $inverter1_p}]
    set output [expr {$nmos ? $output_n : $output_p}]
    set rail [expr {$nmos ? "vss" : "vdd"}]
    set x [expr {$nmos ? "n" : "p"}]
    set units {}
    if {$side eq "p"} {
        lappend units [unit xmout_p$x $type $output clk $rail inv3_p]
        lappend units [unit xminv3_p$x $type $output inv3_p $rail inv2_p]
        lappend units [unit xminv2_p$x $type $unit inv2_p $rail inv1_p]
        lappend units [unit xminv1_p$x $type $first inv1_p $rail gate_p]
        if {$nmos} {
            lappend units [unit xmforce_p $type $xmforce gate_p vss idle]
        }
    } else {
        if {!$nmos} {
            lappend units [unit xmforce_n $type $xmforce gate_n vdd run]
        }
        lappend units [unit xminv1_n$x $type $first inv1_n $rail gate_n]
        lappend units [unit xminv2_n$x $type $unit inv2_n $rail inv1_n]
        lappend units [unit xmout_n$x $type $output clk $rail inv2_n]
    }
    return $units
}
set order(p) {idle gate_p inv1_p inv2_p inv3_p clk}
set order(n) {run gate_n inv1_n inv2_n clk}
# Coupling from the first inverter's output back onto the high-impedance gate slows the gate's
# crossing and multiplies the effect of mismatch, so the output track keeps clear of it.
set track_gaps [dict create inv1_p 1.0 inv1_n 1.0]
set replica_gap 3.0
# The inverter nets swing rail to rail side by side, so their tracks keep a little further
# apart. Every track is cut to its own devices, which lets the rows sit closer and keeps the
# met4 columns between the n and p rows short. Each inverter node then carries 11 to 13 fF of
# wiring instead of 16 to 18 fF with tracks across the whole row.
set track_space 0.6
set short_tracks 1
foreach type [list $nfet $pfet] level {n p} {
    set floor [expr {$level eq "n" ? $trip_top + $space : max([row_top $row_path(n,p)], [row_top $row_path(n,n)]) + $space}]
    set replica [list [unit xmtrip_$level $type [expr {$level eq "n" ? $inverter_n : $inverter_p}] trip [expr {$level eq "n" ? "vss" : "vdd"}] trip]]
    set row_path($level,trip) [stack_row $replica 0 $floor]
    set half [expr {[dict get $row_path($level,trip) right] + $replica_gap}]
    foreach side {p n} sign {-1 1} {
        set units [path_units $type $side]
        set width [row_width $units $gap]
        set row_path($level,$side) [stack_row $units [expr {$sign * ($half + $width / 2.0)}] $floor top $order($side)]
    }
}
set track_space 0.45
set track_gaps {}
set short_tracks 0

# RAILS
# Both supplies run as met3 rails across the whole width, at the bottom and at the top.
select top cell
lassign [select bbox] bx0 by0 bx1 by1
select clear
set west [expr {[real $bx0] - 4}]
set east [expr {[real $bx1] + 4}]
set rail_width 1.0
set rails(vss,bottom) [list $west 0 $east $rail_width]
set rails(vdd,bottom) [list $west [expr {$rail_width + 0.6}] $east [expr {2 * $rail_width + 0.6}]]
set top [expr {[real $by1] + 1.5}]
set rails(vss,top) [list $west $top $east [expr {$top + $rail_width}]]
set rails(vdd,top) [list $west [expr {$top + $rail_width + 0.6}] $east [expr {$top + 2 * $rail_width + 0.6}]]
foreach key [array names rails] { rect m3 {*}$rails($key) }
set supply_x [list [expr {$west + 1}] [expr {$west + 2.6}] [expr {$east - 2.6}] [expr {$east - 1}]]
foreach x $supply_x { book [expr {$x - 0.5}] 0 [expr {$x + 0.5}] [expr {$top + 2 * $rail_width + 0.6}] }

# WIRING
# Horizontal runs are met3, every vertical run a met4 column.
proc pad_column {net pad tracks} {
    return [column [pad_x $pad] 0.6 [concat [list $pad] $tracks] {} 1]
}

# resistor ends
pad_column inp [dict get $divider(xrsense_p) first] [list [track $row_pair down:inp]]
pad_column sense [dict get $divider(xrsense_p) last] [list [track $row_bias up:sense]]
pad_column sense [dict get $divider(xrsense_b) first] [list [track $row_bias up:sense]]
pad_column vss [dict get $divider(xrsense_b) last] [list $rails(vss,bottom)]
pad_column sense [dict get $divider(xrsense_n) first] [list [track $row_bias up:sense]]
pad_column inn [dict get $divider(xrsense_n) last] [list [track $row_pair down:inn]]
pad_column vss [dict get $divider(xrreference_b) first] [list $rails(vss,bottom)]
pad_column reference [dict get $divider(xrreference_b) last] [list [track $row_bias up:reference]]
pad_column reference [dict get $divider(xrreference_t) first] [list [track $row_bias up:reference]]
pad_column vdd [dict get $divider(xrreference_t) last] [list $rails(vdd,bottom)]
pad_column nbias [dict get $rbias first] [list [track $row_bias up:nbias]]
pad_column vdd [dict get $rbias last] [list $rails(vdd,bottom)]

# gates: top plate, trip resistor, first inverters and the force device
# The plate's column stops just above the MIMs, and a short met3 jog takes the gate to a column
# between the inverters, so that the gate tracks stay as short as the others.
set jog_y [expr {$trip_top + 0.45}]
foreach side {p n} {
    lassign [dict get $couple($side) plate] px0 py0 px1 py1
    set plate_x [expr {($px0 + $px1) / 2.0}]
    set pad [dict get $trip($side) [expr {$side eq "p" ? "first" : "last"}]]
    set jog [list $plate_x $jog_y $plate_x [expr {$jog_y + 0.5}]]
    column $plate_x [expr {min(2.0, $px1 - $px0)}] [list $pad $jog] [list [expr {($py0 + $py1) / 2.0}]] 1
    lassign [track $row_path(n,$side) up:gate_$side] nx0 - nx1 -
    lassign [track $row_path(p,$side) up:gate_$side] gx0 - gx1 -
    set x [expr {(max($nx0, $gx0) + min($nx1, $gx1)) / 2.0}]
    column $x 0.8 [list $jog [track $row_path(n,$side) up:gate_$side] [track $row_path(p,$side) up:gate_$side]]
}

# trip replica on the axis
column 0 0.8 [list [dict get $trip(p) last] [dict get $trip(n) first] [track $row_path(n,trip) up:trip] [track $row_path(p,trip) up:trip]] {} 1

# inverter nets
# Each column stands where the net's tracks in the n and p rows overlap, or in the gap between
# them, so that neither track is stretched beyond its own devices.
proc path_column {net side} {
    global row_path
    set key [expr {$net eq "clk" ? "up:clk" : "up:${net}_$side"}]
    lassign [track $row_path(n,$side) $key] nx0 - nx1 -
    lassign [track $row_path(p,$side) $key] px0 - px1 -
    set x0 [expr {max($nx0, $px0)}]
    set x1 [expr {min($nx1, $px1)}]
    set tracks [list [track $row_path(n,$side) $key] [track $row_path(p,$side) $key]]
    return [column [expr {($x0 + $x1) / 2.0}] 0.8 $tracks]
}
foreach net {inv1 inv2 clk} {
    foreach side {p n} { path_column $net $side }
}
path_column inv3 p

# clk joins the two paths over the replica and leaves at the east edge
lassign [track $row_path(p,p) up:clk] cx0 cy0 cx1 cy1
rect m3 $cx0 $cy0 $east $cy1

# drains to loads and the bottom plates
foreach side {p n} {
    lassign [dict get $couple($side) strip] sx0 sy0 sx1 sy1
    column [expr {($sx0 + $sx1) / 2.0}] 0.5 [list [track $row_pair up:limit_$side] $load_pad($side,bottom)] [list [expr {($sy0 + $sy1) / 2.0}]] 1
}

# detector outputs up to the force devices
column -9 0.8 [list [track $row_detect_p up:idle] [track $row_bias up:idle] [track $row_path(n,p) up:idle]]
column 9 0.8 [list [track $row_detect_p up:run] [track $row_bias up:run] [track $row_path(p,n) up:run]]

# bias and detector
column 0 0.8 [list [track $row_bias up:tail] [track $row_pair down:tail]]
column 10 0.8 [list [track $row_bias up:detect_tail] [track $row_bias down:detect_tail]]
column 12 0.8 [list [track $row_detect_p up:detect_mirror] [track $row_bias up:detect_mirror]]

# SUPPLIES
# A column at each side joins every supply track and pad to the rails.
set vss_tracks [list $rails(vss,bottom) $rails(vss,top) [track $row_bias down:vss]]
set vdd_tracks [list $rails(vdd,bottom) $rails(vdd,top) [track $row_detect_p down:vdd] $load_pad(p,top) $load_pad(n,top)]
foreach side {p trip n} {
    lappend vss_tracks [track $row_path(n,$side) down:vss]
    lappend vdd_tracks [track $row_path(p,$side) down:vdd]
}
foreach x $supply_x net {vss vdd vdd vss} {
    join_tracks $x 1.0 [set ${net}_tracks]
}

# PORTS
# inp and inn leave at the west edge on met3, one above the other, and clk at the east edge.
# vdd and vss are met3 rails across the whole width at both the top and the bottom edge.
foreach net {inp inn} {
    lassign [track $row_pair down:$net] tx0 ty0 tx1 ty1
    rect m3 $west $ty0 $tx1 $ty1
    label_at $net m3 [expr {$west + 0.2}] [expr {($ty0 + $ty1) / 2.0}]
}
lassign [track $row_path(p,n) up:clk] tx0 ty0 tx1 ty1
label_at clk m3 [expr {$east - 0.2}] [expr {($ty0 + $ty1) / 2.0}]
label_at vss m3 [expr {$west + 0.2}] [expr {$rail_width / 2.0}]
label_at vdd m3 [expr {$west + 0.2}] [expr {$top + 1.5 * $rail_width + 0.6}]

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/clock_buffer.gds
quit -noprompt
