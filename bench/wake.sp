duflna wake from sleep, two releases
.include spice/duflna.spice
.include spice/lna_die.spice
.include spice/lna_coils.spice
.include bench/package.spice
.include bench/board.spice

vsupply supply 0 {vdd}
rsource in 0 50
rload out 0 50

* mcu pin: asleep at power-up, released at 2 us and 8 us; dc 0 gives the awake op
vdrive drive 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 6u 0 6.001u {vdd} 8u {vdd} 8.001u 0)

.control
op
let id_op = i(vmeter_rf)

* the post step reads the operating point and the transient from one file
write wake.raw i(vmeter_rf)
set appendwrite
save i(vmeter_rf) v(xdut.xdie.xcore.gate) v(xdut.xdie.vcas) v(xdut.xdie.ibias) v(xdut.xdie.hold) v(sleep_in) v(drive)
tran 2n 12u
write wake.raw
let id_op = op1.id_op
meas tran off1 avg i(vmeter_rf) from=1.5u to=1.99u
meas tran set1 avg i(vmeter_rf) from=5.8u to=5.99u
meas tran hi1 max i(vmeter_rf) from=3.0005u to=5.99u
meas tran lo1 min i(vmeter_rf) from=3.0005u to=5.99u
meas tran off2 avg i(vmeter_rf) from=7.5u to=7.99u
meas tran set2 avg i(vmeter_rf) from=11.8u to=11.99u
meas tran hi2 max i(vmeter_rf) from=9.0005u to=11.99u
meas tran lo2 min i(vmeter_rf) from=9.0005u to=11.99u

meas tran peak1 max i(vmeter_rf) from=2u to=5.99u
meas tran peak2 max i(vmeter_rf) from=8u to=11.99u

* a release counts only when the block slept and woke to its operating point, and one that
* did not is printed as a 100% error so that both releases are always judged
let err1 = 100
if off1 < 0.01 * set1
  if abs(set1 - id_op) < 0.02 * id_op
    let err1 = 100 * (hi1 - set1) / set1
    if set1 - lo1 > hi1 - set1
      let err1 = 100 * (set1 - lo1) / set1
    end
  end
end
let err2 = 100
if off2 < 0.01 * set2
  if abs(set2 - id_op) < 0.02 * id_op
    let err2 = 100 * (hi2 - set2) / set2
    if set2 - lo2 > hi2 - set2
      let err2 = 100 * (set2 - lo2) / set2
    end
  end
end
echo "id_error_pct = $&err1"
echo "id_error_pct = $&err2"

* surge on the shared supply, against the operating point so that a block that never woke fails too
let surge1 = peak1 / id_op
let surge2 = peak2 / id_op
echo "id_peak_ratio = $&surge1"
echo "id_peak_ratio = $&surge2"
.endc
.end
