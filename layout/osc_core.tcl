# SIZES
# Named after the schematic instances, in um as in cells/*.spice: MOS {w l nf}, resistors {w l},
# MIM capacitors by side. A device drawn in parallel groups has its group count here.

# cross_pair
set xm {400 0.15 80}
set xm_model sky130_fd_pr__nfet_01v8_lvt
set xm_units 4                  ;# a side, placed a b b a
set xrl {5.73 4.95}
set xrl_count 4
set xrle {5.73 1.04}
set xrle_count 2
set xsw {600 0.15 60}
set xsw_units 2
set xinv_p {4 0.15 1}
set xinv_n {2 0.15 1}

# series_cap
set xcs 14.64
set xcs_count 4
set xrpad {0.35 210}
set xrpad_segments 6

# load_bank
set xbase 25.54
set xstep0 {1.715 0.42}         ;# capacitor side, switch width
set xstep1 {2.447 0.75}
set xstep2 {3.483 1.5}
set xfull {10.14 13}
set xswitch_l 0.15
set xkeeper {0.42 1 1}
set xinverter1_p {1 0.15 1}
set xinverter1_n {0.5 0.15 1}
set xinverter2_p {2 0.15 1}
set xinverter2_n {1 0.15 1}

# gm_bias, by instance name within xbias
array set xbias {
    xmin     {12 2 2}
    xmcopy_f {7.6 2 2}
    xmcopy_h {6.6 2 1}
    xmcopy_a {6 2 1}
    xmsw_f   {4 0.15 1}
    xmsw_h   {4 0.15 1}
    xmen     {20 0.15 2}
    xmsense_n {1 0.15 1}
    xmclamp  {1 0.15 1}
    xmsense_p {0.42 8 1}
    xmpf_d   {8 2 2}
    xmpf_o   {8 2 2}
    xmpa_d   {4 2 1}
    xmpa_o   {4 2 1}
    xma      {30 1 2}
    xmc      {480 1 32}
    xmsw_e   {10 0.15 2}
    xmpe_d   {4 2 1}
    xmpe_o   {5.6 2 1}
    xmpe_off {1 0.15 1}
    xmpr_on  {2 0.15 1}
    xmpr_en  {6 1 1}
    xmlevel_n {1 0.15 1}
    xmlevel_p {0.42 0.5 1}
    xmshut_n {0.5 0.15 1}
    xmshut_p {1 0.15 1}
    xinv_p   {1 0.15 1}
    xinv_n   {0.5 0.15 1}
    xrptat   {0.35 12}
    xrfull   {0.35 96}
}
set xrptat_segments 4
set xrfull_segments 10
set xmc_units 2                 ;# placed either side of xma

# tail_mirror
set xrbias {0.35 11}
set xrbias_segments 4
set xmref {15 0.3 3}
set xmcref {5 0.18 1}
set xmcopy {45 0.3 9}
set xmccopy {50 0.18 10}
set xmp1 {28 1 4}
set xmp2 {28 1 4}
set xmd {5 0.18 1}
set xmt {6 1 2}
set xma {1790 0.3 358}
set xmb {1455 0.3 291}
set xmca {190 0.18 38}
set xmcb {155 0.18 31}
# Output units of xma (a) and xmb (b) on the p and n sides, lower half of the array; the upper
# half is the same turned 180 degrees. Every occurrence is one parallel group, so each device
# has one group in every row.
set mirror_pattern {{ap bn bp an} {an bp bn ap}}
set cascode_units 2             ;# groups of xmca and of xmcb a side, even
set xinvp {1 0.15 1}
set xinvn {0.5 0.15 1}
set xswn {10 0.15 2}
set xswp {10 0.15 2}
set xmoff {1 0.15 1}

# GEOMETRY HELPERS
# Coordinates are in um on the 5 nm grid; Magic works in internal units of 5 nm.
proc grid {value} { return [expr {round($value / 0.005)}] }
proc um {value} { return "[format %.3f [expr {[grid $value] * 0.005}]]um" }
proc real {units} { return [expr {$units * 0.005}] }

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0,$x1)}]] [um [expr {min($y0,$y1)}]] [um [expr {max($x0,$x1)}]] [um [expr {max($y0,$y1)}]]
    paint $layer
}

# vias over a rectangle, metal enclosure stretched along dir (v or h)
proc via1 {x0 y0 x1 y1 {dir v}} {
    rect via1 $x0 $y0 $x1 $y1
    if {$dir eq "v"} {
        rect m1 $x0 [expr {$y0 - 0.05}] $x1 [expr {$y1 + 0.05}]
        rect m2 $x0 [expr {$y0 - 0.05}] $x1 [expr {$y1 + 0.05}]
    } else {
        rect m1 [expr {$x0 - 0.05}] $y0 [expr {$x1 + 0.05}] $y1
        rect m2 [expr {$x0 - 0.05}] $y0 [expr {$x1 + 0.05}] $y1
    }
}
proc via2 {x0 y0 x1 y1} {
    rect via2 $x0 $y0 $x1 $y1
    rect m2 $x0 [expr {$y0 - 0.05}] $x1 [expr {$y1 + 0.05}]
    rect m3 [expr {$x0 - 0.05}] [expr {$y0 - 0.025}] [expr {$x1 + 0.05}] [expr {$y1 + 0.025}]
}
proc via3 {x0 y0 x1 y1} {
    rect via3 $x0 $y0 $x1 $y1
    rect m4 [expr {$x0 - 0.005}] [expr {$y0 - 0.005}] [expr {$x1 + 0.005}] [expr {$y1 + 0.005}]
    rect m3 [expr {$x0 - 0.05}] $y0 [expr {$x1 + 0.05}] $y1
}

# DEVICE PLACEMENT
# Generates a kit device and moves its box to start at x0, centred on ycentre. Returns the box
# and, for MOS devices, the source and drain columns and the guard ring as drawn.
proc device {type name x0 ycentre settings} {
    global topcell
    set params [sky130::${type}_defaults]
    foreach {key value} $settings { dict set params $key $value }
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$params
    select clear
    select cell $name
    lassign [select bbox] bx0 by0 bx1 by1
    move to [um $x0] [um [expr {$ycentre - [real [expr {$by1 - $by0}]] / 2.0}]]
    select clear
    select cell $name
    lassign [select bbox] bx0 by0 bx1 by1
    set def [instance list celldef $name]
    set result [dict create name $name def $def x0 [real $bx0] y0 [real $by0] x1 [real $bx1] y1 [real $by1]]
    select clear
    if {[string match *fet* $type]} {
        load $def
        select clear
        box values -1000000 -1000000 1000000 1000000
        select area
        lassign [select bbox] dx0 dy0 dx1 dy1
        set middle [expr {($dy0 + $dy1) / 2}]
        set centre [expr {($dx0 + $dx1) / 2}]
        select clear
        box values $dx0 [expr {$middle - 1}] $dx1 [expr {$middle + 1}]
        select area m1
        lassign [select bbox] cx0 - cx1 -
        select clear
        box values [expr {$centre - 1}] $dy0 [expr {$centre + 1}] $dy1
        select area li,psc,nsc
        lassign [select bbox] - ry0 - ry1
        select clear
        box values $dx0 [expr {$middle - 1}] $dx1 [expr {$middle + 1}]
        select area li,psc,nsc
        lassign [select bbox] rx0 - rx1 -
        select clear
        load $topcell
        set nf [dict get $params nf]
        set pitch [expr {($cx1 - $cx0 - 46) / double($nf)}]
        set shift_x [expr {$bx0 - $dx0}]
        set shift_y [expr {$by0 - $dy0}]
        set columns {}
        for {set j 0} {$j <= $nf} {incr j} {
            lappend columns [real [expr {$cx0 + 23 + round($j * $pitch) + $shift_x}]]
        }
        set w [dict get $params w]
        set yc [real [expr {$middle + $shift_y}]]
        dict set result columns $columns
        dict set result yc $yc
        dict set result w $w
        dict set result l [dict get $params l]
        dict set result ring [list [real [expr {$rx0 + $shift_x}]] [real [expr {$ry0 + $shift_y}]] [real [expr {$rx1 + $shift_x}]] [real [expr {$ry1 + $shift_y}]]]
    }
    return $result
}

# MOS ROWS
# A unit is {name type w l nf drain source gate}. Each source and drain column is lifted by a
# via1 stub, drains up and sources down, into one met2 strap per unit that rises to the met3
# track of its net. Gate contacts are joined in met1 and taken to met2 just left of the ring.
# A unit with drain "dummy" is covered in met1 and tied to its own guard ring.
set track_width [dict create]
proc track_height {net} {
    global track_width
    if {[dict exists $track_width $net]} { return [dict get $track_width $net] }
    return 0.5
}

# the n-side track keeps away from its p-side twin, which it would couple differentially
proc track_gap {net} { return [expr {$net in {dn source_n} ? 1.5 : 0}] }

proc mos_row {units x0 yc gap {gate_side top}} {
    global track_space half_metal
    set placed {}
    set x $x0
    foreach unit $units {
        lassign $unit name type w l nf drain source gate
        set settings [list w $w l $l nf $nf guard 1]
        foreach pattern $half_metal {
            if {[string match $pattern $name]} { lappend settings viadrn -50 viasrc +50 }
        }
        set ring_net [expr {[string match *pfet* $type] ? "vdd" : "vss"}]
        if {$drain eq "dummy"} {
            lappend settings viagt 100 viagb 100
        } elseif {$source eq $ring_net} {
            lappend settings viagb 100
        }
        set d [device $type $name $x $yc $settings]
        dict set d unit $unit
        dict set d tied [expr {$source eq $ring_net}]
        lappend placed $d
        set x [expr {[dict get $d x1] + $gap}]
    }

    # ROW EXTENT AND TRACKS
    set top -1e9
    set bottom 1e9
    set left 1e9
    set right -1e9
    set drains {}
    set sources {}
    set gates {}
    foreach d $placed {
        lassign [dict get $d ring] rx0 ry0 rx1 ry1
        set top [expr {max($top, $ry1)}]
        set bottom [expr {min($bottom, $ry0)}]
        set left [expr {min($left, [dict get $d x0])}]
        set right [expr {max($right, [dict get $d x1])}]
        lassign [dict get $d unit] - type - - - drain source gate
        if {$drain eq "dummy"} continue
        if {$drain ni $drains} { lappend drains $drain }
        if {$source ni $sources} { lappend sources $source }
        if {$gate ni $gates} { lappend gates $gate }
    }
    set above [lmap net $drains {list up:$net}]
    set below [lmap net $sources {list down:$net}]
    foreach net $gates {
        if {$gate_side eq "top"} { lappend above up:$net } else { lappend below down:$net }
    }
    set tracks [dict create]
    set y [expr {$top + 0.6}]
    foreach key $above {
        if {[dict exists $tracks $key]} continue
        set h [track_height [string range $key 3 end]]
        set y [expr {$y + [track_gap [string range $key 3 end]]}]
        dict set tracks $key [list [expr {$left - 1}] $y [expr {$right + 1}] [expr {$y + $h}]]
        set y [expr {$y + $h + $track_space}]
    }
    set y [expr {$bottom - 0.6}]
    foreach key $below {
        if {[dict exists $tracks $key]} continue
        set h [track_height [string range $key 5 end]]
        set y [expr {$y - [track_gap [string range $key 5 end]]}]
        dict set tracks $key [list [expr {$left - 1}] [expr {$y - $h}] [expr {$right + 1}] $y]
        set y [expr {$y - $h - $track_space}]
    }
    dict for {net t} $tracks { rect m3 {*}$t }

    # UNIT WIRING
    foreach d $placed {
        lassign [dict get $d unit] name type w l nf drain source gate
        lassign [dict get $d ring] rx0 ry0 rx1 ry1
        set yc [dict get $d yc]
        set columns [dict get $d columns]
        if {$drain eq "dummy"} {
            rect m1 $rx0 $ry0 $rx1 $ry1
            continue
        }
        # drains are lifted near the top of the column and sources near the bottom, so that
        # their met2 stubs never run side by side over the diffusion
        set reach [expr {max(0.26, min(1.0, $w / 2.0 - 0.25))}]
        set bottom_of_diff [expr {$yc - $w / 2.0}]
        set top_of_diff [expr {$yc + $w / 2.0}]
        set drain_columns {}
        set source_columns {}
        set j 0
        foreach column $columns {
            if {$j % 2 == 0} {
                set low [expr {$top_of_diff - 0.05 - $reach}]
                via1 [expr {$column - 0.13}] $low [expr {$column + 0.13}] [expr {$top_of_diff - 0.05}] v
                rect m2 [expr {$column - 0.13}] $low [expr {$column + 0.13}] [expr {$ry1 + 0.3}]
                lappend drain_columns $column
            } else {
                set high [expr {$bottom_of_diff + 0.05 + $reach}]
                via1 [expr {$column - 0.13}] [expr {$bottom_of_diff + 0.05}] [expr {$column + 0.13}] $high v
                rect m2 [expr {$column - 0.13}] [expr {$ry0 - 0.3}] [expr {$column + 0.13}] $high
                lappend source_columns $column
                if {[dict get $d tied]} {
                    via1 [expr {$column - 0.13}] [expr {$ry0 + 0.085 - 0.13}] [expr {$column + 0.13}] [expr {$ry0 + 0.085 + 0.13}] h
                }
            }
            incr j
        }

        # straps up to the drain track and down to the source track
        foreach {net cols side} [list $drain $drain_columns up $source $source_columns down] {
            set sx0 [expr {[lindex $cols 0] - 0.13}]
            set sx1 [expr {[lindex $cols end] + 0.13}]
            if {$sx1 - $sx0 < 0.5} {
                set sx0 [expr {($sx0 + $sx1) / 2.0 - 0.25}]
                set sx1 [expr {$sx0 + 0.5}]
            }
            lassign [dict get $tracks $side:$net] - ty0 - ty1
            if {$side eq "up"} {
                rect m2 $sx0 [expr {$ry1 + 0.25}] $sx1 $ty1
            } else {
                rect m2 $sx0 $ty0 $sx1 [expr {$ry0 - 0.25}]
            }
            via2 [expr {$sx0 + 0.05}] [expr {$ty0 + 0.07}] [expr {$sx1 - 0.05}] [expr {$ty1 - 0.07}]
        }

        # gate buses and the gate riser left of the ring
        set gx1 [expr {$rx0 - 0.25}]
        set gx0 [expr {$gx1 - 0.36}]
        set alternate [expr {$nf > 1 && $l < 0.26}]
        set pad [expr {max($l - 0.16, 0.17) / 2.0 + 0.06}]
        set last_top {}
        set last_bottom {}
        for {set k 0} {$k < $nf} {incr k} {
            set centre [expr {([lindex $columns $k] + [lindex $columns [expr {$k + 1}]]) / 2.0}]
            if {!$alternate || $k % 2 == 1} { set last_top $centre }
            if {!$alternate || $k % 2 == 0} { set last_bottom $centre }
        }
        set riser_low 1e9
        set riser_high -1e9
        foreach {last ybus} [list $last_top [expr {$top_of_diff + 0.275}] $last_bottom [expr {$bottom_of_diff - 0.275}]] {
            if {$last eq ""} continue
            rect m1 $gx0 [expr {$ybus - 0.115}] [expr {$last + $pad}] [expr {$ybus + 0.115}]
            via1 [expr {$gx0 + 0.05}] [expr {$ybus - 0.13}] [expr {$gx1 - 0.05}] [expr {$ybus + 0.13}] h
            set riser_low [expr {min($riser_low, $ybus - 0.18)}]
            set riser_high [expr {max($riser_high, $ybus + 0.18)}]
        }
        lassign [dict get $tracks [expr {$gate_side eq "top" ? "up" : "down"}]:$gate] - ty0 - ty1
        rect m2 $gx0 [expr {min($riser_low, $ty0)}] $gx1 [expr {max($riser_high, $ty1)}]
        via2 [expr {$gx0 + 0.04}] [expr {$ty0 + 0.07}] [expr {$gx1 - 0.04}] [expr {$ty1 - 0.07}]
    }

    # pfet rows share one well
    if {[string match *pfet* [lindex $units 0 1]]} {
        set wy0 1e9
        set wy1 -1e9
        foreach d $placed {
            set wy0 [expr {min($wy0, [dict get $d y0])}]
            set wy1 [expr {max($wy1, [dict get $d y1])}]
        }
        rect nwell $left $wy0 $right $wy1
    }
    return [dict create units $placed tracks $tracks left $left right $right top $top bottom $bottom]
}

# PASSIVES
# MIM capacitor at x0 with its centre at yc; flip puts the bottom-plate strip on the left.
# Returns the box, the met4 top plate and the met4 strip on the met3 bottom plate.
proc mim {name x0 yc side flip} {
    global mim_cover
    set settings [list w $side l $side ccov $mim_cover]
    # the generator stops at 2 um, above the 1 um of capm.1, so a smaller step lowers its limit
    if {$side < 2} { lappend settings wmin 1 lmin 1 }
    set d [device sky130_fd_pr__cap_mim_m3_1 $name $x0 $yc $settings]
    if {$flip} {
        select clear
        select cell $name
        sideways
        select clear
    }
    set x1 [dict get $d x1]
    set y0 [dict get $d y0]
    set y1 [dict get $d y1]
    set band [expr {max(0.32, ($side - 0.4) * $mim_cover / 100.0) / 2.0 + 0.005}]
    if {$flip} {
        set centre [expr {$x1 - 0.2 - $side / 2.0}]
        dict set d strip [list [expr {$x0 + 0.02}] [expr {$y0 + 0.06}] [expr {$x0 + 0.5}] [expr {$y1 - 0.06}]]
    } else {
        set centre [expr {$x0 + 0.2 + $side / 2.0}]
        dict set d strip [list [expr {$x1 - 0.5}] [expr {$y0 + 0.06}] [expr {$x1 - 0.02}] [expr {$y1 - 0.06}]]
    }
    dict set d plate [list [expr {$centre - $band}] [expr {$y0 + 0.395}] [expr {$centre + $band}] [expr {$y1 - 0.395}]]
    return $d
}

# res_high_po strips side by side; returns the x centre of every head and the head rows
proc resistor {name width length count x0 yc} {
    set code [string map {. p} [format %.2f $width]]
    set d [device sky130_fd_pr__res_high_po_$code $name $x0 $yc [list l $length nx $count]]
    load [dict get $d def]
    select clear
    box values -1000000 -1000000 1000000 1000000
    select area
    lassign [select bbox] dx0 dy0 - -
    select clear
    select area m1
    lassign [select bbox] mx0 my0 mx1 my1
    select clear
    global topcell
    load $topcell
    set head [expr {$width >= 1 ? $width - 0.04 : $width - 0.1}]
    set shift_x [expr {[dict get $d x0] - [real $dx0]}]
    set shift_y [expr {[dict get $d y0] - [real $dy0]}]
    set left [expr {[real $mx0] + $shift_x + $head / 2.0}]
    set pitch [expr {$count > 1 ? ([real $mx1] - [real $mx0] - $head) / ($count - 1) : 0}]
    set centres {}
    for {set i 0} {$i < $count} {incr i} { lappend centres [expr {$left + $i * $pitch}] }
    dict set d centres $centres
    dict set d head $head
    dict set d top [list [expr {[real $my1] + $shift_y - 1.9}] [expr {[real $my1] + $shift_y - 0.05}]]
    dict set d bottom [list [expr {[real $my0] + $shift_y + 0.05}] [expr {[real $my0] + $shift_y + 1.9}]]
    return $d
}

# moves a placed resistor down by drop um, with its heads
proc move_down {d drop} {
    select clear
    select cell [dict get $d name]
    lassign [select bbox] bx0 by0 bx1 by1
    box values $bx0 $by0 $bx1 $by1
    move to [um [real $bx0]] [um [expr {[real $by0] - $drop}]]
    select clear
    foreach key {y0 y1} { dict set d $key [expr {[dict get $d $key] - $drop}] }
    foreach key {top bottom} { dict set d $key [lmap y [dict get $d $key] {expr {$y - $drop}}] }
    return $d
}

# met4 column at x joining met3 tracks, each track stretched to reach it
proc join_tracks {x width tracks {extra {}}} {
    set low 1e9
    set high -1e9
    set x0 [expr {$x - $width / 2.0}]
    set x1 [expr {$x + $width / 2.0}]
    foreach t $tracks {
        lassign $t tx0 ty0 tx1 ty1
        rect m3 [expr {min($tx0, $x0 - 0.05)}] $ty0 [expr {max($tx1, $x1 + 0.05)}] $ty1
        via3 [expr {$x0 + 0.06}] [expr {$ty0 + 0.06}] [expr {$x1 - 0.06}] [expr {$ty1 - 0.06}]
        set low [expr {min($low, $ty0)}]
        set high [expr {max($high, $ty1)}]
    }
    foreach y $extra {
        set low [expr {min($low, $y)}]
        set high [expr {max($high, $y)}]
    }
    rect m4 $x0 $low $x1 $high
}

# stacked vias from met1 to met4 over a rectangle
proc stack {x0 y0 x1 y1 {from 1} {to 4}} {
    if {$from <= 1 && $to >= 2} { via1 $x0 $y0 $x1 $y1 h }
    if {$from <= 2 && $to >= 3} { via2 $x0 $y0 $x1 $y1 }
    if {$from <= 3 && $to >= 4} { via3 [expr {$x0 + 0.02}] [expr {$y0 + 0.02}] [expr {$x1 - 0.02}] [expr {$y1 - 0.02}] }
}

# unit finger counts that add up to the schematic's
proc share {total units} {
    set base [expr {$total / $units}]
    set extra [expr {$total % $units}]
    set result {}
    for {set i 0} {$i < $units} {incr i} { lappend result [expr {$base + ($i < $extra ? 1 : 0)}] }
    return $result
}

# estimated width of a MOS unit, to centre a row before it is drawn
proc unit_width {l nf} { return [expr {$nf * (max($l, 0.185) + 0.29) + 1.67}] }
proc row_width {units gap} {
    set total 0
    foreach unit $units {
        lassign $unit - - - l nf
        set total [expr {$total + [unit_width $l $nf] + $gap}]
    }
    return [expr {$total - $gap}]
}

# met1 head of a narrow resistor taken up to a met3 pad
proc terminal {x y0 y1} {
    via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1 v
    rect m2 [expr {$x - 0.35}] [expr {$y0 - 0.05}] [expr {$x + 0.35}] [expr {$y1 + 0.05}]
    via2 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
    rect m3 [expr {$x - 0.3}] $y0 [expr {$x + 0.3}] $y1
}

# met1 across one row of resistor heads, lifted to met3
proc head_pad {d which} {
    set centres [dict get $d centres]
    set half [expr {[dict get $d head] / 2.0}]
    lassign [dict get $d $which] y0 y1
    set x0 [expr {[lindex $centres 0] - $half}]
    set x1 [expr {[lindex $centres end] + $half}]
    if {$half < 0.2} {
        terminal [lindex $centres 0] $y0 $y1
        return [list [expr {[lindex $centres 0] - 0.3}] $y0 [expr {[lindex $centres 0] + 0.3}] $y1]
    }
    rect m1 $x0 $y0 $x1 $y1
    stack [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] 1 3
    rect m3 $x0 $y0 $x1 $y1
    return [list $x0 $y0 $x1 $y1]
}

# narrow resistor cut into an even number of segments in series, so that both ends sit at
# the bottom; returns the device with the met3 pads of its first and last segment
proc series_resistor {name width length segments x0 yc} {
    set d [resistor $name $width [expr {$length / double($segments)}] $segments $x0 $yc]
    set centres [dict get $d centres]
    set half [expr {[dict get $d head] / 2.0}]
    for {set i 0} {$i < $segments - 1} {incr i} {
        lassign [dict get $d [expr {$i % 2 == 0 ? "top" : "bottom"}]] hy0 hy1
        rect m1 [expr {[lindex $centres $i] - $half}] $hy0 [expr {[lindex $centres [expr {$i + 1}]] + $half}] $hy1
    }
    lassign [dict get $d bottom] hy0 hy1
    foreach end {first last} x [list [lindex $centres 0] [lindex $centres end]] {
        terminal $x $hy0 $hy1
        dict set d $end [list [expr {$x - 0.3}] $hy0 [expr {$x + 0.3}] $hy1]
    }
    return $d
}

# port label in the schematic's pin order
set ports {vdd vss iref full cl2 cl1 cl0 dp dn gp gn xa xb}
proc label_at {name layer x y} {
    global ports
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make [expr {[lsearch $ports $name] + 1}]
}

# plain label on a track, for an inner net that a bench probes by name
proc net_label {name t} {
    lassign $t x0 y0 x1 y1
    set y [expr {($y0 + $y1) / 2.0}]
    box values [um [expr {$x0 + 0.4}]] [um [expr {$y - 0.1}]] [um [expr {$x0 + 0.6}]] [um [expr {$y + 0.1}]]
    label $name c m3
}

# SETUP
set topcell osc_core
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set gap 0.8
set track_space 0.45
# Magic counts met4 over a MIM as coupling to the met3 plate, so the top plate is contacted
# over a narrow band down its middle only
set mim_cover 15
# In the pair and the cascodes, drain met1 covers the upper half of each column and source met1
# the lower half, which halves their coupling. Local interconnect carries the rest of the
# finger, and that resistance is not extracted.
set half_metal {xm_* xmca_* xmcb_*}
set space 1.5
dict set track_width vss 1.0
dict set track_width vdd 1.0
dict set track_width dp 0.8
dict set track_width dn 0.8
dict set track_width source_p 0.8
dict set track_width source_n 0.8

# a failed run leaves no stale views behind
file delete -force build/layout/osc_core.gds build/layout/osc_core.spice
cellname create $topcell
load $topcell
snap internal

proc unit {name type spec drain source gate} {
    lassign $spec w l nf
    return [list $name $type [expr {$w / double($nf)}] $l $nf $drain $source $gate]
}
proc dummy {name type spec} {
    lassign $spec w l nf
    return [list $name $type [expr {$w / double($nf)}] $l 2 dummy dummy dummy]
}

# space a row needs below its ring centre
proc depth_below {units gate_side} {
    global track_space
    set keys {}
    foreach unit $units {
        lassign $unit - - - - - drain source gate
        if {$drain eq "dummy"} continue
        if {"down:$source" ni $keys} { lappend keys down:$source }
        if {$gate_side ne "top" && "down:$gate" ni $keys} { lappend keys down:$gate }
    }
    set depth 0.6
    foreach key $keys {
        set net [string range $key 5 end]
        set depth [expr {$depth + [track_height $net] + [track_gap $net] + $track_space}]
    }
    set wmax 0
    foreach unit $units { set wmax [expr {max($wmax, [lindex $unit 2])}] }
    return [expr {$depth + $wmax / 2.0 + 0.95}]
}
proc row_bottom {row} {
    set bottom [dict get $row bottom]
    dict for {key t} [dict get $row tracks] { set bottom [expr {min($bottom, [lindex $t 1])}] }
    return $bottom
}
proc row_top {row} {
    set top [dict get $row top]
    dict for {key t} [dict get $row tracks] { set top [expr {max($top, [lindex $t 3])}] }
    return $top
}
# row centred on x, its lowest track at floor
proc stack_row {units x floor {gate_side top}} {
    global gap
    set yc [expr {$floor + [depth_below $units $gate_side]}]
    return [mos_row $units [expr {$x - [row_width $units $gap] / 2.0}] $yc $gap $gate_side]
}
proc track {row key} { return [dict get $row tracks $key] }

# GM BIAS
# The L 2 mirrors sit in two rows, nfet copies either side of their diode and each pfet mirror
# with its diode beside it. xmc is split either side of xma, so that the PTAT pair shares one
# centroid, with dummies of the same finger at both ends of each matched group.
proc bias_unit {name drain source gate} {
    global xbias nfet pfet
    set type [expr {[string match xmp* $name] || $name in {xinv_p xmsense_p xmlevel_p xmshut_p} ? $pfet : $nfet}]
    return [unit xbias_$name $type $xbias($name) $drain $source $gate]
}

set units [list [dummy gdn0 $nfet $xbias(xmin)]]
lappend units [bias_unit xmcopy_a copy_a vss iref]
lappend units [bias_unit xmin iref vss iref]
lappend units [bias_unit xmcopy_f switched_f vss iref]
lappend units [bias_unit xmcopy_h switched_h vss iref]
lappend units [dummy gdn1 $nfet $xbias(xmin)]
lappend units [bias_unit xmsw_f copy_f switched_f full]
lappend units [bias_unit xmsw_h copy_f switched_h full_b]
lappend units [bias_unit xmsw_e source_e enabled full_b]
lappend units [bias_unit xmen enabled vss iref]
lappend units [bias_unit xmsense_n absent vss iref]
lappend units [bias_unit xmclamp reference vss absent]
lappend units [bias_unit xmlevel_n present vss absent]
lappend units [bias_unit xmshut_n shut vss present]
lappend units [bias_unit xinv_n full_b vss full]
set row_gm_copy [stack_row $units 0 0]

set units [list [dummy gdc0 $nfet $xbias(xma)]]
lassign $xbias(xmc) w l nf
set xmc_fingers [share $nf $xmc_units]
set xmc_finger [expr {$w / double($nf)}]
for {set k 0} {$k < $xmc_units} {incr k} {
    if {$k == $xmc_units / 2} { lappend units [bias_unit xma gate_a vss gate_a] }
    lappend units [list xbias_xmc$k $nfet $xmc_finger $l [lindex $xmc_fingers $k] ptat degenerated gate_a]
}
lappend units [dummy gdc1 $nfet $xbias(xma)]
set row_gm_core [stack_row $units 0 [expr {[row_top $row_gm_copy] + $space}]]

set units [list [dummy gdp0 $pfet $xbias(xmpf_d)]]
lappend units [bias_unit xmpa_o gate_a vdd copy_a]
lappend units [bias_unit xmpa_d copy_a vdd copy_a]
lappend units [bias_unit xmpf_d copy_f vdd copy_f]
lappend units [bias_unit xmpf_o reference vdd copy_f]
lappend units [bias_unit xmpe_d ptat vdd ptat]
lappend units [bias_unit xmpe_o reference vdd ptat]
lappend units [bias_unit xmpe_off ptat vdd full_b]
lappend units [dummy gdp1 $pfet $xbias(xmpf_d)]
lappend units [bias_unit xinv_p full_b vdd full]
lappend units [bias_unit xmsense_p absent vdd absent]
lappend units [bias_unit xmpr_on fed_r vdd full_b]
lappend units [bias_unit xmpr_en fed_ra fed_r shut]
lappend units [bias_unit xmlevel_p present vdd absent]
lappend units [bias_unit xmshut_p shut vdd present]
set row_gm_p [stack_row $units 0 [expr {[row_top $row_gm_core] + $space}]]
set gm_rows [list $row_gm_copy $row_gm_core $row_gm_p]

# PTAT resistor level with the ring of the core row, both ends at its bottom
set rptat [series_resistor xbias_xrptat {*}$xbias(xrptat) $xrptat_segments [expr {[dict get $row_gm_core left] - 4 - $xrptat_segments * 1.9}] [expr {([dict get $row_gm_core top] + [dict get $row_gm_core bottom]) / 2.0}]]
# supply share resistor on the other side of the core row, both ends at its bottom
set rfull [series_resistor xbias_xrfull {*}$xbias(xrfull) $xrfull_segments [expr {[dict get $row_gm_core right] + 4}] [expr {([dict get $row_gm_core top] + [dict get $row_gm_core bottom]) / 2.0}]]

# BIAS
set bias_n {}
lappend bias_n [dummy bdn0 $nfet $xmref]
lappend bias_n [unit xmref $nfet $xmref xref vss vbn]
lappend bias_n [unit xmcref $nfet $xmcref vbn xref vcas]
lappend bias_n [unit xmcopy $nfet $xmcopy xcopy vss vbn]
lappend bias_n [unit xmccopy $nfet $xmccopy pbias xcopy reference]
lappend bias_n [unit xmd $nfet $xmd vcas vtri vcas]
lappend bias_n [unit xmt $nfet $xmt vtri vss vcas]
lappend bias_n [unit xinvn $nfet $xinvn full_bt vss full]
lappend bias_n [unit xswn $nfet $xswn vcasb vcas full]
lappend bias_n [unit xmoff $nfet $xmoff vcasb vss full_bt]
lappend bias_n [dummy bdn1 $nfet $xmref]
set row_bias_n [stack_row $bias_n 0 [expr {[row_top $row_gm_p] + $space}]]

set bias_p {}
lappend bias_p [dummy bdp0 $pfet $xmp1]
lappend bias_p [unit xmp1 $pfet $xmp1 pbias vdd pbias]
lappend bias_p [unit xmp2 $pfet $xmp2 vcas vdd pbias]
lappend bias_p [unit xinvp $pfet $xinvp full_bt vdd full]
lappend bias_p [unit xswp $pfet $xswp vcasb vcas full_bt]
lappend bias_p [dummy bdp1 $pfet $xmp1]
set row_bias_p [stack_row $bias_p 0 [expr {[row_top $row_bias_n] + $space}] bottom]

# TAIL MIRROR OUTPUTS
# The array maps onto itself turned 180 degrees about its centre, so that every output device
# has its centroid there.
set pattern $mirror_pattern
foreach line [lreverse $mirror_pattern] { lappend pattern [lreverse $line] }
foreach device {ap an bp bn} {
    set groups [llength [lsearch -all [concat {*}$pattern] $device]]
    set fingers($device) [share [lindex [expr {[string index $device 0] eq "a" ? $xma : $xmb}] 2] $groups]
}
set drains {ap xa_p an xa_n bp xb_p bn xb_n}
set finger_width(ap) [expr {[lindex $xma 0] / double([lindex $xma 2])}]
set finger_width(an) $finger_width(ap)
set finger_width(bp) [expr {[lindex $xmb 0] / double([lindex $xmb 2])}]
set finger_width(bn) $finger_width(bp)
set floor [expr {[row_top $row_bias_p] + $space}]
set mirror_rows {}
set count [dict create ap 0 an 0 bp 0 bn 0]
set r 0
foreach line $pattern {
    set units [list [dummy md${r}l $nfet $xma]]
    foreach device $line {
        set k [dict get $count $device]
        dict incr count $device
        set spec [expr {[string index $device 0] eq "a" ? $xma : $xmb}]
        lappend units [list m${device}$k $nfet $finger_width($device) [lindex $spec 1] [lindex $fingers($device) $k] [dict get $drains $device] vss vbn]
    }
    lappend units [dummy md${r}r $nfet $xma]
    set row [stack_row $units 0 $floor]
    lappend mirror_rows $row
    set floor [expr {[row_top $row] + 0.6}]
    incr r
}

# CASCODES
set units [list [dummy cdl $nfet $xmca]]
set ca [share [lindex $xmca 2] $cascode_units]
set cb [share [lindex $xmcb 2] $cascode_units]
set order {}
for {set k 0} {$k < $cascode_units} {incr k 2} {
    set j [expr {$k + 1}]
    lappend order ca_p $k cb_n $k cb_p $k ca_n $k ca_n $j cb_p $j cb_n $j ca_p $j
}
foreach {device k} $order {
    lassign [split $device _] kind side
    set spec [expr {$kind eq "ca" ? $xmca : $xmcb}]
    set nf [lindex [set $kind] $k]
    set gate [expr {$kind eq "ca" ? "vcas" : "vcasb"}]
    set source [expr {$kind eq "ca" ? "xa_$side" : "xb_$side"}]
    lappend units [list xm${kind}_${side}$k $nfet [expr {[lindex $spec 0] / double([lindex $spec 2])}] [lindex $spec 1] $nf source_$side $source $gate]
}
lappend units [dummy cdr $nfet $xmca]
set row_cascode [stack_row $units 0 [expr {$floor + $space}] bottom]

# SERIES CAPACITORS
# Two columns of units a side. The pad plates are joined by their met4 strips within a column
# and by short met3 bridges between columns, away from the source. The met4 column over each
# plate column carries the source from the cascodes up to the pair.
set cs_floor [expr {[row_top $row_cascode] + $space}]
set cs_pitch [expr {$xcs + 1.86 + 1.2}]
set cs_height [expr {$xcs + 0.4 + 1.2}]
set cs_rows [expr {($xcs_count + 1) / 2}]
set cs_columns {}
foreach side {p n} sign {-1 1} pad {xa xb} {
    set k 0
    set columns {}
    for {set c 0} {$c < 2} {incr c} {
        set x0 [expr {$sign < 0 ? -3 - ($c + 1) * $cs_pitch + 1.2 : 3 + $c * $cs_pitch}]
        set column {}
        for {set r 0} {$r < $cs_rows && $k < $xcs_count} {incr r} {
            lappend column [mim xcs_${side}$k $x0 [expr {$cs_floor + ($r + 0.5) * $cs_height}] $xcs [expr {$sign < 0}]]
            incr k
        }
        foreach lower [lrange $column 0 end-1] upper [lrange $column 1 end] {
            lassign [dict get $lower strip] sx0 - sx1 sy1
            rect m4 $sx0 $sy1 $sx1 [lindex [dict get $upper strip] 1]
        }
        lassign [dict get [lindex $column 0] plate] px0 - px1 -
        lappend cs_columns [expr {($px0 + $px1) / 2.0}]
        set cs_band [expr {min(3.0, $px1 - $px0)}]
        lappend columns $column
    }
    set inner [lindex $columns 0]
    set outer [lindex $columns 1]
    foreach a $inner b $outer {
        if {$a eq "" || $b eq ""} continue
        set left [expr {$sign < 0 ? $b : $a}]
        set right [expr {$sign < 0 ? $a : $b}]
        set yc [expr {([dict get $a y0] + [dict get $a y1]) / 2.0}]
        rect m3 [expr {[dict get $left x1] - 0.5}] [expr {$yc - 1}] [expr {[dict get $right x0] + 0.5}] [expr {$yc + 1}]
        set bridge_x [expr {([dict get $left x1] + [dict get $right x0]) / 2.0}]
        set bridge_y $yc
    }
    label_at $pad m3 $bridge_x $bridge_y
    set block_x0 [expr {$sign < 0 ? -3 - 2 * $cs_pitch + 1.2 : 3}]
    set block_x1 [expr {$block_x0 + 2 * $cs_pitch - 1.2}]
    set block_y1 [expr {$cs_floor + $cs_rows * $cs_height - 1.2}]
    set cs_block($side) [list $block_x0 $cs_floor $block_x1 $block_y1]
}
set cs_top [expr {$cs_floor + $cs_rows * $cs_height}]

# PAD BIAS
# The inner end goes to the pad plate, the outer one to vss.
foreach side {p n} sign {-1 1} {
    lassign $cs_block($side) bx0 by0 bx1 by1
    set x0 [expr {$sign < 0 ? $bx0 - 3 - $xrpad_segments * 1.9 : $bx1 + 2}]
    set d [series_resistor xrpad_$side {*}$xrpad $xrpad_segments $x0 [expr {$by0 + 1 + ([lindex $xrpad 1] / $xrpad_segments + 4) / 2.0}]]
    set inner [dict get $d [expr {$sign < 0 ? "last" : "first"}]]
    lassign $inner ix0 iy0 ix1 iy1
    rect m3 $ix0 $iy0 [expr {$sign < 0 ? $bx0 + 1 : $bx1 - 1}] $iy1
    set pad_vss($side) [dict get $d [expr {$sign < 0 ? "first" : "last"}]]
    set cs_top [expr {max($cs_top, [dict get $d y1])}]
}

# PAIR
# Units of xm_p (a) and xm_n (b) as a b b a a b b a, with dummies at both ends.
set pair_units [list [dummy pdl $xm_model $xm]]
set pair_fw [expr {[lindex $xm 0] / double([lindex $xm 2])}]
set pf [share [lindex $xm 2] $xm_units]
set order {}
for {set i 0} {$i < $xm_units / 2} {incr i} { lappend order a b b a }
set count [dict create a 0 b 0]
foreach device $order {
    set k [dict get $count $device]
    dict incr count $device
    if {$device eq "a"} {
        lappend pair_units [list xm_p$k $xm_model $pair_fw [lindex $xm 1] [lindex $pf $k] dp source_p gp]
    } else {
        lappend pair_units [list xm_n$k $xm_model $pair_fw [lindex $xm 1] [lindex $pf $k] dn source_n gn]
    }
}
lappend pair_units [dummy pdr $xm_model $xm]
set row_pair [stack_row $pair_units 0 [expr {$cs_top + $space}]]

# LOAD BANK CAPACITORS
# Base, C_full and the three steps from the axis outwards on each side, strips outside.
set bank_floor [expr {[row_top $row_pair] + $space}]
set bank_height [expr {$xbase + 0.79}]
set bank_caps {}
foreach side {p n} sign {-1 1} {
    set edge 3.0
    foreach name {base full step2 step1 step0} side_um [list $xbase [lindex $xfull 0] [lindex $xstep2 0] [lindex $xstep1 0] [lindex $xstep0 0]] {
        set width [expr {$side_um + 2.25}]
        set x0 [expr {$sign < 0 ? -$edge - $width : $edge}]
        set d [mim x${name}_$side $x0 [expr {$bank_floor + $bank_height / 2.0}] $side_um [expr {$sign < 0}]]
        dict set bank_caps ${name}_$side $d
        set edge [expr {$edge + $width + 1.5}]
    }
}
set bank_top [expr {$bank_floor + $bank_height}]

# BANK SWITCHES AND KEEPERS
set switch_units {}
set keeper_units {}
foreach side {p n} {
    set order [expr {$side eq "p" ? {3 2 1 0} : {0 1 2 3}}]
    if {$side eq "n"} {
        lappend switch_units [unit xinv_n $nfet $xinv_n full_b_pair vss full]
    }
    foreach b $order {
        set width [lindex [lindex [list $xstep0 $xstep1 $xstep2 $xfull] $b] 1]
        set nf [expr {int(ceil($width / 3.0))}]
        lappend switch_units [unit xswitch${b}_$side $nfet [list $width $xswitch_l $nf] bottom${b}_$side vss select$b]
        lappend keeper_units [unit xkeeper${b}_$side $pfet $xkeeper bottom${b}_$side vdd select$b]
    }
}
set row_switch [stack_row $switch_units 0 [expr {$bank_top + $space}] bottom]
set row_keeper [stack_row $keeper_units 0 [expr {[row_top $row_switch] + $space}] bottom]

# PIN BUFFERS
set inputs {cl0 cl1 cl2 full}
set buffer_n {}
set buffer_p {}
foreach b {0 1 2 3} input $inputs {
    lappend buffer_n [unit xinverter1_n$b $nfet $xinverter1_n middle$b vss $input]
    lappend buffer_n [unit xinverter2_n$b $nfet $xinverter2_n select$b vss middle$b]
    lappend buffer_p [unit xinverter1_p$b $pfet $xinverter1_p middle$b vdd $input]
    lappend buffer_p [unit xinverter2_p$b $pfet $xinverter2_p select$b vdd middle$b]
}
set row_buffer_n [stack_row $buffer_n 0 [expr {[row_top $row_keeper] + $space}]]
set row_buffer_p [stack_row $buffer_p 0 [expr {[row_top $row_buffer_n] + $space}] bottom]

# LOAD RESISTORS
# RL beside the pair at each end, so that the drain reaches it over a few microns; RL_e further
# out, on the way to vdd. The drain track runs out over RL to the columns of the outer bank steps,
# so RL drops until its upper heads, on load_p and load_n, stay below that track.
set pair_yc [expr {([dict get $row_pair top] + [dict get $row_pair bottom]) / 2.0}]
foreach side {p n} sign {-1 1} {
    set rl_width [expr {$xrl_count * ([lindex $xrl 0] + 0.73) + 1}]
    set rle_width [expr {$xrle_count * ([lindex $xrle 0] + 0.73) + 1}]
    set x0 [expr {$sign < 0 ? [dict get $row_pair left] - 3 - $rl_width : [dict get $row_pair right] + 3}]
    set rl($side) [resistor xrl_$side {*}$xrl $xrl_count $x0 $pair_yc]
    set drop [expr {[lindex [dict get $rl($side) top] 1] - [lindex [track $row_pair up:dp] 1] + 0.4}]
    if {$drop > 0} { set rl($side) [move_down $rl($side) $drop] }
    set x0 [expr {$sign < 0 ? [dict get $rl($side) x0] - 3 - $rle_width : [dict get $rl($side) x1] + 3}]
    set rle($side) [resistor xrle_$side {*}$xrle $xrle_count $x0 $pair_yc]
}
set load_top [expr {[row_top $row_buffer_p] + $space}]

# MODE SWITCHES
set units {}
set sw [share [lindex $xsw 2] $xsw_units]
set finger [expr {[lindex $xsw 0] / double([lindex $xsw 2])}]
for {set k 0} {$k < $xsw_units} {incr k} { lappend units [list xsw_p$k $pfet $finger [lindex $xsw 1] [lindex $sw $k] load_p vdd full_b_pair] }
lappend units [unit xinv_p $pfet $xinv_p full_b_pair vdd full]
for {set k 0} {$k < $xsw_units} {incr k} { lappend units [list xsw_n$k $pfet $finger [lindex $xsw 1] [lindex $sw $k] load_n vdd full_b_pair] }
set row_mode [stack_row $units 0 $load_top bottom]

# BIAS REFERENCE RESISTOR
# cut short enough that its pads stay level with the ring of the bias row, clear of the tracks
set rbias [series_resistor xrbias {*}$xrbias $xrbias_segments [expr {[dict get $row_bias_n left] - 4 - $xrbias_segments * 1.9}] [expr {([dict get $row_bias_n top] + [dict get $row_bias_n bottom]) / 2.0}]]

# WIRING
# Horizontal runs are the met3 tracks of the rows; every vertical run is a met4 column.
proc tracks_of {rows key} {
    set result {}
    foreach row $rows {
        if {[dict exists $row tracks $key]} { lappend result [dict get $row tracks $key] }
    }
    return $result
}
set all_rows [list {*}$gm_rows $row_bias_n $row_bias_p {*}$mirror_rows $row_cascode $row_pair $row_switch $row_keeper $row_buffer_n $row_buffer_p $row_mode]

# tail mirror: output nodes and vbn along the array sides
set array_left 1e9
set array_right -1e9
foreach row $mirror_rows {
    set array_left [expr {min($array_left, [dict get $row left])}]
    set array_right [expr {max($array_right, [dict get $row right])}]
}
join_tracks [expr {$array_left - 2.5}] 0.8 [concat [tracks_of $mirror_rows up:vbn] [tracks_of [list $row_bias_n] up:vbn] [list [dict get $rbias first]]]
join_tracks [expr {$array_left - 4.5}] 1.0 [concat [tracks_of $mirror_rows up:xa_p] [tracks_of [list $row_cascode] down:xa_p]]
join_tracks [expr {$array_left - 6.5}] 1.0 [concat [tracks_of $mirror_rows up:xb_p] [tracks_of [list $row_cascode] down:xb_p]]
join_tracks [expr {$array_right + 4.5}] 1.0 [concat [tracks_of $mirror_rows up:xa_n] [tracks_of [list $row_cascode] down:xa_n]]
join_tracks [expr {$array_right + 6.5}] 1.0 [concat [tracks_of $mirror_rows up:xb_n] [tracks_of [list $row_cascode] down:xb_n]]

# bias nets over the bias rows; vcas and vcasb run up over the array to the cascodes, clear of
# the source columns
set bias_pair [list $row_bias_n $row_bias_p]
set slot -20
foreach net {xref xcopy vtri pbias full_bt vcas vcasb} {
    set list [concat [tracks_of $bias_pair up:$net] [tracks_of $bias_pair down:$net]]
    if {$net in {vcas vcasb}} { lappend list [track $row_cascode down:$net] }
    join_tracks $slot 0.8 $list
    set slot [expr {$slot + ($slot < -8 ? 2.5 : 5)}]
}
set reference_pad [dict get $rbias last]
join_tracks [expr {([lindex $reference_pad 0] + [lindex $reference_pad 2]) / 2.0}] 0.8 [concat [tracks_of [list $row_gm_copy $row_gm_p] up:reference] [tracks_of [list $row_gm_copy $row_gm_p] down:reference] [list $reference_pad [track $row_bias_n up:reference]]]

# gm_bias nets between its rows
set slot -15
foreach net {switched_f switched_h enabled copy_a copy_f full_b gate_a ptat absent fed_r present shut} {
    set list {}
    foreach key [list up:$net down:$net] { lappend list {*}[tracks_of $gm_rows $key] }
    join_tracks $slot 0.8 $list
    set slot [expr {$slot + 3}]
}
foreach net {source_e degenerated} end {last first} {
    join_tracks [expr {([lindex [dict get $rptat $end] 0] + [lindex [dict get $rptat $end] 2]) / 2.0}] 0.8 [concat [tracks_of $gm_rows up:$net] [tracks_of $gm_rows down:$net] [list [dict get $rptat $end]]]
}
set t [track $row_gm_copy up:iref]
label_at iref m3 [expr {[lindex $t 2] - 0.5}] [expr {([lindex $t 1] + [lindex $t 3]) / 2.0}]
foreach net {fed_ra reference} end {first last} {
    join_tracks [expr {([lindex [dict get $rfull $end] 0] + [lindex [dict get $rfull $end] 2]) / 2.0}] 0.8 [concat [tracks_of $gm_rows up:$net] [tracks_of $gm_rows down:$net] [list [dict get $rfull $end]]]
}

# sources: one wide column over each column of C_s units
foreach x $cs_columns side {p p n n} {
    join_tracks $x $cs_band [list [track $row_cascode up:source_$side] [track $row_pair down:source_$side]]
}

# drains down from every bank plate to the pair
dict for {name d} $bank_caps {
    set side [string index $name end]
    lassign [dict get $d plate] px0 py0 px1 py1
    set x [expr {($px0 + $px1) / 2.0}]
    set net [expr {$side eq "p" ? "dp" : "dn"}]
    # at least 0.5 um, so that the via3 on the track is wide enough for a cut in the GDS
    join_tracks $x [expr {max(0.5, min(2.0, $px1 - $px0))}] [list [track $row_pair up:$net]] [list [expr {($py0 + $py1) / 2.0}]]
    lassign [dict get $d strip] sx0 sy0 sx1 sy1
    set x [expr {($sx0 + $sx1) / 2.0}]
    set y [expr {($sy0 + $sy1) / 2.0}]
    if {[string match base* $name]} {
        join_tracks $x 0.48 [list [track $row_switch down:vss]] [list $y]
    } else {
        set b [lsearch {step0 step1 step2 full} [lindex [split $name _] 0]]
        join_tracks $x 0.48 [list [track $row_switch up:bottom${b}_$side] [track $row_keeper up:bottom${b}_$side]] [list $y]
    }
}
foreach side {p n} net {dp dn} {
    label_at $net m3 [expr {$side eq "p" ? [lindex [track $row_pair up:$net] 0] + 0.5 : [lindex [track $row_pair up:$net] 2] - 0.5}] [expr {([lindex [track $row_pair up:$net] 1] + [lindex [track $row_pair up:$net] 3]) / 2.0}]
}
foreach net {gp gn} {
    set t [track $row_pair up:$net]
    label_at $net m3 [expr {$net eq "gp" ? [lindex $t 0] + 0.5 : [lindex $t 2] - 0.5}] [expr {([lindex $t 1] + [lindex $t 3]) / 2.0}]
}

# bank controls in the middle
set buffer_rows [list $row_buffer_n $row_buffer_p]
set slot -13
foreach b {0 1 2 3} {
    join_tracks $slot 0.8 [concat [tracks_of $buffer_rows up:select$b] [list [track $row_switch down:select$b] [track $row_keeper down:select$b]]]
    set slot [expr {$slot + 2}]
}
foreach b {0 1 2 3} {
    join_tracks $slot 0.8 [concat [tracks_of $buffer_rows up:middle$b] [tracks_of $buffer_rows down:middle$b]]
    set slot [expr {$slot + 2}]
}
foreach input {cl0 cl1 cl2} {
    join_tracks $slot 0.8 [list [track $row_buffer_n up:$input] [track $row_buffer_p down:$input]]
    set t [track $row_buffer_n up:$input]
    label_at $input m3 [expr {[lindex $t 2] - 0.5}] [expr {([lindex $t 1] + [lindex $t 3]) / 2.0}]
    set slot [expr {$slot + 2}]
}
join_tracks $slot 0.8 [list [track $row_switch up:full_b_pair] [track $row_mode up:full_b_pair] [track $row_mode down:full_b_pair]]

# loads
foreach side {p n} sign {-1 1} net {dp dn} {
    set drain_pad [head_pad $rl($side) bottom]
    join_tracks [expr {$sign < 0 ? [lindex $drain_pad 2] - 1.5 : [lindex $drain_pad 0] + 1.5}] 2.0 [list $drain_pad [track $row_pair up:$net]]
    set x [expr {$sign < 0 ? [dict get $rl($side) x0] - 1.5 : [dict get $rl($side) x1] + 1.5}]
    join_tracks $x 0.8 [list [head_pad $rl($side) top] [head_pad $rle($side) bottom] [track $row_mode up:load_$side]]
    set vdd_pad($side) [head_pad $rle($side) top]
}

# inner nets kept by name in the extraction
foreach net {xa_p xb_p xa_n xb_n} { net_label $net [track $row_cascode down:$net] }
foreach net {source_p source_n} { net_label $net [track $row_cascode up:$net] }
foreach net {vcas vcasb vbn reference} { net_label $net [track $row_bias_n up:$net] }

# SUPPLIES AND MODE PIN
# Columns outside everything; each row's supply track runs out to both sides.
select top cell
lassign [select bbox] bx0 by0 bx1 by1
select clear
set outer_left [expr {[real $bx0] - 3}]
set outer_right [expr {[real $bx1] + 3}]
set vss_tracks [concat [tracks_of $all_rows down:vss]]
set vdd_tracks [concat [tracks_of $all_rows down:vdd]]
set full_tracks [concat [tracks_of $all_rows up:full] [tracks_of $all_rows down:full]]
join_tracks $outer_left 2.0 [concat $vss_tracks [list $pad_vss(p)]]
join_tracks $outer_right 2.0 [concat $vss_tracks [list $pad_vss(n)]]
join_tracks [expr {$outer_left - 3}] 2.0 [concat $vdd_tracks [list $vdd_pad(p)]]
join_tracks [expr {$outer_right + 3}] 2.0 [concat $vdd_tracks [list $vdd_pad(n)]]
join_tracks [expr {$outer_left - 6}] 0.8 $full_tracks
set middle_y [expr {([real $by0] + [real $by1]) / 2.0}]
label_at vss m4 $outer_left $middle_y
label_at vdd m4 [expr {$outer_left - 3}] $middle_y
label_at full m4 [expr {$outer_left - 6}] $middle_y

# OUTPUT
# GDS for signoff. The netlist for simulation comes from the same Magic extraction, with
# parallel fingers merged by m, because the loop bench holds 48 cores and cannot carry every
# finger of the extraction that signoff writes.
select top cell
file mkdir build/layout
gds write build/layout/osc_core.gds
cellname rename osc_core osc_core_drawn
flatten osc_core
load osc_core
cd build/layout
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o osc_core.spice
file delete osc_core.ext
quit -noprompt
