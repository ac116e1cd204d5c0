duflna whole circuit from a supply ramp, 2.4 GHz tone at two levels
.include spice/duflna.spice
.include spice/lna_coils.spice
.include bench/package.spice
.include bench/board.spice

.param f_tone = 2.4e9
.param t_tone = 3u
.param amp_low = {sqrt(8 * 50 * 1e-3 * pow(10, -30 / 10))}
.param amp_high = {sqrt(8 * 50 * 1e-3 * pow(10, -22 / 10))}

* supply ramp with SLEEP held low
vsupply supply 0 pwl(0 0 1u {vdd})
vdrive drive 0 0

* -30 dBm from t_tone, raised to -22 dBm 480 periods later, in phase
vtone_low emf mid sin(0 {amp_low} {f_tone} {t_tone})
vtone_step mid 0 sin(0 {amp_high - amp_low} {f_tone} {t_tone + 480 / f_tone})
rsource emf in 50
rload out 0 50

* the tone's own curvature sets the step once it starts, so the ramp runs at large steps
.options trtol=1

.control
save v(out) v(src) v(xdut.drain) v(xdut.vcas) v(xdut.xcore.mid) v(xdut.xcore.gate)
tran 1n 3.42u
write function.raw v(out)

* largest voltage across m1 and m2 during the -22 dBm segment
let m1_vds = abs(v(xdut.xcore.mid) - v(src))
let m1_vgs = abs(v(xdut.xcore.gate) - v(src))
let m1_vgd = abs(v(xdut.xcore.gate) - v(xdut.xcore.mid))
let m2_vds = abs(v(xdut.drain) - v(xdut.xcore.mid))
let m2_vgs = abs(v(xdut.vcas) - v(xdut.xcore.mid))
let m2_vgd = abs(v(xdut.vcas) - v(xdut.drain))
meas tran m1_vds_max max m1_vds from=3.24u to=3.4u
meas tran m1_vgs_max max m1_vgs from=3.24u to=3.4u
meas tran m1_vgd_max max m1_vgd from=3.24u to=3.4u
meas tran m2_vds_max max m2_vds from=3.24u to=3.4u
meas tran m2_vgs_max max m2_vgs from=3.24u to=3.4u
meas tran m2_vgd_max max m2_vgd from=3.24u to=3.4u
let across = vector(6)
let across[0] = m1_vds_max
let across[1] = m1_vgs_max
let across[2] = m1_vgd_max
let across[3] = m2_vds_max
let across[4] = m2_vgs_max
let across[5] = m2_vgd_max
let device_v_max = vecmax(across)
echo "device_v_max = $&device_v_max"
.endc
.end
