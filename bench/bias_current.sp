lna_bias output current into a held mirror gate

vsupply vdd 0 pwl(0 0 1u {vdd})
vsleep sleep 0 0
vgate gate 0 {0.78 + 0}
vmeter ibias gate 0
xbias vdd 0 sleep ibias vcas slp hold rail ngate lna_bias

.control
tran 10n 20u
meas tran current avg i(vmeter) from=16u to=20u
let ibias_ua = current * 1e6
echo "ibias_ua = $&ibias_ua"
.endc
.end
