duflna start-up from a supply ramp
.include spice/duflna.spice
.include spice/lna_die.spice
.include spice/lna_coils.spice
.include bench/package.spice
.include bench/board.spice

.param ramp=1u
vsupply supply 0 dc 0 pwl(0 0 {ramp} {vdd})
vdrive drive 0 0
rsource in 0 50
rload out 0 50
.csparam supply_set={vdd}

.control
* a fallback transient is no operating point, so optran is switched off and a failed op prints nothing
optran 1 1 1 0 1u 0

* operating point at the corner supply
alter vsupply dc = $&supply_set
op
let id_op = i(vmeter_rf)
set id_op = "$&id_op"

* headroom at the low end of the supply row
alter vsupply dc = $&supply_set - 0.025
op
* every transistor by its full instance name, so that the post step finds each bias device
* whatever its model
set altshow
show m : vds vdsat > headroom.txt

* fast ramp
* the leg's share is read by the post step from show at the last time point, where it finds the
* leg and the reference diode by their nets in the extracted bias
alter vsupply dc = 0
save i(vmeter_rf)
tran 10n 21u
show m : id > ramp_fast.txt
meas tran peak max i(vmeter_rf)
let surge = peak / $id_op
echo "id_peak_ratio = $&surge"
linearize
let id_ramp = mean(i(vmeter_rf)[1600,2100])
let id_ratio = id_ramp / $id_op
echo "id_ratio = $&id_ratio"

* slow ramp
alterparam ramp=1m
reset
save i(vmeter_rf)
tran 1u 1.021m
show m : id > ramp_slow.txt
meas tran peak max i(vmeter_rf)
let surge = peak / $id_op
echo "id_peak_ratio = $&surge"
linearize
let id_ramp = mean(i(vmeter_rf)[1016,1021])
let id_ratio = id_ramp / $id_op
echo "id_ratio = $&id_ratio"
.endc
.end
