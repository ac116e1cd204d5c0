duflna wake after short sleeps
.include spice/duflna.spice
.include spice/lna_die.spice
.include spice/lna_coils.spice
.include bench/package.spice
.include bench/board.spice

vsupply supply 0 {vdd}
rsource in 0 50
rload out 0 50

* mcu pin: awake from the operating point, then asleep for 50, 100, 150, 200, 240, 300, 400, 600
* and 1000 ns, each release followed by 3 us awake. The rail is still partly charged after the
* shorter sleeps, which the release after 2 us asleep in wake.sp never sees.
vdrive drive 0 dc 0 pwl(0 0 500n 0 501n {vdd} 550n {vdd} 551n 0 3551n 0 3552n {vdd} 3651n {vdd} 3652n 0
+ 6652n 0 6653n {vdd} 6802n {vdd} 6803n 0 9803n 0 9804n {vdd} 10003n {vdd} 10004n 0
+ 13004n 0 13005n {vdd} 13244n {vdd} 13245n 0 16245n 0 16246n {vdd} 16545n {vdd} 16546n 0
+ 19546n 0 19547n {vdd} 19946n {vdd} 19947n 0 22947n 0 22948n {vdd} 23547n {vdd} 23548n 0
+ 26548n 0 26549n {vdd} 27548n {vdd} 27549n 0)

.control
op
let id_op = i(vmeter_rf)

* the post step reads the operating point and the transient from one file
write wake_short.raw i(vmeter_rf)
set appendwrite
save i(vmeter_rf) v(xdut.xdie.xcore.gate) v(xdut.xdie.vcas) v(xdut.xdie.ibias) v(xdut.xdie.hold) v(xdut.rail) v(drive)
tran 2n 30.55u
write wake_short.raw
.endc
.end
