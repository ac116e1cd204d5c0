duflna s-parameters, 2.3 to 2.5 GHz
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
op
let id_m1_ma = i(vmeter_rf) * 1e3
print id_m1_ma
sp lin 201 2.3g 2.5g
let Rbase = 50
wrs2p sp.s2p
.endc
.end
