duflna 0 dBm tone, asleep
.include spice/duflna.spice
.include spice/lna_die.spice
.include spice/lna_coils.spice
.include bench/package.spice
.include bench/board.spice
.include bench/rated_nodes.spice

* the board's seeds are for the awake state, and at ff_cold they sent the sleeping operating
* point to gmin stepping
.nodeset v(xdut.ngate)=0 v(xdut.xdie.xbias.pgate)=0 v(xdut.xdie.xbias.source)=0 v(xdut.xdie.xbias.stack)=0 v(xdut.rail)=0
+ v(xdut.xdie.xbias.awake)=0 v(xdut.xdie.slp)={vdd} v(xdut.xdie.vcas)=0 v(xdut.xdie.ibias)=0 v(xdut.xdie.hold)={vdd}

.param amp = {sqrt(8 * 50 * 1e-3)}

vsupply supply 0 {vdd}
vdrive drive 0 {vdd}

* the tone arrives at full level on the operating point, as a burst from a neighbour would
vtone emf 0 sin(0 {amp} 2.4e9 0)
rsource emf in 50
rload out 0 50

.control
* 40 points a period keep the sampled peaks within 0.3% of the waveform's
tran 5p 150n 0 10p
write strong_sleep.raw
.endc
.end
