duflna stability, 0.1 to 10 GHz
.include spice/duflna.spice
.include spice/lna_die.spice
.include spice/lna_coils.spice
.include bench/package.spice
.include bench/board.spice

vsupply supply 0 {vdd}
vdrive drive 0 0
vport1 in 0 dc 0 ac 1 portnum 1 z0 50
vport2 out 0 dc 0 ac 0 portnum 2 z0 50

.control
sp dec 200 0.1g 10g
let Rbase = 50
wrs2p sp_wide.s2p
.endc
.end
