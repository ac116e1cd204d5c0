duflna 0 dBm tone, awake
.include spice/duflna.spice
.include spice/lna_die.spice
.include spice/lna_coils.spice
.include bench/package.spice
.include bench/board.spice
.include bench/rated_nodes.spice

.param amp = {sqrt(8 * 50 * 1e-3)}

vsupply supply 0 {vdd}
vdrive drive 0 0

* the tone arrives at full level on the operating point, as a burst from a neighbour would
vtone emf 0 sin(0 {amp} 2.4e9 0)
rsource emf in 50
rload out 0 50

.control
* 40 points a period keep the sampled peaks within 0.3% of the waveform's
tran 5p 150n 0 10p
write strong.raw
.endc
.end
