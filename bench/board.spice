* board around the packaged die: an ammeter on each supply wire, the mcu's SLEEP pin behind 100 ohm,
* and the tester's forced source on the self-test pin
vmeter_rf supply vddrf_b 0
vmeter_dd supply vdd_b 0
rdrive drive sleep_in 100
* the tester forces the self-test pin and reads the current that leaves vtest into the pin. The
* load board bypasses the pin with 1 nF behind 10 ohm, so that the carrier that the pad picks up
* from the substrate closes there and not through the meter.
vtest tester 0 {0.5 + 0}
rtester tester test_b 10
ctester test_b 0 1n

xpkg in out vddrf_b vdd_b sleep_in test_b rfin rfout src vddrf vdd gndrf vss sleep test package
xdut rfin rfout src vddrf vdd gndrf vss sleep test duflna

* Newton from all-zero nodes oscillates in the beta multiplier's loop above 2.0 V at ff_cold, so
* the bias nodes get a starting guess, the cascode nodes too. It only seeds the first iterations
* and moves no solution.
.nodeset v(xdut.ngate)=0.75 v(xdut.xdie.xbias.pgate)={vdd - 1.0} v(xdut.xdie.xbias.source)=0.12
+ v(xdut.xdie.xbias.stack)=0.3 v(xdut.xdie.xbias.kick)=0 v(xdut.xdie.xbias.awake)={vdd} v(xdut.rail)={vdd - 0.03}
+ v(xdut.xdie.vcas)=1.4 v(xdut.xdie.ibias)=0.75 v(xdut.xdie.slp)=0
+ v(xdut.xdie.xbias.vb)=0.85 v(xdut.xdie.xbias.nwd)=0.25 v(xdut.xdie.xbias.sink)=0.21
