* board around the packaged die: an ammeter on each supply wire, the mcu's SLEEP pin behind 100 ohm
vmeter_rf supply vddrf_b 0
vmeter_dd supply vdd_b 0
rdrive drive sleep_in 100

xpkg in out vddrf_b vdd_b sleep_in rfin rfout src vddrf vdd gndrf vss sleep package
xdut rfin rfout src vddrf vdd gndrf vss sleep duflna

* Newton from all-zero nodes oscillates in the beta multiplier's loop above 2.0 V at ff_cold, so
* the bias nodes get a starting guess, the cascode nodes too. It only seeds the first iterations
* and moves no solution.
.nodeset v(xdut.ngate)=0.75 v(xdut.xdie.xbias.pgate)={vdd - 1.0} v(xdut.xdie.xbias.source)=0.12
+ v(xdut.xdie.xbias.stack)=0.3 v(xdut.xdie.xbias.kick)=0 v(xdut.xdie.xbias.awake)={vdd} v(xdut.rail)={vdd - 0.03}
+ v(xdut.xdie.vcas)=1.4 v(xdut.xdie.ibias)=0.75 v(xdut.xdie.slp)=0
+ v(xdut.xdie.xbias.vb)=0.85 v(xdut.xdie.xbias.nwd)=0.25 v(xdut.xdie.xbias.sink)=0.21
