* every net of the rated transistors, for the device voltage figures
.save v(out) v(src) v(vss) v(vdd) v(vddrf) v(sleep) v(xdut.drain) v(xdut.xdie.vcas) v(xdut.xdie.ibias)
+ v(xdut.xdie.slp) v(xdut.xdie.hold) v(xdut.xdie.xcore.mid) v(xdut.xdie.xcore.gate) v(xdut.xdie.xcore.mbdrain)
+ v(xdut.ngate) v(xdut.xdie.xbias.pgate) v(xdut.xdie.xbias.source) v(xdut.xdie.xbias.awake)
+ v(xdut.xdie.xbias.stack) v(xdut.xdie.xbias.pcas) v(xdut.xdie.xbias.ready) v(xdut.xdie.xbias.ready_b) v(xdut.xdie.xbias.kick)
+ v(xdut.rail) v(xdut.xdie.xbias.sleep_inner) v(xdut.xdie.xbias.hold_stack)
+ v(xdut.xdie.xbias.ready_extra) v(xdut.xdie.xbias.vb) v(xdut.xdie.xbias.nwd) v(xdut.xdie.xbias.sink)
+ v(xdut.tank) v(test) v(xdut.xtest.s_casc) v(xdut.xtest.sgate) v(xdut.xtest.sout) v(xdut.xtest.c2)
+ v(xdut.xtest.pd) v(xdut.xtest.dbias) v(xdut.xtest.dgate) v(xdut.xtest.c1) v(xdut.xtest.cx) v(xdut.xtest.co)
