duflna self-test operating point: the sensor's current ratio and the block's supply power
.include spice/duflna.spice
.include spice/lna_die.spice
.include spice/lna_coils.spice
.include bench/package.spice
.include bench/board.spice

vsupply supply 0 {vdd}
vdrive drive 0 0
rsource in 0 50
rload out 0 50

.control
* a fallback transient is no operating point, so optran is switched off and a failed op prints nothing
optran 1 1 1 0 1u 0
op
* every transistor and resistor by its full instance name, so that the post step finds the
* sensor's pair by its nets and the sense resistor between its two nets
set altshow
show m : id gm vgs vds > selftest_devices.txt
show r : resistance > selftest_resistors.txt
* the vddrf wire's current, the temperature that the corner gives the board's resistors, and the
* block's supply nets
print i(vmeter_rf) @rdrive[temp] v(xdut.rail) v(vddrf) v(xdut.tank) > selftest_op.txt
.endc
.end
