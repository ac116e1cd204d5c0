* every net of the rated transistors, for the device voltage figures
.save v(out) v(src) v(vss) v(vdd) v(vddrf) v(sleep) v(xdut.drain) v(xdut.vcas) v(xdut.ibias)
+ v(xdut.slp) v(xdut.hold) v(xdut.xcore.mid) v(xdut.xcore.gate) v(xdut.xcore.mbdrain)
+ v(xdut.xbias.ngate) v(xdut.xbias.pgate) v(xdut.xbias.source) v(xdut.xbias.awake)
+ v(xdut.xbias.stack) v(xdut.xbias.pcas) v(xdut.xbias.ready) v(xdut.xbias.ready_b) v(xdut.xbias.kick)
+ v(xdut.xbias.rail) v(xdut.xbias.sleep_inner) v(xdut.xbias.hold_stack)
+ v(xdut.xbias.ready_extra)
