source layout/draw.tcl
source build/layout/osc_core.labels.tcl
source build/layout/clock_buffer.labels.tcl

# port label in the schematic's pin order
set ports {vdd vss iref full cl2 cl1 cl0 xa xb clk}

# SETUP
set topcell bobreso
set buffer_gap 3.0
set line_height 0.5
set pad_width 2.0

file delete -force build/layout/bobreso.gds build/layout/bobreso.lef build/layout/bobreso.spice
gds readonly true
gds read build/layout/osc_core.gds
gds read build/layout/clock_buffer.gds
cellname create $topcell
load $topcell
snap internal

proc pin {cell name} {
    global pin
    return [lrange $pin($cell,$name) 1 4]
}
# pin drawn in the top cell, with its label over the whole of it, which the LEF takes as the pin
proc pin_shape {name layer x0 y0 x1 y1} {
    global ports
    rect $layer $x0 $y0 $x1 $y1
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make [expr {[lsearch $ports $name] + 1}]
}
proc middle {rect} {
    lassign $rect - y0 - y1
    return [expr {($y0 + $y1) / 2.0}]
}

# PLACEMENT
# The core keeps its own coordinates. The buffer sits east of it with inp level with the gn
# track, which carries dp once the gates are crossed, so both drains run straight east.
lassign $bounds(osc_core) core_x0 core_y0 core_x1 core_y1
lassign $bounds(clock_buffer) buffer_x0 buffer_y0 buffer_x1 buffer_y1
set gn [pin osc_core gn]
set shift_x [expr {$core_x1 + $buffer_gap - $buffer_x0}]
set shift_y [expr {[middle $gn] - [middle [pin clock_buffer inp]]}]
box values 0 0 0 0
getcell osc_core child 0 0 parent 0 0
box values 0 0 0 0
getcell clock_buffer child 0 0 parent [grid $shift_x] [grid $shift_y]
proc buffer_pin {name} {
    global shift_x shift_y
    lassign [pin clock_buffer $name] x0 y0 x1 y1
    return [list [expr {$x0 + $shift_x}] [expr {$y0 + $shift_y}] [expr {$x1 + $shift_x}] [expr {$y1 + $shift_y}]]
}
set west $core_x0
set east [expr {$buffer_x1 + $shift_x}]
set south [expr {min($core_y0, $buffer_y0 + $shift_y)}]
set north [expr {max($core_y1, $buffer_y1 + $shift_y)}]

# GATE CROSSING
# Two met4 straps just east of the pair row's tracks: dp up to gn, dn up to gp.
set dp [pin osc_core dp]
set dn [pin osc_core dn]
set gp [pin osc_core gp]
set row_end [expr {max([lindex $dp 2], [lindex $dn 2], [lindex $gp 2], [lindex $gn 2])}]
set strap_dp [expr {$row_end + 2.0}]
set strap_dn [expr {$strap_dp + 2.0}]
proc end_of {track} {
    lassign $track - y0 x1 y1
    return [list [expr {$x1 - 0.5}] $y0 $x1 $y1]
}
join_tracks $strap_dp 0.8 [list [end_of $dp] [end_of $gn]]
join_tracks $strap_dn 0.8 [list [end_of $dn] [end_of $gp]]

# DRAINS TO THE BUFFER
# Both lines are as wide as the buffer's inputs. The dn line steps up to inn just before the
# buffer, clear of the dp line above it.
set inp [buffer_pin inp]
set inn [buffer_pin inn]
set dp_y [middle $gn]
set dn_y [middle $dn]
set half [expr {$line_height / 2.0}]
rect m3 [expr {$strap_dp - 0.45}] [expr {$dp_y - $half}] [expr {[lindex $inp 0] + 0.5}] [expr {$dp_y + $half}]
set step_x [expr {[lindex $inn 0] - 1.5}]
rect m3 [expr {$strap_dn - 0.45}] [expr {$dn_y - $half}] [expr {$step_x + $line_height}] [expr {$dn_y + $half}]
rect m3 $step_x [expr {min($dn_y, [middle $inn]) - $half}] [expr {$step_x + $line_height}] [expr {max($dn_y, [middle $inn]) + $half}]
rect m3 $step_x [expr {[middle $inn] - $half}] [expr {[lindex $inn 0] + 0.5}] [expr {[middle $inn] + $half}]
net_label dp [list [expr {$strap_dp + 1}] [expr {$dp_y - $half}] [lindex $inp 0] [expr {$dp_y + $half}]]
net_label dn [list [expr {$strap_dn + 1}] [expr {$dn_y - $half}] $step_x [expr {$dn_y + $half}]]

# BUFFER SUPPLIES
# The buffer's rails run west onto the core's outer columns on its east side. Those carry no
# label: vdd is outermost, with the track ends 0.05 beyond it, and vss lies inside it at the
# pitch of the labelled pair on the west side.
lassign [pin osc_core vdd] cx0 - cx1 -
set column_width [expr {$cx1 - $cx0}]
set supply_x(vdd) [expr {$core_x1 - 0.05 - $column_width / 2.0}]
set supply_x(vss) [expr {$supply_x(vdd) - ([lindex [pin osc_core vss] 0] - $cx0)}]
foreach net {vdd vss} {
    set rail [buffer_pin $net]
    join_tracks $supply_x($net) [expr {$column_width - 0.2}] [list [list [lindex $rail 0] [lindex $rail 1] [expr {[lindex $rail 0] + 0.5}] [lindex $rail 3]]]
}

# PADS
# xa runs west to the edge. xb runs east into the gap before the buffer, then down past the
# buffer's bottom and east to the edge.
set half_pad [expr {$pad_width / 2.0}]
set xa [pin osc_core xa]
set y [middle $xa]
rect m3 $west [expr {$y - $half_pad}] [lindex $xa 2] [expr {$y + $half_pad}]
pin_shape xa m3 $west [expr {$y - $half_pad}] [expr {$west + 2.0}] [expr {$y + $half_pad}]
set xb [pin osc_core xb]
set x [expr {$core_x1 + $buffer_gap / 2.0}]
set high [middle $xb]
set low [expr {$buffer_y0 + $shift_y - 2.0 - $half_pad}]
set upper [list [expr {$x - 0.5}] [expr {$high - $half_pad}] [expr {$x + 0.5}] [expr {$high + $half_pad}]]
set lower [list [expr {$x - 0.5}] [expr {$low - $half_pad}] $east [expr {$low + $half_pad}]]
rect m3 [lindex $xb 0] [lindex $upper 1] [lindex $upper 2] [lindex $upper 3]
join_tracks $x 1.0 [list $upper $lower]
pin_shape xb m3 [expr {$east - 2.0}] [lindex $lower 1] $east [lindex $lower 3]

# CONTROL PINS
# iref drops on met4 to the south edge. Each cl track runs east past the core's columns and
# rises on met4 to the north edge.
set iref [pin osc_core iref]
set x [expr {[lindex $iref 2] - 0.5}]
join_tracks $x 0.8 [list [end_of $iref]] [list $south]
pin_shape iref m4 [expr {$x - 0.4}] $south [expr {$x + 0.4}] [expr {$south + 2.0}]
set x [expr {[lindex [pin osc_core cl0] 2] + 1.4}]
foreach net {cl0 cl1 cl2} {
    join_tracks $x 0.8 [list [end_of [pin osc_core $net]]] [list $north]
    pin_shape $net m4 [expr {$x - 0.4}] [expr {$north - 2.0}] [expr {$x + 0.4}] $north
    set x [expr {$x + 2.0}]
}

# SUPPLY, MODE AND CLOCK PINS
# The core's outer met4 columns on its west side are the supply and mode pins.
foreach net {vdd vss full} {
    pin_shape $net m4 {*}[pin osc_core $net]
}
lassign [buffer_pin clk] x0 y0 x1 y1
pin_shape clk m3 [expr {$x1 - 2.0}] $y0 $x1 $y1

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/bobreso.gds
lef write build/layout/bobreso.lef -hide
write_netlist bobreso build/layout
quit -noprompt
