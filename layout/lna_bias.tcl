# run from the project root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lna_bias.tcl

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

# guard ring on its centre lines, with metal 1 over the taps
proc ring {x1 y1 x2 y2 {kind subconn_guard}} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    sky130::${kind}_draw
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect mcon [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]
        rect m1 [expr {$a - 0.2}] [expr {$b - 0.2}] [expr {$c + 0.2}] [expr {$d + 0.2}]
    }
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect mcon [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
        rect m1 [expr {$a - 0.2}] [expr {$b - 0.2}] [expr {$c + 0.2}] [expr {$d + 0.2}]
    }
}

# n-tap ring with the well filled inside
proc nring {x1 y1 x2 y2 grow kind} {
    rect nwell [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    ring $x1 $y1 $x2 $y2 $kind
}

# contacts and wires, centred on a point or a line
proc v1 {x y} { rect via1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}] }
proc v2 {x y} { rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
proc v3 {x y} { rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
proc hbus {layer x1 x2 y} { rect $layer $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}] }
proc vbar {layer x y1 y2 {half 0.13}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}
# a 0.6 um riser on metal 3 (v2 at both ends) or metal 4 (v3 at both ends) between two heights
proc riser {layer x y1 y2} {
    vbar $layer $x $y1 $y2 0.3
    set via [dict get {m3 v2 m4 v3} $layer]
    $via $x $y1
    $via $x $y2
}

# strip at sx taken sideways to a metal 2 column at cx, then to height to
proc column {sx cx y to} {
    v1 $sx $y
    rect m2 [expr {min($sx, $cx) - 0.13}] [expr {$y - 0.16}] [expr {max($sx, $cx) + 0.13}] [expr {$y + 0.16}]
    vbar m2 $cx $y $to
}

# a small device: strips and gate pad out on metal 2 columns to metal 3 tracks; a track named
# down ends on the ring below, and the sides listed in bare end on metal 2
proc small {cell x y s pad left right gate {bare {}}} {
    place $cell $x $y
    foreach side {left right} sx [list [expr {$x - $s}] [expr {$x + $s}]] cx [list [expr {$x - $s - 0.8}] [expr {$x + $s + 0.8}]] {
        set track [set $side]
        if {$track eq "down"} {
            column $sx $cx $y $::floor
            v1 $cx $::floor
        } else {
            column $sx $cx $y $track
            if {$side ni $bare} { v2 $cx $track }
        }
    }
    v1 $x [expr {$y + $pad}]
    vbar m2 $x [expr {$y + $pad}] $gate
    if {"gate" ni $bare} { v2 $x $gate }
}

# devices
device lna_bias_nunit sky130_fd_pr__nfet_01v8 {w 8 l 1 nf 1 guard 0}
device lna_bias_ncas sky130_fd_pr__nfet_01v8_lvt {w 4 l 0.35 nf 16 guard 0}
device lna_bias_sinkcas sky130_fd_pr__nfet_01v8_lvt {w 4 l 1 nf 4 guard 0}
set punit {w 16 l 8}
device lna_bias_punit sky130_fd_pr__pfet_01v8_lvt [dict merge $punit {nf 1 guard 0}]
device lna_bias_cunit sky130_fd_pr__pfet_01v8_lvt {w 12 l 2 nf 2 guard 0}
device lna_bias_start sky130_fd_pr__nfet_01v8 {w 2 l 1 nf 1 guard 0}
device lna_bias_square_n sky130_fd_pr__nfet_01v8 {w 0.42 l 4 nf 1 guard 0}
device lna_bias_kick sky130_fd_pr__pfet_01v8_lvt {w 0.42 l 5 nf 1 guard 0}
device lna_bias_ready_p sky130_fd_pr__pfet_01v8 {w 0.42 l 4 nf 1 guard 0}
device lna_bias_switch sky130_fd_pr__pfet_01v8 {w 1 l 0.15 nf 1 guard 0}
device lna_bias_square_p sky130_fd_pr__pfet_01v8 {w 1 l 0.5 nf 1 guard 0}
device lna_bias_kick_n sky130_fd_pr__nfet_01v8 {w 1 l 0.15 nf 1 guard 0}
device lna_bias_vcas_reset sky130_fd_pr__nfet_g5v0d10v5 {w 2.5 l 0.5 nf 1 guard 0}
device lna_bias_replica sky130_fd_pr__nfet_g5v0d10v5 {w 4.8 l 0.5 nf 1 guard 0}
device lna_bias_header sky130_fd_pr__pfet_g5v0d10v5 {w 5 l 0.5 nf 30 guard 0}
device lna_bias_pullup sky130_fd_pr__pfet_g5v0d10v5 {w 0.42 l 20 nf 1 guard 0}
device lna_bias_thick_p1 sky130_fd_pr__pfet_g5v0d10v5 {w 1 l 0.5 nf 1 guard 0}
device lna_bias_thick_p2 sky130_fd_pr__pfet_g5v0d10v5 {w 2 l 0.5 nf 1 guard 0}
device lna_bias_thick_n sky130_fd_pr__nfet_g5v0d10v5 {w 0.42 l 0.5 nf 1 guard 0}
device lna_bias_thick_nl sky130_fd_pr__nfet_g5v0d10v5 {w 0.42 l 1 nf 1 guard 0}
device lna_bias_thick_n1 sky130_fd_pr__nfet_g5v0d10v5 {w 1 l 0.5 nf 1 guard 0}
device lna_bias_reset_p sky130_fd_pr__pfet_g5v0d10v5 {w 5 l 0.5 nf 2 guard 0}
# the high_po generator draws any width; only its 1 um strips are used here
device lna_bias_rset sky130_fd_pr__res_high_po_0p35 {w 1 l 14.6 nx 3 guard 0}
device lna_bias_rsleep sky130_fd_pr__res_high_po_0p35 {w 1 l 6 guard 0}
device lna_bias_rlevel sky130_fd_pr__res_high_po_0p35 {w 0.35 l 8 guard 0}
device lna_bias_rvb sky130_fd_pr__res_high_po_0p35 {w 0.35 l 3.5 guard 0}
foreach size {30 22 4} {
    device lna_bias_cap$size sky130_fd_pr__cap_mim_m3_1 [list w $size l $size]
}

load lna_bias

# outline and rings
set width 172.0
set height 152.8
set top [expr {$height - 0.21}]
set right [expr {$width - 0.21}]
ring 0.21 0.21 $right $top
ring 0.21 132.0 $right $top
nring 3.0 96.0 169.0 130.0 0.265 nwell
nring 37.0 13.0 167.0 28.6 0.415 mvnwell

# beta multiplier pair: 1:16 about the diode, with sense and cas_sink at the ends
set yn 137.6
set order {dummy sink wide wide wide wide wide wide wide wide diode wide wide wide wide wide wide wide wide sense dummy}
# ngate sits between vss and the tail source, so that pgate, which lags the rail, sees
# little of it
set buses {vss -3.0 ngate -1.5 source 0.0 nwd 1.5 kick 3.0}
foreach {net dy} $buses { set nbus($net) [expr {$yn + $dy}] }
set i 0
foreach kind $order {
    set x [expr {8.0 + 2.4 * $i}]
    place lna_bias_nunit $x $yn
    set sx [expr {$x - 0.645}]
    set dx [expr {$x + 0.645}]
    switch $kind {
        dummy { rect m1 [expr {$x - 0.76}] [expr {$yn + 3.9}] [expr {$x + 0.76}] [expr {$yn + 4.39}]; v1 $sx $nbus(vss) }
        wide { v1 $sx $nbus(source); v1 $dx $nbus(nwd) }
        diode { v1 $sx $nbus(vss); v1 $dx $nbus(ngate); rect m1 [expr {$dx - 0.115}] [expr {$yn + 3.9}] [expr {$dx + 0.115}] [expr {$yn + 4.39}] }
        sink { v1 $sx $nbus(vss); v1 $dx $nbus(kick) }
        sense { v1 $sx $nbus(vss); v1 $dx $nbus(kick) }
    }
    incr i
}
rect m1 9.92 [expr {$yn + 4.16}] 54.08 [expr {$yn + 4.39}]
hbus m2 0.0 56.9 $nbus(vss)
v1 0.2 $nbus(vss)
hbus m2 12.0 60.5 $nbus(source)
hbus m2 10.0 56.0 $nbus(ngate)
hbus m2 10.0 52.5 $nbus(nwd)
hbus m2 10.8 14.3 $nbus(kick)
hbus m2 54.0 57.8 $nbus(kick)

# pmos mirror: diode D, mirror M and 6x output B in equal units about the centre
set yp 106.0
set phalf [expr {[dict get $punit l] / 2.0 + 0.145}]
set order {dummy B B B D B B B M M B B B D B B B dummy}
# a shield bus on the unit sources (the rail) lies between pgate and ibias
foreach {net dy} {rail -5.0 pgate -3.0 shield -1.0 ibias 1.0 vb 3.0} { set pbus($net) [expr {$yp + $dy}] }
set i 0
foreach kind $order {
    set x [expr {9.0 + 9.0 * $i}]
    place lna_bias_punit $x $yp
    set sx [expr {$x - $phalf}]
    set dx [expr {$x + $phalf}]
    v1 $sx $pbus(rail)
    v1 $sx $pbus(shield)
    switch $kind {
        dummy { rect m1 [expr {$x - $phalf - 0.115}] [expr {$yp + 7.9}] [expr {$x + $phalf + 0.115}] [expr {$yp + 8.435}] }
        B { v1 $dx $pbus(ibias) }
        D { v1 $dx $pbus(pgate); rect m1 [expr {$dx - 0.115}] [expr {$yp + 7.9}] [expr {$dx + 0.115}] [expr {$yp + 8.435}] }
        M { v1 $dx $pbus(vb) }
    }
    incr i
}
rect m1 14.02 [expr {$yp + 8.205}] 156.98 [expr {$yp + 8.435}]
# the 16 um units reach past the ring's 15 um latch-up reach, so a tap strip on the rail runs
# between the pmos and the vcas rows
set yt [expr {$yp + 9.0}]
rect nsubdiff 3.0 [expr {$yt - 0.225}] 169.0 [expr {$yt + 0.225}]
rect nsc 3.3 [expr {$yt - 0.085}] 168.7 [expr {$yt + 0.085}]
rect locali 3.0 [expr {$yt - 0.165}] 169.0 [expr {$yt + 0.165}]
rect mcon 3.3 [expr {$yt - 0.085}] 168.7 [expr {$yt + 0.085}]
rect m1 2.8 [expr {$yt - 0.145}] 169.2 [expr {$yt + 0.145}]
hbus m2 2.8 169.2 $pbus(rail)
v1 3.0 $pbus(rail)
v1 169.0 $pbus(rail)
hbus m2 12.0 158.0 $pbus(shield)
hbus m2 12.0 158.0 $pbus(ibias)
# pgate and vb buses only as long as their taps
hbus m2 25.7 130.4 $pbus(pgate)
hbus m2 21.7 94.4 $pbus(vb)

# vcas source pair with the ready quarters, in nf = 2 units of w = 12
set yc 122.0
set order {dummy D S D S R E D S D S S D S D E R S D S D dummy}
foreach {net dy} {rail -5.0 vcas -3.0 pcas -1.0 ready 1.0 extra 3.0} { set cbus($net) [expr {$yc + $dy}] }
set i 0
foreach kind $order {
    set x [expr {8.0 + 5.2 * $i}]
    place lna_bias_cunit $x $yc
    v1 [expr {$x - 2.29}] $cbus(rail)
    v1 [expr {$x + 2.29}] $cbus(rail)
    switch $kind {
        dummy { rect m1 [expr {$x - 2.405}] [expr {$yc + 5.9}] [expr {$x + 2.405}] [expr {$yc + 6.435}] }
        D { v1 $x $cbus(pcas); rect m1 [expr {$x - 0.115}] [expr {$yc + 5.9}] [expr {$x + 0.115}] [expr {$yc + 6.435}] }
        S { v1 $x $cbus(vcas) }
        R { v1 $x $cbus(ready) }
        E { v1 $x $cbus(extra) }
    }
    incr i
}
rect m1 11.075 [expr {$yc + 6.205}] 114.125 [expr {$yc + 6.435}]
hbus m2 2.8 121.0 $cbus(rail)
v1 3.0 $cbus(rail)
foreach net {vcas pcas ready extra} { hbus m2 10.0 121.3 $cbus($net) }

# cascode strip above the pair: the wide side's cascode, the sink's cascode and the vb resistor
set yk 146.0
foreach {net dy} {low -1.0 high 1.0 gate 3.0} { set kbus($net) [expr {$yk + $dy}] }
set yr 150.6
# sink cascode: sources on the sink, drains on pcas
set xs 15.5
place lna_bias_sinkcas $xs $yk
foreach k {0 1 2 3 4} {
    set x [expr {$xs - 2.58 + 1.29 * $k}]
    v1 $x [expr {$k % 2 == 0 ? $kbus(low) : $kbus(high)}]
}
hbus m2 12.37 18.3 $kbus(low)
hbus m2 13.8 17.0 $kbus(high)
vbar m2 12.5 $nbus(kick) $kbus(low)
# wide side's cascode: sources on nwd, drains on pgate
set xw 30.0
place lna_bias_ncas $xw $yk
for {set k 0} {$k <= 16} {incr k} {
    set x [expr {$xw - 5.12 + 0.64 * $k}]
    v1 $x [expr {$k % 2 == 0 ? $kbus(low) : $kbus(high)}]
}
hbus m2 24.6 35.4 $kbus(low)
hbus m2 24.6 59.13 $kbus(high)
vbar m2 30.0 $nbus(nwd) $kbus(low)
# gates on vb
rect m1 [expr {$xs - 2.415}] [expr {$yk + 2.16}] [expr {$xs + 2.415}] [expr {$yk + 2.39}]
rect m1 [expr {$xw - 4.955}] [expr {$yk + 2.16}] [expr {$xw + 4.955}] [expr {$yk + 2.39}]
rect m1 [expr {$xw - 4.955}] [expr {$yk - 2.39}] [expr {$xw + 4.955}] [expr {$yk - 2.16}]
foreach x [list $xs $xw] {
    v1 $x [expr {$yk + 2.45}]
    vbar m2 $x [expr {$yk + 2.45}] $kbus(gate)
}
hbus m2 13.0 39.03 $kbus(gate)
# vb resistor from vb down to ngate
place lna_bias_rvb 41.65 $yr 90
v1 38.9 $yr
vbar m2 38.9 $kbus(gate) $yr
v1 44.4 $yr
riser m3 44.4 $nbus(ngate) $yr
# pgate down to the start device's track, which runs at the height of nwd
vbar m2 59.0 $nbus(nwd) $kbus(high)
v2 59.0 $nbus(nwd)

# pair, mirror and cascodes joined by metal 3
riser m3 22.0 $pbus(vb) $kbus(gate)
riser m3 26.0 $pbus(pgate) $kbus(high)
riser m3 14.0 $cbus(pcas) $kbus(high)

# small pmos beside the vcas pair, tracks on metal 3
set floor 0.2
set ys 117.5
foreach {net y} {vcas 119.0 ready 123.0 extra 125.0} {
    hbus m3 120.8 [dict get {vcas 152.3 ready 166.6 extra 164.3} $net] $y
    v2 121.0 $y
    set track($net) $y
}
hbus m3 124.0 169.2 127.0
stack 168.8 126.8 169.2 127.2 1 3
small lna_bias_kick 136.0 $ys 2.645 0.53 127.0 128.3 128.3 {right gate}
small lna_bias_ready_p 152.0 $ys 2.145 0.53 127.0 123.0 119.0
small lna_bias_square_p 159.0 $ys 0.395 0.82 127.0 128.3 123.0 right
small lna_bias_switch 165.0 $ys 0.22 0.82 125.0 123.0 128.3 gate
rect m1 164.855 116.2 165.145 116.795
foreach x {139.445 160.195 136.0} {
    v2 $x 128.3
    rect m3 [expr {$x - 0.26}] 128.04 [expr {$x + 0.26}] 129.26
    v3 $x 129.0
}
rect m2 160.065 128.15 165.13 128.45

# rest of the nmos band: tracks on metal 3 above, vss down to the ring
set floor 132.0
foreach {net y x1 x2} {pgate 139.1 57.3 84.1  kick 140.6 57.3 147.6  ready_b 141.4 90.7 160.5  ready 142.2 87.7 130.3  vcas 143.0 95.7 132.3} {
    hbus m3 $x1 $x2 $y
    set band($net) $y
}
v2 57.5 $nbus(kick)
small lna_bias_start 82.0 135.5 0.645 1.275 down 139.1 140.6
small lna_bias_square_n 88.0 135.5 2.145 0.49 down 141.4 142.2
# the replica between its two copies, which are the sense pair
small lna_bias_replica 96.0 135.5 0.395 2.675 132.6 142.2 143.0 left
small lna_bias_replica 100.0 135.5 0.395 2.675 132.6 143.0 143.0 left
small lna_bias_replica 104.0 135.5 0.395 2.675 132.6 142.2 143.0 left
# ready_b held low while the kick is high
small lna_bias_kick_n 128.0 135.5 0.22 0.82 down 141.4 140.6
rect m1 127.855 134.2 128.145 134.795

# vcas reset: four thick units on vcas, gates on an slp track from the slp riser
hbus m3 47.7 152.6 144.5
v3 48.0 144.5
hbus m3 95.7 154.0 $band(vcas)
foreach x {140.0 144.0 148.0 152.0} {
    small lna_bias_vcas_reset $x 135.5 0.395 1.525 down $band(vcas) 144.5
}

# stack node: replica, copies and level resistor
rect m2 94.6 132.45 108.8 132.75
place lna_bias_rlevel 113.5 135.0 90
v1 108.6 135.0
vbar m2 108.6 132.45 135.0
rect m1 117.4 131.8 118.6 135.13

# source resistor between two dummy strips
place lna_bias_rset 69.0 135.3 90
v1 60.0 135.3
rect m2 59.87 135.3 60.13 $nbus(source)
rect m1 59.5 131.8 61.4 133.8
rect m1 76.55 131.8 78.5 137.3
v1 61.0 136.78
v1 77.5 136.78
rect m2 60.87 136.62 77.63 136.94

# ready filter
place lna_bias_cap4 124.0 135.2
stack 122.6 131.8 125.4 132.2 1 3
rect m3 122.54 131.84 125.46 133.0
rect m4 122.5 136.0 123.5 141.65
v3 123.0 $band(ready_b)

# metal 4 between the small pmos and the band
riser m4 130.0 $track(ready) $band(ready)
riser m4 132.0 $track(vcas) $band(vcas)
vbar m4 136.0 128.1 132.3 0.3
stack 135.8 131.8 136.2 132.2 1 4
vbar m4 139.445 128.1 $band(kick) 0.3
v3 139.445 $band(kick)
vbar m4 160.195 94.2 $band(ready_b) 0.3
v3 160.195 $band(ready_b)

# rail decoupling: ten 30 um units, bottom plates in one metal 3 sheet
set columns {19.93 52.99 86.05 119.11 152.17}
foreach x $columns {
    place lna_bias_cap30 $x 45.2
    place lna_bias_cap30 $x 77.8
    rect m4 [expr {$x - 3.0}] 59.5 [expr {$x + 3.0}] 63.5
}
rect m3 4.0 30.0 168.1 93.0
rect m1 0.0 60.0 1.2 62.0
stack 0.2 60.2 1.0 61.8 1 3
rect m3 0.14 60.14 4.0 61.86
rect m1 170.8 60.0 172.0 62.0
stack 171.0 60.2 171.8 61.8 1 3
rect m3 168.0 60.14 171.86 61.86

# rail from the upper row to the mirror rows
foreach x $columns {
    set y2 [expr {$x > 150 ? 127.3 : 117.3}]
    rect m4 [expr {$x - 1.2}] 92.5 [expr {$x + 1.2}] $y2
    stack [expr {$x - 0.2}] [expr {$pbus(rail) - 0.2}] [expr {$x + 0.2}] [expr {$pbus(rail) + 0.2}] 2 4
    if {$x > 150} {
        v3 $x 127.0
    } else {
        stack [expr {$x - 0.2}] [expr {$cbus(rail) - 0.2}] [expr {$x + 0.2}] [expr {$cbus(rail) + 0.2}] 2 4
    }
}

# pins at the top edge and their feeds
rect m4 39.4 [expr {$cbus(vcas) - 0.2}] 40.6 $height
stack 39.8 [expr {$cbus(vcas) - 0.2}] 40.2 [expr {$cbus(vcas) + 0.2}] 2 4
rect m4 55.4 [expr {$pbus(ibias) - 0.2}] 56.6 $height
stack 55.8 [expr {$pbus(ibias) - 0.2}] 56.2 [expr {$pbus(ibias) + 0.2}] 2 4
foreach x {48.0 64.0 160.195} {
    stack [expr {$x - 0.2}] 94.3 [expr {$x + 0.2}] 94.7 2 4
}
rect m4 47.4 94.2 48.6 $height
rect m4 63.4 94.2 64.6 $height

# sleep input: pin, series resistor and filter
rect m4 4.0 0.0 7.0 8.7
place lna_bias_rsleep 5.5 12.0
stack 5.1 7.4 5.9 8.6 1 4
stack 5.1 15.4 5.9 16.6 1 4
rect m4 5.0 15.3 12.0 16.7
place lna_bias_cap22 21.0 14.5
rect m1 15.0 0.0 20.0 1.0
stack 15.2 0.2 19.8 0.8 1 3
rect m3 15.14 0.14 19.86 3.4
rect m4 20.0 15.0 22.0 26.55
rect m4 20.0 26.05 38.6 26.55
rect m3 30.0 25.5 32.9 28.35

# thick logic and header: pmos in the vdd well, nmos below
set floor 0.2
foreach {net y x1 x2} {awake 21.8 66.8 105.6  slp 22.7 47.7 143.0  hold 23.6 63.7 94.3  vdd 24.5 36.8 148.0  rail 25.4 103.0 153.4  sleep_inner 26.3 37.9 90.3  ready_b 27.2 83.7 96.3  vss 28.1 30.0 50.3} {
    hbus m3 $x1 $x2 $y
    set upper($net) $y
}
foreach {net y x1 x2} {sleep_inner 8.0 65.8 90.3  awake 8.9 66.8 92.3  slp 9.8 43.0 112.3  hold 10.7 76.6 94.3  hold_stack 11.6 78.9 83.1  ready_b 12.5 62.0 96.3  rail 13.4 110.6 114.3} {
    hbus m3 $x1 $x2 $y
    set lower($net) $y
}
v3 38.3 $upper(sleep_inner)
stack 36.8 24.3 37.2 24.7 1 3
small lna_bias_pullup 50.0 18.0 10.145 0.53 $upper(sleep_inner) $upper(vdd) $upper(vss)
small lna_bias_thick_p1 66.0 18.0 0.395 0.82 $upper(vdd) $upper(awake) $upper(sleep_inner)
small lna_bias_thick_p2 72.0 18.0 0.395 1.32 $upper(vdd) $upper(slp) $upper(awake)
small lna_bias_thick_p1 78.0 18.0 0.395 0.82 $upper(vdd) $upper(hold) $upper(awake)
small lna_bias_thick_p1 84.0 18.0 0.395 0.82 $upper(vdd) $upper(hold) $upper(ready_b)
small lna_bias_thick_n 66.0 6.0 0.395 0.485 down $lower(awake) $lower(sleep_inner)
small lna_bias_thick_nl 72.0 6.0 0.645 0.485 down $lower(slp) $lower(awake)
small lna_bias_thick_n1 78.0 6.0 0.395 0.775 $lower(hold) $lower(hold_stack) $lower(awake)
small lna_bias_thick_n1 84.0 6.0 0.395 0.775 $lower(hold_stack) down $lower(ready_b)
small lna_bias_thick_n 112.0 6.0 0.395 0.485 $lower(rail) down $lower(slp)
foreach {net x} {sleep_inner 90.0 awake 92.0 hold 94.0 ready_b 96.0 slp 98.0 rail 114.0} {
    vbar m2 $x $lower($net) $upper($net)
    v2 $x $lower($net)
    v2 $x $upper($net)
}
vbar m2 48.0 $upper(slp) 94.7
v2 48.0 $upper(slp)
vbar m2 64.0 $upper(hold) 94.7
v2 64.0 $upper(hold)
# ready_b runs under the vss sheet, clear of the vdd ring strap that it would ride
vbar m2 84.0 $upper(ready_b) 31.6
rect m2 83.87 31.2 160.325 31.6
vbar m2 160.195 31.2 94.7

# header: even strips to vdd, odd strips to the rail
set xh 130.0
place lna_bias_header $xh 18.0
for {set k 0} {$k <= 30} {incr k} {
    set sx [expr {$xh + ($k - 15) * 0.79}]
    set to [expr {$k % 2 == 0 ? $upper(vdd) : $upper(rail)}]
    v1 $sx 18.0
    vbar m2 $sx 18.0 $to
    v2 $sx $to
}
rect m1 118.295 20.705 142.7 20.935
v1 142.4 20.82
vbar m2 142.4 20.82 $upper(slp)
v2 142.4 $upper(slp)

# rail and vdd on metal 4
foreach x {119.11 152.17} {
    rect m4 [expr {$x - 1.2}] [expr {$upper(rail) - 0.3}] [expr {$x + 1.2}] 31.0
    v3 $x $upper(rail)
}
rect m4 146.0 0.0 149.0 24.8
v3 147.5 $upper(vdd)

# reset asleep: pmos between the logic and the header, nmos left of the thick row
# The pmos body is on the rail. Its own well and n-tap ring sit in a hole cut out of the vdd well,
# 2.1 um from it, past the 2 um that wells on different nets need.
box values 100.085um 14.085um 108.615um 25.915um
erase nwell
nring 102.6 16.6 106.1 23.4 0.415 mvnwell
place lna_bias_reset_p 104.0 20.0
foreach sx {103.21 104.79} {
    v1 $sx 20.0
    vbar m2 $sx 20.0 $upper(rail)
    v2 $sx $upper(rail)
}
# ring to the rail on the outer strips
v1 103.21 23.4
v1 104.79 23.4
rect m1 103.375 22.705 105.7 22.935
v1 105.4 22.82
vbar m2 105.4 22.82 $upper(awake)
v2 105.4 $upper(awake)
small lna_bias_thick_n1 43.205 6.0 0.395 0.775 down 94.5 $lower(slp) right
small lna_bias_thick_n 56.305 6.0 0.395 0.485 down 94.5 $lower(slp) right
small lna_bias_thick_n 61.0 6.0 0.395 0.485 down $lower(ready_b) $lower(slp)

# pgate down to the pmos on metal 1 in a rail sleeve
# under the vss sheet pgate is wrapped in local interconnect, metal 1 and metal 2 on the rail,
# which meet the mirror's n-tap ring, since capacitance from pgate to vss costs supply rejection
set xg 104.0
v1 $xg 20.0
vbar m2 $xg 20.0 30.3
v1 $xg 30.3
vbar m1 $xg 30.3 94.3
v1 $xg 94.3
riser m3 $xg 94.5 $pbus(pgate)
rect li [expr {$xg - 1.0}] 29.0 [expr {$xg + 1.0}] 95.0
foreach sx [list [expr {$xg - 0.6}] [expr {$xg + 0.6}]] {
    vbar m1 $sx 29.0 96.0
    rect mcon [expr {$sx - 0.085}] 29.3 [expr {$sx + 0.085}] 94.7
    v1 $sx 32.2
    v1 $sx 93.5
}
rect m2 [expr {$xg - 1.0}] 31.9 [expr {$xg + 1.0}] 93.9

# ngate and kick down from the rows above, on metal 2 under the vss sheet
# ngate drops over the mirror's left dummy, clear of pgate's gates and straps
hbus m2 6.8 10.0 $nbus(ngate)
riser m3 7.0 94.5 $nbus(ngate)
hbus m2 6.8 44.6 94.5
stack 57.3 94.3 57.7 94.7 2 4
vbar m4 57.5 94.5 $band(kick) 0.3
v3 57.5 $band(kick)

# ports
foreach {name x} {vcas 39.4 slp 47.4 ibias 55.4 hold 63.4} {
    tag $name m4 $x [expr {$height - 1.0}] [expr {$x + 1.2}] $height
}
tag vss m1 10.0 [expr {$top - 0.15}] 12.0 [expr {$top + 0.15}]
tag vdd m4 146.0 0.0 149.0 1.0
tag sleep m4 4.0 0.0 7.0 1.0
tag rail m4 85.0 96.0 87.0 98.0
tag pgate m2 30.0 [expr {$pbus(pgate) - 0.25}] 31.0 [expr {$pbus(pgate) + 0.25}]
tag vb m2 30.0 [expr {$pbus(vb) - 0.25}] 31.0 [expr {$pbus(vb) + 0.25}]
tag ngate m2 20.0 [expr {$nbus(ngate) - 0.25}] 21.0 [expr {$nbus(ngate) + 0.25}]
tag nwd m2 33.0 [expr {$kbus(low) - 0.25}] 34.0 [expr {$kbus(low) + 0.25}]
tag sink m2 17.0 [expr {$kbus(low) - 0.25}] 18.0 [expr {$kbus(low) + 0.25}]
tag pcas m2 30.0 120.75 31.0 121.25
tag ready_b m2 90.7 31.2 91.7 31.6

# write
select top cell
cd $out
cellname delete (UNNAMED)
writeall force
gds write lna_bias
quit -noprompt
