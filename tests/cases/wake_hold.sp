wake post case: ibias driven up while hold is high
* mcu pin as in bench/wake.sp: released at 2 us and 8 us, asleep again at 6 us
vdrive drive 0 pwl(0 1.8 2u 1.8 2.001u 0 6u 0 6.001u 1.8 8u 1.8 8.001u 0)

* m1 current, 3 mA awake
vmeter_rf meter 0 0
iload 0 meter dc 3m pwl(0 0 2.05u 0 2.3u 3m 6u 3m 6.01u 0 8.05u 0 8.3u 3m)

* hold falls 400 ns after each release and rises with the pin
vhold hold 0 pwl(0 1.8 2.4u 1.8 2.41u 0 6u 0 6.01u 1.8 8.4u 1.8 8.41u 0)

* ibias peaks at 0.7 V and 0.35 V while hold is high, and settles above both once hold is low
vibias ibias 0 pwl(0 0 2.05u 0 2.1u 0.7 2.2u 0.15 2.4u 0.15 2.5u 0.8 6u 0.8 6.01u 0 8.05u 0 8.1u 0.35 8.2u 0.15 8.4u 0.15 8.5u 0.8)

.control
op
write wake.raw i(vmeter_rf)
set appendwrite
save i(vmeter_rf) v(ibias) v(hold) v(drive)
tran 2n 12u
write wake.raw
.endc
.end
