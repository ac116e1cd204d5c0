duflna active power
.include spice/duflna.spice
.include spice/lna_die.spice
.include spice/lna_coils.spice
.include bench/package.spice
.include bench/board.spice

vsupply supply 0 {vdd}
rsource in 0 50
rload out 0 50
vdrive drive 0 0

.control
tran 2n 3u
let supply_power = v(supply) * (i(vmeter_rf) + i(vmeter_dd))
meas tran power_avg avg supply_power from=2u to=3u
let power_mw = 1000 * power_avg
echo "power_mw = $&power_mw"
.endc
.end
