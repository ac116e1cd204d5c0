duflna s21 against supply, vdd -25 mV and +25 mV
.include spice/duflna.spice
.include spice/lna_die.spice
.include spice/lna_coils.spice
.include bench/package.spice
.include bench/board.spice

vsupply supply_set 0 {vdd}
vstep supply supply_set -0.025
vdrive drive 0 0
vport1 in 0 dc 0 ac 1 portnum 1 z0 50
vport2 out 0 dc 0 ac 0 portnum 2 z0 50

.control
let Rbase = 50
sp lin 21 2.3g 2.5g
wrs2p supply_lo.s2p

alter vstep dc = 0.025
sp lin 21 2.3g 2.5g
wrs2p supply_hi.s2p
.endc
.end
