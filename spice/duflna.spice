* duflna top level
.subckt duflna rfin rfout src vddrf vdd gndrf vss sleep test
* the vddrf pad feeds the tank's decoupled node through lna_test's sense resistor, so Ld and the
* die's vddrf pin sit on tank
xcoils rfin gin tank drain vss lna_coils
xdie gin drain rfout src tank gndrf vdd vss sleep rail ngate lna_die
* the self-test block is simulated from its schematic beside the die until it is drawn and placed
* in lna_die
xtest vddrf tank rfout gndrf rail ngate vss test lna_test

* die straps
* the wiring of lna_die's own extraction less that of its two leaf blocks, between nets that
* leave the die; the drain strap crosses the vddrf decoupling on its way to Ld. The die's vddrf
* pin is on tank, so its straps are too.
cstrap_drain drain tank 25.1f
cstrap_drain_vss drain vss 6.0f
cstrap_drain_gndrf drain gndrf 2.2f
cstrap_drain_src drain src 0.9f
cstrap_rfout rfout tank 10.9f
cstrap_rfout_vss rfout vss 6.1f
cstrap_rfout_gndrf rfout gndrf 2.5f
cstrap_src src vss 8.4f
cstrap_gin gin vss 5.6f
cstrap_sleep sleep vss 14.9f
cstrap_sleep_vdd sleep vdd 2.1f
cstrap_gndrf gndrf vss 3.2f
cstrap_vdd vdd vss 2.2f
cstrap_vddrf tank vss 1.8f
.ends duflna
