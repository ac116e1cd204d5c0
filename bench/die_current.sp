lna_die drain current awake
.include spice/lna_die.spice
.include spice/lna_bias.spice
.include spice/lna_core.spice

vsupply supply 0 pwl(0 0 1u {vdd})
vmeter supply drain 0
vsleep sleep 0 0
rsource gin 0 50
rload rfout 0 50
xdie gin drain rfout 0 supply 0 supply 0 sleep rail ngate lna_die

.control
* the drain coil is off the macro, so the meter ties drain to vddrf
save i(vmeter)
tran 10n 5u
meas tran drain_avg avg i(vmeter) from=4u to=5u
let id_ma = 1000 * drain_avg
echo "id_ma = $&id_ma"
.endc
.end
