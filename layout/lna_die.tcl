# run from the project root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lna_die.tcl

drc off
snap internal
cd build/layout
set grid [cif scale out]

# Everything is given in lna_core's own coordinates and shifted by (dx, dy), so that the die's
# lower left corner is the origin.
set dx 0.0
set dy 0.0

proc um {value} { format %.3fum $value }

proc frame {x1 y1 x2 y2} {
    box values [um [expr {$x1 + $::dx}]] [um [expr {$y1 + $::dy}]] [um [expr {$x2 + $::dx}]] [um [expr {$y2 + $::dy}]]
}

proc rect {layer x1 y1 x2 y2} {
    frame $x1 $y1 $x2 $y2
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    frame $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# the same via stack as in lna_core.tcl, through metal 5
proc stack {x1 y1 x2 y2 low high} {
    set metals {m1 m2 m3 m4}
    set vias {via1 via2 via3}
    for {set i [expr {$low - 1}]} {$i < min($high, 4)} {incr i} {
        rect [lindex $metals $i] [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    }
    for {set i [expr {$low - 1}]} {$i < min($high, 4) - 1} {incr i} {
        rect [lindex $vias $i] $x1 $y1 $x2 $y2
    }
    if {$high == 5} {
        rect via4 [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
        rect m5 [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    }
}

proc microns {values} {
    lmap value $values {expr {round($value * $::grid * 1000) / 1000.0}}
}

proc extent {cell} {
    load $cell
    select top cell
    microns [box values]
}

proc label_box {cell name} {
    load $cell
    findlabel $name
    microns [box values]
}

# leaf blocks, the core by the outer edges of its ring's metal 1
set core {-23.2 -43.2 187.7 60.7}
load lna_core
set bias [extent lna_bias]
foreach name {vcas slp ibias hold vdd sleep rail ngate} {
    set at($name) [label_box lna_bias $name]
}

# Metal 5 columns of lna_core end on its bottom edge at these centres, 1.6 um wide.
set column(vcas) 65.0
set column(slp) 69.0
set column(ibias) 31.2
set column(hold) 35.8

# The bias block sits below the core with its ibias pin under the ibias column, across a
# channel that holds the vss sheet and the jogs of the other three straps.
set core_bottom [lindex $core 1]
set channel 16.0
set bias_x [expr {$column(ibias) - ([lindex $at(ibias) 0] + [lindex $at(ibias) 2]) / 2.0}]
set bias_y [expr {$core_bottom - $channel - [lindex $bias 3]}]
set bias_left [expr {$bias_x + [lindex $bias 0]}]
set bias_right [expr {$bias_x + [lindex $bias 2]}]
set bias_top [expr {$bias_y + [lindex $bias 3]}]
set bias_bottom [expr {$bias_y + [lindex $bias 1]}]

# Coil keep-outs, square and clear of every layer, beside the core and level with the die's
# top edge. Each is the spiral's outer size from the modified Wheeler formula on metal 5, 10 um
# tracks at 2 um, plus a 20 um clear ring (python -m duflna.coil):
#   Lg 7.6 nH, 6 turns, 228.8 um outside, kept 270 um square on the left
#   Ld 4.6 nH, 5 turns, 194.0 um outside, kept 235 um square on the right
set lg_side 270.0
set ld_side 235.0
set top [expr {[lindex $core 3] + 1.3}]
set vss_width 10.0
set vss_right [expr {min([lindex $core 0], $bias_left) - 2.0}]
set vss_left [expr {$vss_right - $vss_width}]
set lg_right [expr {$vss_left - 5.0}]
set lg_left [expr {$lg_right - $lg_side}]
set ld_left [expr {[lindex $core 2] + 5.0}]
set ld_right [expr {$ld_left + $ld_side}]
set bottom [expr {min($top - $lg_side, $top - $ld_side, $bias_bottom - 12.0)}]
set dx [expr {-$lg_left}]
set dy [expr {-$bottom}]

# a stale lna_die.mag would be loaded and drawn over
file delete lna_die.mag
load lna_die
getcell lna_core child 0 0 parent [um $dx] [um $dy]
getcell lna_bias child 0 0 parent [um [expr {$bias_x + $dx}]] [um [expr {$bias_y + $dy}]]
property FIXED_BBOX [join [lmap value [list 0 0 [expr {$ld_right + $dx}] [expr {$top + $dy}]] {expr {round($value / $grid)}}]]

# vss sheet between the two rings, 0.1 um into the bias block's, out to the vss strap
rect m1 $vss_left [expr {$bias_top - 0.1}] [expr {min([lindex $core 2], $bias_right)}] $core_bottom
stack [expr {$vss_left + 0.6}] [expr {$bias_top + 2.0}] [expr {$vss_right - 0.6}] [expr {$core_bottom - 2.0}] 1 5
rect m5 $vss_left $bottom $vss_right [expr {$core_bottom - 1.6}]

# Bias straps: metal 4 up from each pin, a metal 5 jog where the pin and column differ, and
# metal 5 up into the column. slp and vcas jog far to the right, slp lowest because its column
# is the rightmost, and ibias and hold climb on metal 4 under both jogs to levels above them.
foreach name {vcas slp ibias hold} {
    set x($name) [expr {$bias_x + ([lindex $at($name) 0] + [lindex $at($name) 2]) / 2.0}]
}
array set level {slp 0 vcas 1 ibias 2 hold 3}
foreach name {vcas slp ibias hold} {
    set pin_top [expr {$bias_y + [lindex $at($name) 1]}]
    set y [expr {$bias_top + 2.0 + 3.6 * $level($name)}]
    rect m4 [expr {$x($name) - 0.5}] $pin_top [expr {$x($name) + 0.5}] $y
    rect via4 [expr {$x($name) - 0.6}] [expr {$y - 0.6}] [expr {$x($name) + 0.6}] [expr {$y + 0.6}]
    set a [expr {min($x($name), $column($name)) - 0.8}]
    set b [expr {max($x($name), $column($name)) + 0.8}]
    rect m5 $a [expr {$y - 0.8}] $b [expr {$y + 0.8}]
    rect m5 [expr {$column($name) - 0.8}] [expr {$y - 0.8}] [expr {$column($name) + 0.8}] $core_bottom
}

# rail and ngate for the self-test block, pinned on the bias block's own metal under their labels
foreach {name layer} {rail m4 ngate m2} {
    lassign $at($name) x1 y1 x2 y2
    rect $layer [expr {$bias_x + $x1}] [expr {$bias_y + $y1}] [expr {$bias_x + $x2}] [expr {$bias_y + $y2}]
    pin $name $layer [expr {$bias_x + $x1}] [expr {$bias_y + $y1}] [expr {$bias_x + $x2}] [expr {$bias_y + $y2}]
}

# supply and sleep pins down from the bias block's bottom edge
# The pad ring runs vss, vdd, sleep from the left, so a sleep pin left of vdd crosses under the
# vdd strap on metal 4 to end right of it.
foreach name {vdd sleep} {
    set x($name) [expr {$bias_x + ([lindex $at($name) 0] + [lindex $at($name) 2]) / 2.0}]
    set pin_bottom($name) [expr {$bias_y + [lindex $at($name) 1]}]
}
set end(vdd) $x(vdd)
set end(sleep) [expr {max($x(sleep), $x(vdd) + 14.0)}]
foreach name {vdd sleep} width {10.0 6.0} drop {2.3 6.0} {
    set y [expr {$bias_bottom - $drop}]
    rect m4 [expr {$x($name) - 1.0}] [expr {$y - 0.6}] [expr {$x($name) + 1.0}] [expr {$pin_bottom($name) + 0.2}]
    rect m4 [expr {min($x($name), $end($name)) - 1.0}] [expr {$y - 0.6}] [expr {max($x($name), $end($name)) + 1.0}] [expr {$y + 0.6}]
    rect via4 [expr {$end($name) - 0.6}] [expr {$y - 0.6}] [expr {$end($name) + 0.6}] [expr {$y + 0.6}]
    rect m5 [expr {$end($name) - $width / 2}] $bottom [expr {$end($name) + $width / 2}] [expr {$y + 0.8}]
    pin $name m5 [expr {$end($name) - $width / 2}] $bottom [expr {$end($name) + $width / 2}] [expr {$bottom + 6.0}]
}
pin vss m5 $vss_left $bottom $vss_right [expr {$bottom + 6.0}]

# pad nets up to the top edge
# src from the left end of its metal 3 bar, over Cvcas
stack -3.44 -1.54 -2.56 -0.68 3 4
rect m4 -3.7 -1.8 -2.3 -0.4
rect via4 -3.6 -1.7 -2.4 -0.5
rect m5 -6.0 -2.0 0.0 $top
rect m5 -9.0 [expr {$top - 6.0}] 3.0 $top
pin src m5 -9.0 [expr {$top - 6.0}] 3.0 $top

# gndrf from the metal 3 sheet above the bleeder's ground end
stack 66.5 44.3 73.5 49.3 3 5
rect m5 68.0 44.0 74.0 $top
rect m5 65.0 [expr {$top - 6.0}] 77.0 $top
pin gndrf m5 65.0 [expr {$top - 6.0}] 77.0 $top

# rfout from C2's top plate, along the gap under the gndrf sheet and up beside the decoupling
rect via4 40.0 37.5 50.0 40.5
rect m5 39.8 37.0 94.0 41.0
rect m5 88.0 37.0 94.0 $top
rect m5 85.0 [expr {$top - 6.0}] 97.0 $top
pin rfout m5 85.0 [expr {$top - 6.0}] 97.0 $top

# vddrf from the bar over the decoupling
rect via4 118.0 54.7 124.0 56.3
rect m5 117.6 54.4 124.4 $top
rect m5 115.0 [expr {$top - 6.0}] 127.0 $top
pin vddrf m5 115.0 [expr {$top - 6.0}] 127.0 $top

# coil terminals at the keep-out edges
# gin leaves Cb's top plate to the left, drain leaves the tank bar to the right over the
# decoupling. Both straps are narrow because every square um adds to the tank or the input node,
# and the drain strap is the via's enclosure wide, since over the vddrf plates it sits across Ld.
rect via4 0.0 -26.0 6.0 -20.0
rect m5 $lg_right -26.2 6.2 -19.8
pin gin m5 $lg_right -26.2 [expr {$lg_right + 2.0}] -19.8
rect m4 70.0 13.2 78.0 14.6
rect via4 70.2 13.3 77.8 14.5
rect m5 70.0 13.0 $ld_left 14.8
pin drain m5 [expr {$ld_left - 2.0}] 13.0 $ld_left 14.8

# write
select top cell
save lna_die
gds write lna_die
lef write lna_die -pinonly
quit -noprompt
