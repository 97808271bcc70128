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

# the n-side track keeps away from its p-side twin, which it would couple differentially; a
# layout may set other gaps in track_gaps
proc track_gap {net} {
    global track_gaps
    if {[info exists track_gaps] && [dict exists $track_gaps $net]} { return [dict get $track_gaps $net] }
    return [expr {$net in {dn source_n} ? 1.5 : 0}]
}

# order, where given, lists the nets of the upper tracks from the ring outwards; nets it leaves
# out follow in their own order
proc mos_row {units x0 yc gap {gate_side top} {order {}}} {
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
    if {[llength $order]} {
        set first [lmap net $order {expr {"up:$net" in $above ? "up:$net" : [continue]}}]
        set above [concat $first [lmap key $above {expr {$key in $first ? [continue] : $key}}]]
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

    # UNIT WIRING
    set landing [dict create]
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
            dict lappend landing $side:$net $sx0 $sx1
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
        set key [expr {$gate_side eq "top" ? "up" : "down"}]:$gate
        lassign [dict get $tracks $key] - ty0 - ty1
        dict lappend landing $key $gx0 $gx1
        rect m2 $gx0 [expr {min($riser_low, $ty0)}] $gx1 [expr {max($riser_high, $ty1)}]
        via2 [expr {$gx0 + 0.04}] [expr {$ty0 + 0.07}] [expr {$gx1 - 0.04}] [expr {$ty1 - 0.07}]
    }

    # A layout that sets short_tracks cuts each track to the straps and risers that land on it.
    # Columns that join it later stretch it again as far as they need.
    global short_tracks
    if {[info exists short_tracks] && $short_tracks} {
        dict for {key t} $tracks {
            if {![dict exists $landing $key]} continue
            set ends [lsort -real [dict get $landing $key]]
            dict set tracks $key [list [lindex $ends 0] [lindex $t 1] [lindex $ends end] [lindex $t 3]]
        }
    }
    dict for {net t} $tracks { rect m3 {*}$t }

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

# x centre of a pad or track {x0 y0 x1 y1}
proc pad_x {pad} { return [expr {([lindex $pad 0] + [lindex $pad 2]) / 2.0}] }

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

# matched pair interleaved a b b a, each side in groups that share the fingers of spec;
# a and b are {name drain source gate}, and every group is named after its side with its index
proc interleaved {type spec groups a b} {
    lassign $spec w l nf
    set fingers [share $nf $groups]
    set finger [expr {$w / double($nf)}]
    set index [dict create a 0 b 0]
    set result {}
    for {set i 0} {$i < $groups / 2} {incr i} {
        foreach side {a b b a} {
            lassign [set $side] name drain source gate
            set k [dict get $index $side]
            dict incr index $side
            lappend result [list $name$k $type $finger $l [lindex $fingers $k] $drain $source $gate]
        }
    }
    return $result
}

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
proc stack_row {units x floor {gate_side top} {order {}}} {
    global gap
    set yc [expr {$floor + [depth_below $units $gate_side]}]
    return [mos_row $units [expr {$x - [row_width $units $gap] / 2.0}] $yc $gap $gate_side $order]
}
proc track {row key} { return [dict get $row tracks $key] }

# NETLIST
# Flattens the cell and writes Magic's C-only extraction of it to folder, with parallel fingers
# merged by m.
proc write_netlist {cell folder} {
    cellname rename $cell ${cell}_drawn
    flatten $cell
    load $cell
    set here [pwd]
    file mkdir $folder
    cd $folder
    extract do local
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice merge conservative
    ext2spice -o $cell.spice
    file delete $cell.ext
    cd $here
}
