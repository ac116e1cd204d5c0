duflna self-test readings from the operating point, no tone then -25 dBm at 2.35, 2.40 and 2.45 GHz
.include spice/duflna.spice
.include spice/lna_die.spice
.include spice/lna_coils.spice
.include bench/package.spice
.include bench/board.spice

.param amp = {sqrt(8 * 50 * 1e-3 * pow(10, -25 / 10))}

vsupply supply 0 {vdd}
vdrive drive 0 0

* 200 ns a level; each tone holds a whole number of periods there (470, 480 and 490), so the
* negative copy started at the level's end cancels it exactly
vtone_low emf low_on sin(0 {amp} 2.35g 200n)
vstop_low low_on low_off sin(0 {-amp} 2.35g 400n)
vtone_mid low_off mid_on sin(0 {amp} 2.40g 400n)
vstop_mid mid_on mid_off sin(0 {-amp} 2.40g 600n)
vtone_high mid_off 0 sin(0 {amp} 2.45g 600n)
rsource emf in 50
rload out 0 50

* as in the selftest bench, trtol = 20 moves the readings by 0.5% at a third of the cpu time
.options trtol=20

.control
save i(vtest) i(vmeter_rf) v(out) v(xdut.xtest.c1)
tran 1n 800n
write selftest_band.raw

* the reading is the current that the tester's source sends into the test pin, in nA
let reading = -1e9 * i(vtest)
let supply_ua = 1e6 * i(vmeter_rf)
meas tran idd_none avg supply_ua from=120n to=200n

* each level over its last 80 ns, because the correlator's c1 settles with a 34 ns time constant
* at ss_cold. A level whose two 40 ns halves differ by more than 0.2% and 0.1 nA prints no
* reading; the 0.1 nA floor, a tenth of the tester's offset, lets a dead pin read near zero.
let starts = vector(4) * 200n + 120n
let settled = 0.002
let floor = 0.1
let index = 0
while index < 4
  let start = starts[index]
  let middle = start + 40n
  let stop = start + 80n
  let early = 1e30
  let late = -1e30
  meas tran early avg reading from=$&start to=$&middle
  meas tran late avg reading from=$&middle to=$&stop
  let value = (early + late) / 2
  if abs(late - early) <= settled * abs(value) + floor
    if index = 0
      echo "reading_none_na = $&value"
    end
    if index = 1
      echo "reading_2g35_na = $&value"
    end
    if index = 2
      echo "reading_2g40_na = $&value"
    end
    if index = 3
      echo "reading_2g45_na = $&value"
    end
  else
    echo "selftest_band: level $&index not settled, $&early nA then $&late nA"
  end
  let index = index + 1
end
echo "idd_none_ua = $&idd_none"
.endc
.end
