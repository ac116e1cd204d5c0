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

.options trtol=1

.control
* the reading: the vddrf current stands in until the test pin and its source vtest exist
save i(vmeter_rf) v(out)
tran 1n 800n
let reading = i(vmeter_rf)

* each level is averaged over its second 100 ns
meas tran idd_none avg i(vmeter_rf) from=100n to=200n
meas tran none avg reading from=100n to=200n
meas tran low avg reading from=300n to=400n
meas tran mid avg reading from=500n to=600n
meas tran high avg reading from=700n to=800n
let idd_none_ua = 1e6 * idd_none
let reading_none_ua = 1e6 * none
let reading_2g35_ua = 1e6 * low
let reading_2g40_ua = 1e6 * mid
let reading_2g45_ua = 1e6 * high
echo "idd_none_ua = $&idd_none_ua"
echo "reading_none_ua = $&reading_none_ua"
echo "reading_2g35_ua = $&reading_2g35_ua"
echo "reading_2g40_ua = $&reading_2g40_ua"
echo "reading_2g45_ua = $&reading_2g45_ua"
write selftest_band.raw
.endc
.end
