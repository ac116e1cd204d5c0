# run from the project root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lna_core.tcl

drc off
snap internal
set out build/layout
file mkdir $out

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc tag {name layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
}

# via stack between two metals, each metal 0.06 beyond the cuts
proc stack {x1 y1 x2 y2 low high} {
    set metals {m1 m2 m3 m4}
    set vias {via1 via2 via3}
    for {set i [expr {$low - 1}]} {$i < $high} {incr i} {
        rect [lindex $metals $i] [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    }
    for {set i [expr {$low - 1}]} {$i < $high - 1} {incr i} {
        rect [lindex $vias $i] $x1 $y1 $x2 $y2
    }
}

proc device {name generator params} {
    load $name
    box values 0 0 0 0
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $params]
}

proc place {name x y {orient 0}} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $name $orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

# p+ guard ring to vss on its centre lines, with metal 1 over the taps
proc ring {x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    sky130::subconn_guard_draw
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect mcon [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]
        rect m1 [expr {$a - 0.2}] [expr {$b - 0.2}] [expr {$c + 0.2}] [expr {$d + 0.2}]
    }
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect mcon [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
        rect m1 [expr {$a - 0.2}] [expr {$b - 0.2}] [expr {$c + 0.2}] [expr {$d + 0.2}]
    }
}

# Every generator draws at the origin, so each device is its own cell and is placed.
set mos {l 0.15 w 3.5 guard 0 topc 1 botc 1 min_allc 0}
set cascode {l 0.5 w 6 guard 0 topc 1 botc 1}
device lna_core_half sky130_fd_pr__nfet_01v8 [dict merge $mos {nf 50}]
device lna_core_slice sky130_fd_pr__nfet_01v8 [dict merge $mos {nf 5}]
device lna_core_dummy sky130_fd_pr__nfet_01v8 [dict merge $mos {nf 2}]
foreach {kind nf} {half 50 slice 5 dummy 2} {
    device lna_core_cascode_$kind sky130_fd_pr__nfet_g5v0d10v5 [dict merge $cascode [list nf $nf]]
}
device lna_core_switch sky130_fd_pr__nfet_g5v0d10v5 {w 1 l 0.5 nf 1 guard 0}
device lna_core_hold_switch sky130_fd_pr__nfet_g5v0d10v5 {w 5 l 0.5 nf 1 guard 0}
device lna_core_riso sky130_fd_pr__res_high_po_0p35 {l 17.8 guard 0}
device lna_core_rbleed sky130_fd_pr__res_high_po_0p35 {l 30 guard 0}
foreach size {30 22 19 16 4} {
    device lna_core_cap$size sky130_fd_pr__cap_mim_m3_1 [list w $size l $size]
}

load lna_core

# transistor rows
# Fingers are on a 0.48 um pitch in row 1 and 0.79 um in the cascode row. The thin gate
# pads of neighbouring fingers are closer than the poly and li spacing, so every pad row
# is strapped solid.
set pitch 0.48
set row1 0.0
set islands {dummy 0.625 2  half 14.195 50  slice 28.485 5  half 42.775 50  dummy 56.345 2}
set slice 28.485

# The cascode row is wider than row 1 and is centred on the slice column, so MBc sits over MB.
# Magic writes the thick-oxide marker (HVI) around its mv diffusion, so none is painted here.
set cascode_pitch 0.79
set row2 6.3
set cascode_islands {dummy -15.96 2  half 5.67 50  slice 28.485 5  half 51.3 50  dummy 72.93 2}

proc strip {x nf k pitch} { expr {$x + ($k - $nf / 2.0) * $pitch} }
proc edge {nf pitch} { expr {($nf * $pitch + 0.29) / 2.0} }
proc pads {nf pitch} { expr {$nf * $pitch / 2.0 - 0.075} }

# gate pad straps of fingers w wide
proc straps {x1 x2 y w {poly 1}} {
    set pad [expr {$w / 2.0 + 0.275}]
    foreach side {1 -1} {
        foreach {layer a b} [list poly -0.165 0.165 li -0.085 0.085 m1 -0.115 0.325] {
            if {$layer eq "poly" && !$poly} { continue }
            set a [expr {$y + $side * ($pad + $a)}]
            set b [expr {$y + $side * ($pad + $b)}]
            rect $layer $x1 [expr {min($a, $b)}] $x2 [expr {max($a, $b)}]
        }
    }
}

# strips: metal 1 and via1 over each strip, in the span of its parity
proc bands {x nf y pitch even odd} {
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [strip $x $nf $k $pitch]
        set span [expr {$k % 2 == 0 ? $even : $odd}]
        set y1 [expr {$y + [lindex $span 0]}]
        set y2 [expr {$y + [lindex $span 1]}]
        rect m1 [expr {$sx - 0.13}] [expr {$y1 - 0.06}] [expr {$sx + 0.13}] [expr {$y2 + 0.06}]
        rect via1 [expr {$sx - 0.13}] $y1 [expr {$sx + 0.13}] $y2
    }
}

# dummies tied to the ring
proc tie {x e y top} {
    rect m1 [expr {$x - $e}] [expr {$y - $top}] [expr {$x + $e}] [expr {$y + $top}]
    if {$x < $::slice} {
        rect m1 -18.03 [expr {$y - 0.3}] [expr {$x - $e}] [expr {$y + 0.3}]
    } else {
        rect m1 [expr {$x + $e}] [expr {$y - 0.3}] 75.0 [expr {$y + 0.3}]
    }
}

# row 1: even strips low (src), odd strips high (mid)
set w [dict get $mos w]
foreach {kind x nf} $islands {
    set e [edge $nf $pitch]
    set p [pads $nf $pitch]
    set s [expr {$nf * $pitch / 2.0 + 0.2}]
    place lna_core_$kind $x $row1
    straps [expr {$x - $p}] [expr {$x + $p}] $row1 $w
    if {$kind eq "dummy"} {
        tie $x $e $row1 2.35
        continue
    }
    bands $x $nf $row1 $pitch {-1.6 -0.62} {-0.3 1.6}
    rect m2 [expr {$x - $s}] [expr {$row1 - 1.6}] [expr {$x + $s}] [expr {$row1 - 0.62}]
    # mid and mbdrain meet the cascode row's sheets between the rows. MBc's sheet
    # overhangs the ends of the M1 halves, so mbdrain widens higher up.
    set joint [expr {$kind eq "slice" ? 3.0 : 2.4}]
    rect m2 [expr {$x - $s}] [expr {$row1 - 0.3}] [expr {$x + $s}] $joint
    if {$kind eq "half"} {
        # gate links at both ends of each M1 half
        foreach end {-1 1} {
            set a [expr {$x + $end * ($e + 0.2)}]
            set b [expr {$x + $end * ($e + 0.52)}]
            rect m1 [expr {min($a, $b)}] [expr {$row1 - 2.35}] [expr {max($a, $b)}] [expr {$row1 + 2.35}]
            straps [expr {min($a, $b, $x)}] [expr {max($a, $b, $x)}] $row1 $w 0
        }
        # gate, src and mid up to their m3 bars
        rect via1 [expr {$x - $p + 0.1}] [expr {$row1 - 2.26}] [expr {$x + $p - 0.1}] [expr {$row1 - 2.0}]
        rect m2 [expr {$x - $s}] [expr {$row1 - 2.45}] [expr {$x + $s}] [expr {$row1 - 2.0}]
        rect via2 [expr {$x - $p + 0.1}] [expr {$row1 - 2.45}] [expr {$x + $p - 0.1}] [expr {$row1 - 2.17}]
        rect via2 [expr {$x - $p + 0.1}] [expr {$row1 - 1.55}] [expr {$x + $p - 0.1}] [expr {$row1 - 0.67}]
        rect via2 [expr {$x - $p + 0.1}] [expr {$row1 + 1.05}] [expr {$x + $p - 0.1}] [expr {$row1 + 2.3}]
    }
}

# row 2: even strips high (drain), odd strips low (mid)
set w [dict get $cascode w]
set reach [expr {$w / 2.0 - 0.15}]
set top [expr {$w / 2.0 + 0.6}]
set ends {}
foreach {kind x nf} $cascode_islands {
    set e [edge $nf $cascode_pitch]
    set p [pads $nf $cascode_pitch]
    set s [expr {$nf * $cascode_pitch / 2.0 + 0.2}]
    place lna_core_cascode_$kind $x $row2
    straps [expr {$x - $p}] [expr {$x + $p}] $row2 $w
    if {$kind eq "dummy"} {
        tie $x $e $row2 $top
        continue
    }
    bands $x $nf $row2 $cascode_pitch [list 0.62 $reach] [list -$reach 0.3]
    set joint [expr {$kind eq "slice" ? 2.7 : 2.4}]
    rect m2 [expr {$x - $s}] $joint [expr {$x + $s}] [expr {$row2 + 0.3}]
    if {$kind eq "slice"} {
        rect m2 [expr {$x - $s}] [expr {$row2 + 0.62}] [expr {$x + $s}] [expr {$row2 + $reach}]
    } else {
        # drain over the top strap to its m3 bar
        rect m2 [expr {$x - $s}] [expr {$row2 + 0.62}] [expr {$x + $s}] [expr {$row2 + $top + 1.05}]
        rect via2 [expr {$x - $p + 0.1}] [expr {$row2 + $top + 0.3}] [expr {$x + $p - 0.1}] [expr {$row2 + $top + 1.0}]
        lappend ends [expr {$x - $e - 0.52}] [expr {$x + $e + 0.52}]
    }
}

# M2 and MBc share one vcas strap on each side
set left [tcl::mathfunc::min {*}$ends]
set right [tcl::mathfunc::max {*}$ends]
straps $left $right $row2 $w 0
rect m1 $left [expr {$row2 - $top}] [expr {$left + 0.32}] [expr {$row2 + $top}]
rect m1 [expr {$right - 0.32}] [expr {$row2 - $top}] $right [expr {$row2 + $top}]

# m3 bridges over the slice column: gate, src, mid, drain
set x1 [expr {14.195 - 12.0}]
set x2 [expr {42.775 + 12.0}]
rect m3 $x1 [expr {$row1 - 3.2}] $x2 [expr {$row1 - 2.14}]
rect m3 -3.5 [expr {$row1 - 1.6}] $x2 [expr {$row1 - 0.62}]
rect m3 $x1 [expr {$row1 + 1.0}] $x2 [expr {$row1 + 2.35}]
rect m3 $left [expr {$row2 + $top + 0.25}] $right [expr {$row2 + $top + 1.05}]

# MB gate (ibias) down, MB source (vss) to the ring
rect via1 [expr {$slice - 1.1}] [expr {$row1 - 2.26}] [expr {$slice - 0.1}] [expr {$row1 - 2.0}]
rect m2 [expr {$slice - 1.16}] -4.3 [expr {$slice - 0.04}] [expr {$row1 - 2.0}]
stack [expr {$slice - 1.04}] -4.2 [expr {$slice - 0.16}] -3.6 2 4
rect m2 [expr {$slice + 0.24}] -3.19 [expr {$slice + 1.16}] [expr {$row1 - 0.62}]
rect via1 [expr {$slice + 0.3}] -3.13 [expr {$slice + 1.1}] -2.87

# MBc drain (ibias) up to the m4 spine
stack [expr {$slice - 1.04}] [expr {$row2 + 0.68}] [expr {$slice - 0.16}] [expr {$row2 + 1.54}] 2 4
rect m4 [expr {$slice - 1.1}] -6.2 [expr {$slice - 0.1}] [expr {$row2 + 1.6}]

# vcas up from the top strap
set pad [expr {$row2 + $w / 2.0 + 0.275}]
rect via1 [expr {$slice - 0.5}] [expr {$pad - 0.025}] [expr {$slice + 0.5}] [expr {$pad + 0.235}]
rect m2 [expr {$slice - 0.5}] [expr {$pad - 0.075}] [expr {$slice + 0.5}] 14.6

# guard rings, joined by metal 1
ring -18.03 -3.0 75.0 11.6
ring -23.0 -43.0 187.5 60.5
rect m1 -23.0 2.0 -18.03 3.0

# gate feed: Cb, R_iso, Cmb and the ibias pull-down
place lna_core_cap30 14.0 -22.0
rect m3 3.0 -7.0 25.0 -2.14
place lna_core_riso 34.0 -19.0
stack 33.76 -8.6 34.24 -8.1 1 4
stack 33.76 -29.4 34.24 -28.6 1 3
rect m3 29.5 -29.46 34.3 -28.54
place lna_core_cap22 50.0 -21.0
rect m4 27.385 -6.2 50.0 -5.4
rect m4 33.7 -8.66 34.3 -5.4
rect m4 46.0 -10.6 50.0 -5.4
rect m3 45.0 -43.2 55.0 -32.0
stack 45.0 -43.15 55.0 -42.85 1 3
place lna_core_hold_switch 40.0 -8.0
rect m1 38.6 -8.4 39.72 -7.6
stack 38.66 -8.34 39.14 -7.66 1 4
rect m4 38.6 -8.4 39.2 -5.4
rect m1 40.28 -8.4 41.2 -7.6
rect m1 40.7 -8.4 41.2 -2.8

# cascode gate: Cvcas and the vcas pull-down
place lna_core_cap30 14.0 31.6
stack 28.045 13.86 28.925 14.54 2 4
rect m4 18.0 13.8 28.985 14.6
rect m4 18.0 13.8 22.0 17.2
rect m3 -0.8 11.6 0.8 16.6
stack -0.74 11.45 0.74 11.75 1 3
place lna_core_switch 24.0 14.2
rect m1 23.855 14.86 24.145 15.3
rect m1 23.855 13.1 24.145 13.54
rect m1 22.6 13.8 23.72 14.6
rect m1 22.6 11.4 23.1 14.6
rect m1 24.28 13.8 25.5 14.6
stack 24.96 13.86 25.44 14.54 1 2
rect m2 24.9 13.8 28.985 14.6

# drain tank: Ctune, C1, C2 and the bleeder
rect m3 42.0 [expr {$row2 + $top + 0.25}] 46.0 14.3
stack 42.06 13.66 45.94 14.24 3 4
rect m4 42.0 13.6 82.0 14.3
rect m4 42.0 13.6 46.0 18.2
place lna_core_cap4 83.0 12.0
rect m4 81.0 11.0 82.0 14.3
rect m3 85.9 9.8 86.5 14.2
place lna_core_cap16 44.0 25.6
place lna_core_cap19 45.5 44.8
rect m4 52.43 33.0 52.91 36.5
place lna_core_rbleed 61.5 40.6
stack 61.26 56.2 61.74 57.0 1 3
stack 61.26 24.2 61.74 25.0 1 3
rect m3 50.5 24.1 61.8 25.1
rect m3 51.5 43.6 86.5 50.0
rect m3 60.7 43.6 62.3 57.06

# vddrf decoupling: nine 30 um units, bottom plates in one m3 sheet
foreach x {102.43 135.49 168.55} {
    foreach y {-24.8 6.8 38.4} {
        place lna_core_cap30 $x $y
    }
    rect m4 [expr {$x - 5}] -10.3 [expr {$x + 5}] -7.7
    rect m4 [expr {$x - 5}] 21.3 [expr {$x + 5}] 23.9
    rect m4 [expr {$x - 5}] 53.0 [expr {$x + 5}] 56.5
}
rect m3 86.5 -40.0 184.48 53.6
rect m4 92.43 54.5 178.55 56.5

# bias nets down to the bottom edge on metal 5
# slp and hold leave their gates on metal 1, and slp climbs to metal 4 beside Cvcas
# because metal 3 must stay 1.34 um from a MIM
proc column {x1 x2 top} {
    rect m5 $x1 -43.2 $x2 $top
}

# vcas and slp come down to the cascode row only and cross it to the right of Cmb, because
# straight down they lay 15 fF from Cb's gin plate to AC ground, which cost 1.3 dB of S11
# and 0.2 dB of S21. The jogs run between the mid bar and the row's top strap, clear of
# every RF bar, and 1.6 um apart.
rect via4 19.4 15.0 20.6 16.2
rect m5 19.2 2.5 20.8 16.4
rect m5 19.2 2.5 65.8 4.1
column 64.2 65.8 4.1

stack 23.64 15.3 24.36 15.95 1 2
rect m1 23.77 15.0 24.23 15.4
rect m2 23.58 15.24 31.66 15.86
stack 31.0 15.2 31.6 15.8 2 4
rect m4 23.4 15.0 31.66 16.1
rect via4 23.4 15.0 24.6 16.2
rect m5 23.2 5.7 24.8 16.4
rect m5 23.2 5.7 69.8 7.3
column 68.2 69.8 7.3

rect via4 30.6 -6.4 31.8 -5.2
column 30.4 32.0 -5.0

rect m1 39.77 -11.7 40.23 -10.66
rect m1 35.3 -11.7 40.23 -11.24
stack 35.5 -12.0 36.1 -11.4 1 4
rect via4 35.2 -12.4 36.4 -11.2
column 35.0 36.6 -11.0

# ports and probed nets
tag gin m4 10.0 -25.0 14.0 -21.0
tag drain m3 42.0 11.8 46.0 13.2
tag rfout m4 52.43 34.0 52.91 35.0
tag src m3 -3.5 -1.6 -2.5 -0.62
tag vddrf m4 119.5 54.5 123.5 56.5
tag gndrf m3 64.0 46.0 68.0 50.0
tag vss m1 -23.2 10.0 -22.8 12.0
tag ibias m4 30.0 -6.2 32.0 -5.4
tag vcas m2 27.985 12.0 28.985 13.0
tag slp m1 23.855 14.86 24.145 15.09
tag hold m1 39.855 -10.88 40.145 -10.7
tag gate m3 10.0 -3.2 12.0 -2.14
tag mid m3 10.0 1.0 12.0 2.35
tag mbdrain m2 27.985 1.9 28.985 2.6

# write
select top cell
cd $out
cellname delete (UNNAMED)
writeall force
gds write lna_core
quit -noprompt
