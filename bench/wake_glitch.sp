duflna wake after SLEEP pulses of 5 to 40 ns
.include spice/duflna.spice
.include spice/lna_die.spice
.include spice/lna_coils.spice
.include bench/package.spice
.include bench/board.spice

vsupply supply 0 {vdd}
rsource in 0 50
rload out 0 50

* mcu pin: awake from the operating point, then SLEEP pulses of 5, 10, 15, 20, 30 and 40 ns, each
* followed by 2 us awake. Such a pulse cuts the rail and resets the reference, ready_b and vcas,
* each at its own speed; at some corners the pin's filter swallows the 5 ns pulse, which then
* changes nothing.
vdrive drive 0 dc 0 pwl(0 0 500n 0 501n {vdd} 506n {vdd} 507n 0 2507n 0 2508n {vdd} 2518n {vdd}
+ 2519n 0 4519n 0 4520n {vdd} 4535n {vdd} 4536n 0 6536n 0 6537n {vdd} 6557n {vdd} 6558n 0 8558n 0
+ 8559n {vdd} 8589n {vdd} 8590n 0 10590n 0 10591n {vdd} 10631n {vdd} 10632n 0 12632n 0)

.control
op
let id_op = i(vmeter_rf)
save i(vmeter_rf)
tran 2n 12632n
let id_op = op1.id_op

* each release: the peak over its 2 us awake against the operating point, and the largest departure
* from the settled value from 1 us after the release, printed as 100% unless it settled at the
* operating point
* 5 ns asleep
meas tran peak1 max i(vmeter_rf) from=507n to=2507n
meas tran set1 avg i(vmeter_rf) from=2307n to=2497n
meas tran hi1 max i(vmeter_rf) from=1507n to=2497n
meas tran lo1 min i(vmeter_rf) from=1507n to=2497n
let err = 100
if abs(set1 - id_op) < 0.02 * id_op
  let err = 100 * (hi1 - set1) / set1
  if set1 - lo1 > hi1 - set1
    let err = 100 * (set1 - lo1) / set1
  end
end
let surge = peak1 / id_op
echo "id_error_pct = $&err"
echo "id_peak_ratio = $&surge"

* 10 ns asleep
meas tran peak2 max i(vmeter_rf) from=2519n to=4519n
meas tran set2 avg i(vmeter_rf) from=4319n to=4509n
meas tran hi2 max i(vmeter_rf) from=3519n to=4509n
meas tran lo2 min i(vmeter_rf) from=3519n to=4509n
let err = 100
if abs(set2 - id_op) < 0.02 * id_op
  let err = 100 * (hi2 - set2) / set2
  if set2 - lo2 > hi2 - set2
    let err = 100 * (set2 - lo2) / set2
  end
end
let surge = peak2 / id_op
echo "id_error_pct = $&err"
echo "id_peak_ratio = $&surge"

* 15 ns asleep
meas tran peak3 max i(vmeter_rf) from=4536n to=6536n
meas tran set3 avg i(vmeter_rf) from=6336n to=6526n
meas tran hi3 max i(vmeter_rf) from=5536n to=6526n
meas tran lo3 min i(vmeter_rf) from=5536n to=6526n
let err = 100
if abs(set3 - id_op) < 0.02 * id_op
  let err = 100 * (hi3 - set3) / set3
  if set3 - lo3 > hi3 - set3
    let err = 100 * (set3 - lo3) / set3
  end
end
let surge = peak3 / id_op
echo "id_error_pct = $&err"
echo "id_peak_ratio = $&surge"

* 20 ns asleep
meas tran peak4 max i(vmeter_rf) from=6558n to=8558n
meas tran set4 avg i(vmeter_rf) from=8358n to=8548n
meas tran hi4 max i(vmeter_rf) from=7558n to=8548n
meas tran lo4 min i(vmeter_rf) from=7558n to=8548n
let err = 100
if abs(set4 - id_op) < 0.02 * id_op
  let err = 100 * (hi4 - set4) / set4
  if set4 - lo4 > hi4 - set4
    let err = 100 * (set4 - lo4) / set4
  end
end
let surge = peak4 / id_op
echo "id_error_pct = $&err"
echo "id_peak_ratio = $&surge"

* 30 ns asleep
meas tran peak5 max i(vmeter_rf) from=8590n to=10590n
meas tran set5 avg i(vmeter_rf) from=10390n to=10580n
meas tran hi5 max i(vmeter_rf) from=9590n to=10580n
meas tran lo5 min i(vmeter_rf) from=9590n to=10580n
let err = 100
if abs(set5 - id_op) < 0.02 * id_op
  let err = 100 * (hi5 - set5) / set5
  if set5 - lo5 > hi5 - set5
    let err = 100 * (set5 - lo5) / set5
  end
end
let surge = peak5 / id_op
echo "id_error_pct = $&err"
echo "id_peak_ratio = $&surge"

* 40 ns asleep
meas tran peak6 max i(vmeter_rf) from=10632n to=12632n
meas tran set6 avg i(vmeter_rf) from=12432n to=12622n
meas tran hi6 max i(vmeter_rf) from=11632n to=12622n
meas tran lo6 min i(vmeter_rf) from=11632n to=12622n
let err = 100
if abs(set6 - id_op) < 0.02 * id_op
  let err = 100 * (hi6 - set6) / set6
  if set6 - lo6 > hi6 - set6
    let err = 100 * (set6 - lo6) / set6
  end
end
let surge = peak6 / id_op
echo "id_error_pct = $&err"
echo "id_peak_ratio = $&surge"
.endc
.end
