duflna supply current with SLEEP high
.include spice/duflna.spice
.include spice/lna_die.spice
.include spice/lna_coils.spice
.include bench/package.spice
.include bench/board.spice

vsupply supply 0 {vdd}
vdrive drive 0 pwl(0 0 1u 0 1.001u {vdd})
rsource in 0 50
rload out 0 50

.control
* starting awake shows that SLEEP cuts a running block, and the current is averaged late so that no node is still discharging
save i(vmeter_rf) i(vmeter_dd)
tran 10n 40u
linearize
let supply_current = i(vmeter_rf) + i(vmeter_dd)
let i_sleep_ua = 1e6 * abs(mean(supply_current[3000,4000]))
echo "i_sleep_ua = $&i_sleep_ua"
.endc
.end
