duflna whole circuit from a supply ramp, 2.4 GHz tone at two levels
.include spice/duflna.spice
.include spice/lna_die.spice
.include spice/lna_coils.spice
.include bench/package.spice
.include bench/board.spice
.include bench/rated_nodes.spice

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
tran 1n 3.42u
write function.raw
.endc
.end
