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
set xbase 25.2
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
    xmcopy_h {2.02 2 1}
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
    xmpe_o   {8.8 2 2}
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
    xmps_a   {4 2 1}
    xmx      {4 0.15 1}
    xmsw_x   {4 0.15 1}
    xmph_d   {20 0.5 5}
    xmph_o   {12 0.5 3}
    xmph_off {1 0.15 1}
    xrlevel  {0.35 86.3}
    xrhot    {0.35 53.16}
}
set xrptat_segments 4
set xrfull_segments 10
set xrlevel_segments 10
set xrhot_segments 6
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

source layout/draw.tcl

# port label in the schematic's pin order
set ports {vdd vss iref full cl2 cl1 cl0 dp dn gp gn xa xb}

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

# GM BIAS
# The L 2 mirrors sit in two rows, nfet copies either side of their diode and each pfet mirror
# with its diode beside it. xmc is split either side of xma, so that the PTAT pair shares one
# centroid, with dummies of the same finger at both ends of each matched group.
proc bias_unit {name drain source gate} {
    global xbias nfet pfet
    set type [expr {[string match xmp* $name] || $name in {xinv_p xmsense_p xmlevel_p xmshut_p} ? $pfet : $nfet}]
    # the follower of the headroom share has the pair's low threshold
    if {$name eq "xmx"} { set type sky130_fd_pr__nfet_01v8_lvt }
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
lappend units [bias_unit xmsw_x hot_e enabled full_b]
lappend units [bias_unit xmx hot hot_s level]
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
lappend units [bias_unit xmps_a level vdd copy_a]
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
lappend units [bias_unit xmph_off hot vdd full_b]
lappend units [bias_unit xmph_d hot vdd hot]
lappend units [bias_unit xmph_o reference vdd hot]
set row_gm_p [stack_row $units 0 [expr {[row_top $row_gm_core] + $space}]]
set gm_rows [list $row_gm_copy $row_gm_core $row_gm_p]

# PTAT resistor level with the ring of the core row, both ends at its bottom
set gm_core_yc [expr {([dict get $row_gm_core top] + [dict get $row_gm_core bottom]) / 2.0}]
set rptat [series_resistor xbias_xrptat {*}$xbias(xrptat) $xrptat_segments [expr {[dict get $row_gm_core left] - 4 - $xrptat_segments * 1.9}] $gm_core_yc]
# supply share resistor on the other side of the core row, both ends at its bottom
set rfull [series_resistor xbias_xrfull {*}$xbias(xrfull) $xrfull_segments [expr {[dict get $row_gm_core right] + 4}] $gm_core_yc]
# headroom share: level resistor beyond the supply share, follower resistor beyond the PTAT one
set rlevel [series_resistor xbias_xrlevel {*}$xbias(xrlevel) $xrlevel_segments [expr {[dict get $rfull x1] + 4}] $gm_core_yc]
set rhot [series_resistor xbias_xrhot {*}$xbias(xrhot) $xrhot_segments [expr {[dict get $rptat x0] - 4 - $xrhot_segments * 1.9}] $gm_core_yc]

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
set pair_units [concat [list [dummy pdl $xm_model $xm]] [interleaved $xm_model $xm $xm_units {xm_p dp source_p gp} {xm_n dn source_n gn}] [list [dummy pdr $xm_model $xm]]]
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
join_tracks [pad_x $reference_pad] 0.8 [concat [tracks_of [list $row_gm_copy $row_gm_p] up:reference] [tracks_of [list $row_gm_copy $row_gm_p] down:reference] [list $reference_pad [track $row_bias_n up:reference]]]

# gm_bias nets between its rows
set slot -15
foreach net {switched_f switched_h enabled copy_a copy_f full_b gate_a ptat absent fed_r present shut hot} {
    set list {}
    foreach key [list up:$net down:$net] { lappend list {*}[tracks_of $gm_rows $key] }
    join_tracks $slot 0.8 $list
    set slot [expr {$slot + 3}]
}
foreach net {source_e degenerated} end {last first} {
    join_tracks [pad_x [dict get $rptat $end]] 0.8 [concat [tracks_of $gm_rows up:$net] [tracks_of $gm_rows down:$net] [list [dict get $rptat $end]]]
}
set t [track $row_gm_copy up:iref]
label_at iref m3 [expr {[lindex $t 2] - 0.5}] [expr {([lindex $t 1] + [lindex $t 3]) / 2.0}]
foreach net {fed_ra reference} end {first last} {
    join_tracks [pad_x [dict get $rfull $end]] 0.8 [concat [tracks_of $gm_rows up:$net] [tracks_of $gm_rows down:$net] [list [dict get $rfull $end]]]
}
set pad [dict get $rlevel first]
join_tracks [pad_x $pad] 0.8 [concat [tracks_of $gm_rows up:level] [tracks_of $gm_rows down:level] [list $pad]]
set pad [dict get $rlevel last]
join_tracks [pad_x $pad] 0.8 [list [track $row_gm_core down:vss] $pad]
foreach net {hot_s hot_e} end {first last} {
    join_tracks [pad_x [dict get $rhot $end]] 0.8 [concat [tracks_of $gm_rows up:$net] [tracks_of $gm_rows down:$net] [list [dict get $rhot $end]]]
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
write_netlist osc_core build/layout
quit -noprompt
