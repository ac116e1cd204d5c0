duflna noise figure, 50 ohm source at 290 K
.include spice/duflna.spice
.include spice/lna_die.spice
.include spice/lna_coils.spice
.include bench/package.spice
.include bench/board.spice

vsupply supply 0 {vdd}
vdrive drive 0 0
vsource source 0 dc 0 ac 1
rsource source in 50
rload out 0 50 noisy=0

.control
* dtemp holds the source at 290 K, because an instance temp would move only its value
op
let source_dtemp = 16.85 - @rload[temp]
alter rsource dtemp = source_dtemp

noise v(out) vsource lin 3 2.39g 2.41g
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
