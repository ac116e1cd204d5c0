duflna self-test reading: no tone, then -26 dBm, then -25 dBm at 2.4 GHz
.include spice/duflna.spice
.include spice/lna_die.spice
.include spice/lna_coils.spice
.include bench/package.spice
.include bench/board.spice

.param f_tone = 2.4e9
.param t_tone = 60n
.param amp_low = {sqrt(8 * 50 * 1e-3 * pow(10, -26 / 10))}
.param amp_high = {sqrt(8 * 50 * 1e-3 * pow(10, -25 / 10))}

vsupply supply 0 {vdd}
vdrive drive 0 0

* no tone from the operating point, -26 dBm from t_tone, raised to -25 dBm 480 periods (200 ns)
* later, in phase; each sine starts at a breakpoint of its own. The post step reads the last
* 80 ns of each level.
vtone_low emf mid sin(0 {amp_low} {f_tone} {t_tone})
vtone_step mid 0 sin(0 {amp_high - amp_low} {f_tone} {t_tone + 480 / f_tone})
rsource emf in 50
rload out 0 50

* the tone's curvature sets the step, about 16 points a period with trtol = 20; against trtol = 1
* the readings move by 0.5% and the level ratio by 0.25%, at a third of the cpu time
.options trtol=20

.control
* the reading is the current that the tester's source sends into the test pin
save i(vtest) v(out) v(xdut.xtest.c1) v(xdut.xtest.c2) v(xdut.xtest.co) v(xdut.xtest.dgate) i(vmeter_rf)
tran 1n 460n
write selftest.raw
.endc
.end
