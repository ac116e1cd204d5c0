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
device lna_core_half sky130_fd_pr__nfet_01v8 [dict merge $mos {nf 50}]
device lna_core_slice sky130_fd_pr__nfet_01v8 [dict merge $mos {nf 5}]
device lna_core_dummy sky130_fd_pr__nfet_01v8 [dict merge $mos {nf 2}]
device lna_core_switch sky130_fd_pr__nfet_01v8 {w 1 l 0.15 nf 1 guard 0}
device lna_core_riso sky130_fd_pr__res_high_po_0p35 {l 17.8 guard 0}
device lna_core_rbleed sky130_fd_pr__res_high_po_0p35 {l 30 guard 0}
foreach size {30 23 22 21 8} {
    device lna_core_cap$size sky130_fd_pr__cap_mim_m3_1 [list w $size l $size]
}

load lna_core

# transistor rows
# Fingers are on a 0.48 um pitch. The gate pads of neighbouring fingers are
# closer than the poly and li spacing, so every pad row is strapped solid.
set pitch 0.48
set row1 0.0
set row2 5.0
set islands {dummy 0.625 2  half 14.195 50  slice 28.485 5  half 42.775 50  dummy 56.345 2}

proc strip {x nf k} { expr {$x + ($k - $nf / 2.0) * $::pitch} }
proc edge {nf} { expr {(($nf - 1) * $::pitch + 0.77) / 2.0} }
proc pads {nf} { expr {$nf * $::pitch / 2.0 - 0.075} }

proc straps {x1 x2 y {poly 1}} {
    foreach side {1 -1} {
        set a [expr {$y + $side * 1.86}]
        set b [expr {$y + $side * 2.19}]
        if {$poly} { rect poly $x1 [expr {min($a, $b)}] $x2 [expr {max($a, $b)}] }
        set a [expr {$y + $side * 1.94}]
        set b [expr {$y + $side * 2.11}]
        rect li $x1 [expr {min($a, $b)}] $x2 [expr {max($a, $b)}]
        set a [expr {$y + $side * 1.91}]
        set b [expr {$y + $side * 2.35}]
        rect m1 $x1 [expr {min($a, $b)}] $x2 [expr {max($a, $b)}]
    }
}

# strips: row 1 takes even strips low and odd strips high, row 2 the reverse
proc bands {x nf y row} {
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [strip $x $nf $k]
        set even [expr {$k % 2 == 0}]
        if {$row == 1} {
            set span [expr {$even ? {-1.6 -0.62} : {-0.3 1.6}}]
        } else {
            set span [expr {$even ? {0.62 1.6} : {-1.6 0.3}}]
        }
        set y1 [expr {$y + [lindex $span 0]}]
        set y2 [expr {$y + [lindex $span 1]}]
        rect m1 [expr {$sx - 0.13}] [expr {$y1 - 0.06}] [expr {$sx + 0.13}] [expr {$y2 + 0.06}]
        rect via1 [expr {$sx - 0.13}] $y1 [expr {$sx + 0.13}] $y2
    }
}

foreach {kind x nf} $islands {
    set e [edge $nf]
    set p [pads $nf]
    set s [expr {$nf * $pitch / 2.0 + 0.2}]
    foreach y [list $row1 $row2] {
        place lna_core_$kind $x $y
        straps [expr {$x - $p}] [expr {$x + $p}] $y
    }
    if {$kind eq "dummy"} {
        # dummies tied to the ring
        foreach y [list $row1 $row2] {
            rect m1 [expr {$x - $e}] [expr {$y - 2.35}] [expr {$x + $e}] [expr {$y + 2.35}]
            if {$x < 10} {
                rect m1 -1.0 [expr {$y - 0.3}] [expr {$x - $e}] [expr {$y + 0.3}]
            } else {
                rect m1 [expr {$x + $e}] [expr {$y - 0.3}] 57.97 [expr {$y + 0.3}]
            }
        }
        continue
    }
    bands $x $nf $row1 1
    bands $x $nf $row2 2
    rect m2 [expr {$x - $s}] [expr {$row1 - 1.6}] [expr {$x + $s}] [expr {$row1 - 0.62}]
    rect m2 [expr {$x - $s}] [expr {$row1 - 0.3}] [expr {$x + $s}] [expr {$row2 + 0.3}]
    rect m2 [expr {$x - $s}] [expr {$row2 + 0.62}] [expr {$x + $s}] [expr {$row2 + 1.6}]
    if {$kind eq "half"} {
        # gate links at both ends of each M1 half
        foreach end {-1 1} {
            set a [expr {$x + $end * ($e + 0.2)}]
            set b [expr {$x + $end * ($e + 0.52)}]
            rect m1 [expr {min($a, $b)}] [expr {$row1 - 2.35}] [expr {max($a, $b)}] [expr {$row1 + 2.35}]
            straps [expr {min($a, $b, $x)}] [expr {max($a, $b, $x)}] $row1 0
        }
        # gate, src, mid and drain up to their m3 bars
        rect via1 [expr {$x - $p + 0.1}] [expr {$row1 - 2.26}] [expr {$x + $p - 0.1}] [expr {$row1 - 2.0}]
        rect m2 [expr {$x - $s}] [expr {$row1 - 2.45}] [expr {$x + $s}] [expr {$row1 - 2.0}]
        rect via2 [expr {$x - $p + 0.1}] [expr {$row1 - 2.45}] [expr {$x + $p - 0.1}] [expr {$row1 - 2.17}]
        rect via2 [expr {$x - $p + 0.1}] [expr {$row1 - 1.55}] [expr {$x + $p - 0.1}] [expr {$row1 - 0.67}]
        rect via2 [expr {$x - $p + 0.1}] [expr {$row1 + 1.05}] [expr {$x + $p - 0.1}] [expr {$row1 + 3.95}]
        rect m2 [expr {$x - $s}] [expr {$row2 + 0.62}] [expr {$x + $s}] [expr {$row2 + 3.4}]
        rect via2 [expr {$x - $p + 0.1}] [expr {$row2 + 2.65}] [expr {$x + $p - 0.1}] [expr {$row2 + 3.35}]
    }
}

# M2 and MBc share one vcas strap on each side
set slice 28.485
set left [expr {14.195 - [edge 50] - 0.52}]
set right [expr {42.775 + [edge 50] + 0.52}]
straps $left $right $row2 0
rect m1 $left [expr {$row2 - 2.35}] [expr {$left + 0.32}] [expr {$row2 + 2.35}]
rect m1 [expr {$right - 0.32}] [expr {$row2 - 2.35}] $right [expr {$row2 + 2.35}]

# m3 bridges over the slice column: gate, src, mid, drain
set x1 [expr {14.195 - 12.0}]
set x2 [expr {42.775 + 12.0}]
rect m3 $x1 [expr {$row1 - 3.2}] $x2 [expr {$row1 - 2.14}]
rect m3 -3.5 [expr {$row1 - 1.6}] $x2 [expr {$row1 - 0.62}]
rect m3 $x1 [expr {$row1 + 1.0}] $x2 [expr {$row1 + 4.0}]
rect m3 [expr {$x1 - 0.13}] [expr {$row2 + 2.6}] [expr {$x2 + 0.13}] [expr {$row2 + 3.4}]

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
rect via1 [expr {$slice - 0.5}] [expr {$row2 + 2.0}] [expr {$slice + 0.5}] [expr {$row2 + 2.26}]
rect m2 [expr {$slice - 0.5}] [expr {$row2 + 1.95}] [expr {$slice + 0.5}] 11.0

# guard rings, joined by metal 1
ring -1.0 -3.0 57.97 8.0
ring -6.0 -43.0 168.0 64.5
rect m1 -6.0 2.0 -1.0 3.0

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
place lna_core_switch 40.0 -8.0
rect m1 39.855 -7.34 40.145 -6.9
rect m1 39.855 -9.1 40.145 -8.66
rect m1 38.6 -8.4 39.895 -7.6
stack 38.66 -8.34 39.14 -7.66 1 4
rect m4 38.6 -8.4 39.2 -5.4
rect m1 40.105 -8.4 41.2 -7.6
rect m1 40.7 -8.4 41.2 -2.8

# cascode gate: Cvcas and the vcas pull-down
place lna_core_cap30 14.0 28.0
stack 28.045 10.26 28.925 10.94 2 4
rect m4 18.0 10.2 28.985 11.0
rect m4 18.0 10.2 22.0 13.6
rect m3 -0.8 8.0 0.8 13.0
stack -0.74 7.85 0.74 8.15 1 3
place lna_core_switch 24.0 10.6
rect m1 23.855 11.26 24.145 11.7
rect m1 23.855 9.5 24.145 9.94
rect m1 22.6 10.2 23.895 11.0
rect m1 22.6 7.8 23.1 11.0
rect m1 24.105 10.2 25.5 11.0
stack 24.96 10.26 25.44 10.94 1 2
rect m2 24.9 10.2 28.985 11.0

# drain tank: Ctune, C1, C2 and the bleeder
rect m3 42.0 7.6 46.0 10.7
stack 42.06 10.06 45.94 10.64 3 4
rect m4 42.0 10.0 60.0 10.7
rect m4 42.0 10.0 46.0 14.6
place lna_core_cap8 61.5 3.0
rect m4 57.0 6.0 60.0 10.7
rect m3 66.4 -1.2 67.0 7.2
place lna_core_cap21 44.0 24.5
place lna_core_cap23 44.0 50.0
rect m4 54.93 35.0 55.41 36.9
rect m4 50.0 36.3 55.41 36.9
rect m4 50.0 36.3 53.0 39.2
place lna_core_rbleed 61.5 37.0
stack 61.26 52.6 61.74 53.4 1 3
stack 61.26 20.6 61.74 21.4 1 3
rect m3 55.2 20.5 61.8 21.5
rect m3 56.43 40.0 67.0 61.7

# vddrf decoupling: nine 30 um units, bottom plates in one m3 sheet
foreach x {82.93 115.99 149.05} {
    foreach y {-24.8 6.8 38.4} {
        place lna_core_cap30 $x $y
    }
    rect m4 [expr {$x - 5}] -10.3 [expr {$x + 5}] -7.7
    rect m4 [expr {$x - 5}] 21.3 [expr {$x + 5}] 23.9
    rect m4 [expr {$x - 5}] 53.0 [expr {$x + 5}] 56.5
}
rect m3 67.0 -40.0 164.98 53.6
rect m4 72.93 54.5 159.05 56.5

# ports and probed nets
tag gin m4 10.0 -25.0 14.0 -21.0
tag drain m3 42.0 8.6 46.0 10.0
tag rfout m4 50.0 36.3 53.0 36.9
tag src m3 -3.5 -1.6 -2.5 -0.62
tag vddrf m4 100.0 54.5 104.0 56.5
tag gndrf m3 58.0 56.0 62.0 60.0
tag vss m1 -6.2 10.0 -5.8 12.0
tag ibias m4 30.0 -6.2 32.0 -5.4
tag vcas m2 27.985 9.0 28.985 10.0
tag slp m1 23.855 11.26 24.145 11.49
tag hold m1 39.855 -8.89 40.145 -8.66
tag gate m3 10.0 -3.2 12.0 -2.14
tag mid m3 10.0 1.0 12.0 4.0

# write
select top cell
cd $out
cellname delete (UNNAMED)
writeall force
gds write lna_core
quit -noprompt
