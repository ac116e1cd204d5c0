Design failures
===============

Each entry is a failure met while the design was brought up, with its cause and the fix that
stands in the sources now.

Input tuned below the band
--------------------------
With Lg set from the intrinsic gate capacitance (2/3 W L Cox, 0.29 pF) the on-chip coil came
to 15.8 nH and S11 at tt was -3.3 dB, with the input resonance below 2.3 GHz. The overlap
capacitance and the Miller part of Cgd bring C_in to 0.55 pF. Lg is now tuned to Im(Z11) of the
stage (9.3 nH on chip), which gives S11 near -22 dB (``runs/lg_tuning.txt``).

Mirror ratio lost to drain-induced barrier lowering
---------------------------------------------------
MB as a plain diode sits about 0.45 V above M1's drain voltage, and at L = 0.15 um the barrier
lowering left M1 near 2.0 mA for 150 uA, against 3 mA intended. MBc, a 5-finger slice of M2 on
vcas, now sits in series with MB so that MB sees M1's Vds, and the ratio is 20.8.

Stability lost through the substrate ground
-------------------------------------------
With two 1 mm vss wires, Rollett K fell to 1.03 at ff_hot, and to 0.06 with the wire coupling
removed. Drain-side substrate current returned through M1's body on vss. Three 0.6 mm vss
down-bonds raised K to 3.9 or more at every corner.

Wake overshoot from a slow reference
------------------------------------
The first bias used L = 8 um mirrors, a 1:4 pair and a 15x output mirror on a 10 uA reference.
The gate line then carried about 9 pF, the start-up leg overshot it for 200 to 300 ns, and the
loop recovered with a time constant near 0.5 us. M1's current was still 19 to 28% high 1 us
after SLEEP fell, at every corner. The pair is now 1:16, which divides the loop's sensitivity to
channel-length modulation by three, so L = 1 to 2 um holds the supply row. The reference runs at
25 uA with a 6x output mirror, the gate line is about four times smaller, and the current is
within 0.001% of its settled value 1 us after release.

Operating point found only by gmin stepping
-------------------------------------------
At ff_cold with VDD at 2.005 V, and in some mismatch samples at tt, Newton's method from all
nodes at zero oscillated in the beta multiplier's loop and ngspice fell back to gmin stepping,
which the AC benches refuse. The solution that stepping found was the right one, but a fallback
cannot be told from a false state. The benches now seed the bias nodes with a ``.nodeset`` in
``bench/board.spice``, and every corner and sample converges directly.

Noise source temperature from an expression
-------------------------------------------
Writing the source resistor as ``dtemp = {16.85 - temper}`` read NF as -inf when the pad's own
resistors used it too, and 0.44 dB low when only the source did. The noise bench now takes the
circuit temperature after an ``op`` and sets the source's dtemp with ``alter``, which the
attenuator test holds to 0.05 dB at 27, 85 and -40 C.

Current surge at every wake
---------------------------
With SLEEP released, the reference brought ibias up in about 20 ns while vcas was still
charging through its 12.5 uA source. MBc, whose gate is vcas, was off, so the mirror slice sank
nothing and ibias rose to 1.75 V. M1's gate followed through R_iso, and once vcas came up M1
drew 19 mA at tt (6.1 times its settled current, 28 mA at ff_cold) for about 100 ns. The wake
row still passed because the spike was over by 1 us. The ibias pull-down is now driven by an
inverter on vcas (``hold``) instead of SLEEP, so ibias is held at ground until vcas is up. The
peak current after release is now within 2% of the operating point at every corner.

Whole drain swing across M2
---------------------------
The vcas stack (a short-channel diode on an lvt diode) tracked the threshold downwards, so M1 kept
only 0.29 V of Vds at ff_hot, where the drain sits at 1.97 V. At -22 dBm the drain swing of
0.46 V put 2.07 V across M2. A first repair hung vcas from vdd through a resistor, which lifted
M1's Vds at the fast corners but left MBc with 0.05 V at ff_cold, so the slice no longer
copied M1, and the S21 change over the supply row rose to 0.10 dB at ss_hot. vcas is now a
replica of M2 at M2's current density on top of an lvt diode, which holds M1's Vds between 0.50
and 0.56 V at every corner. Its 12.5 uA source is a PMOS pair of its own at a quarter of the
density of the pgate mirrors, because a pgate mirror had no headroom left at ss_hot with vcas
this high.

Input and tank tuned low after extraction
-----------------------------------------
The drawn core added 176 fF to the gate net and 153 fF to the drain. With the schematic's
coils, S11 was lowest at 2.24 GHz and S21 peaked at 2.255 GHz at tt, which left S11 at -12.1 dB
and S21 0.8 dB down at 2.4 GHz. The drain capacitance added more than the whole 0.13 pF
tuning MIM, so the tank could not be brought back with the MIM alone. Lg was lowered from 9.3
to 8.1 nH and Ld from 4.5 to 4.08 nH, which centres both on 2.4 GHz at tt
(``runs/extracted_tuning.txt``).

Estimated wire loads refused by LVS
-----------------------------------
The schematic's estimated wire capacitors stayed in lna_core while the first layout was matched,
and LVS refused them as ideal elements that cannot be drawn. They were removed when the layout
key went into the sign-off, since the extracted netlist carries the real wiring.

Gate contacted at one end only
------------------------------
The kit's Magic generator places a single gate contact on alternate ends of each finger when L
is under 0.26 um, whatever topc and botc say. Drawn so, M1's gate would be about 6 ohm at tt and
8 ohm at ss_hot, and S21 would lose 0.5 dB. The layout sets the generator's min_allc to 0, so
every finger has a head at both ends, and straps each row of heads in poly, li and metal 1.

Model P1dB below the transistors
--------------------------------
The model's first large-signal form carried the cubic fitted from -30 to -14 dBm to any level and
cut the drain swing on both sides at M2's triode edge (its Vds less Vdsat). It put P1dB at
-10.2 dBm at tt, against -8.1 dBm in a transistor staircase of the thin cascode of that time.
Cutting only the drain's troughs gave -9.4 dBm at tt, and at ss_cold, where the fitted cubic
expands, the gain never fell by 1 dB below +40 dBm. Taking the larger of the two compressions
instead of their sum left ss_cold 1.6 dB and ff_cold 1.9 dB below the staircase. Three things
were wrong. The drain swings freely above vddrf through Ld, so only its troughs meet M2. M2 runs
in moderate inversion and keeps its current until its Vds is nearly gone, not only down to
Vdsat. A cubic fitted to weak compression or expansion runs away once carried past its highest
level, while the transistors' own soft compression levels off. The model now holds the cubic at
its value at -14 dBm and cuts the troughs at M2's Vds at rest. ``make compression`` then puts it
0.14 dB below the transistors at tt, 0.71 dB below at ss_cold and 0.89 dB above at ff_hot
(``runs/compression.txt``).

Cascode gate out of reach with a thick M2
-----------------------------------------
With M2 as a 400 um nfet_g5v0d10v5 on the old vcas stack (replica on an lvt diode), vcas came
to 1.60 V at ss_cold, from a 1.62 V supply, and the vcas source had no headroom left. A 600 um
M2 with a 60 um lvt level gave 1.59 V, because the lvt diode still sat at 0.49 V at ss_cold.
The level is now a res_high_po resistor carrying the replica's and the sense device's current,
so M1's Vds follows the reference current. It is 0.25 V at ss_cold and 0.52 V at ff_hot, and
vcas is 1.33 to 1.53 V (schematic operating points, ``signoff sim --schematic``).

Wake surge with a thick mirror slice
------------------------------------
With MBc and the replica thick, the thin inverter on vcas released ibias near 0.6 V of vcas,
while MBc conducts only near 1.1 V. M1 then drew 2.6 times its settled current at tt, 2.3 at
ss_hot and 2.9 at ff_cold after each release (wake bench, schematic). A sense device copying the
replica on the same stack, against only a weak PMOS on vcas, still released at 0.85 V of vcas
at ss_hot and gave 1.78. The sense device now works against half of the vcas source current as
well, so ibias is released once the replica carries half its current. The peak after release
is within 0.1% of the operating point at tt and ss_hot on the schematic.

Tap retuned past the sideband row
---------------------------------
The thick M2 can take a larger drain swing, so the tap was first moved to about 1 kohm at the
drain (Ld 5.7 nH, C1 12 um). S21 rose to 16.9 dB at tt and 15.9 dB at ss_hot, but the 1 MHz
sideband at ss_cold reached -43.4 dBc. The thick drain's capacitance moves with the supply, and
the higher loaded Q turned that into phase modulation. Ld is now 4.6 nH with about 460 ohm at
the drain, chosen against the sideband from the supply bench's complex S21. A 14 um C2 on the
way dropped Rollett K to 1.18 at ff_cold through a resonance of the tap with the output wire
near 4.3 GHz, and C2 is 19 um (``runs/extracted_tuning.txt``, lna_core extracted).

Model P1dB held above the thick cascode's compression
-----------------------------------------------------
With the thick M2 the drain's clip moved out to about -6 dBm, and the model's cubic, fitted up to
-14 dBm and held there, then set P1dB on its own. It gave -7.3 dBm at tt against -11.9 dBm in a
transistor staircase on the schematic. The model bench now adds a -10 dBm tone segment to the
fit, which brings it within 0.6 dB of the staircase at tt, ss_hot, ff_cold and ff_hot.

Operating points found by gmin stepping after the bias change
-------------------------------------------------------------
The board's seed for the vcas stack (0.5 V) no longer fitted the resistor level, and at ss_cold
the awake operating point fell back to gmin stepping, which the AC benches refuse. The seed is
now 0.3 V. The asleep deck sets seeds of its own for the sleeping state, because the awake seeds
sent its operating point to gmin stepping at ff_cold.

Die supply ringing under a 0 dBm input
--------------------------------------
At 0 dBm the RF current into vss rings the die's vss against the board by about 0.1 V at
2.4 GHz, and the die's vdd in opposite phase. The bias and SLEEP devices that sat across the
supply saw 2.0 V at tt and 2.2 V at the fast corners before lna_bias had any decoupling. 18 pF
of MIM from vdd to vss brought tt to 1.88 V, but at the fast corners the supply is already at
the 1.98 V rating, and a further 18 pF or five vss wires in place of three took off at most
32 mV (``runs/bias_rail_pad_supply.txt``). Those changes acted on the ringing, not on what the
devices were referred to. The SLEEP pull-up's drain was the pad itself, held at the board's
ground through its wire. The bias now sits on a local rail behind a thick PMOS header,
decoupled to the die's vss, and the SLEEP input and its logic are thick devices on the pad's
supply (see the next entries and the datasheet).

Local rail: ibias freed by a weak thick pull-down
-------------------------------------------------
The first thick ibias pull-down was drawn as small as the thin one it replaced (1 um by
0.5 um). At ss_cold it could not sink the output mirror's current, so ibias rose to 1.44 V with
hold still high, and M1 drew 2.5 times its settled current once vcas came up (wake bench,
schematic). It is 5 um wide, which holds ibias near 0.1 V against the whole mirror current at
ff_hot.

Local rail: ready_b lifted by the input's ringing
-------------------------------------------------
At 0 dBm vcas carries 0.52 V peak to peak of 2.4 GHz, coupled from M1's drain through M2's gate
capacitance. The replica copy that senses vcas passed it to ready, and the inverter after it put
ready_b 45 mV above the rail, 1.981 V at ff_hot (strong bench, schematic). A 34 fF MIM from
ready_b to vss now holds it within 7 mV of the rail. The hold gate that ready_b drives is a CMOS
gate on the pad's supply, and its PMOS couples that supply's ringing onto ready_b as well, which
the same MIM covers.

Local rail: slow wake and a second trip of ready
------------------------------------------------
On the first rail M1's current entered 5% of its settled value about 950 ns after the release at
ss_cold. vcas ramped for 500 ns on 9 uA into 2.4 pF. With the 34 fF on ready_b, the inverter
after the sense device, barely ratioed at ss_cold with ready resting at 0.54 V, took 300 ns to
lift ready_b. When M1 turned on, its drain pulled vcas down by 40 mV through M2's gate, ready
tripped back and hold pulled ibias down again for 100 ns. The vcas generator now runs at the
reference current with every device doubled, so vcas ramps in half the time and the sense copy
pulls ready to 0.25 V at ss_cold. After the trip the sense works against a quarter of the source
current instead of half, so the dip cannot trip it back. The time to 5% is 630 to 650 ns at
ss_cold (wake bench, lna_core extracted).

Local rail: hold late on a supply ramp
--------------------------------------
A pseudo-NMOS hold gate, with a weak always-on pull-up, was tried so that ready_b would meet only
gates referred to vss. On the 1 us supply ramp at ss, 85 C, low R and C, its pull-up reached
only 0.5 V while vdd was at 1.33 V, the reference had already started from the rail, and M1
drew 1.84 times its settled current (``make crossings``, startup bench). hold is again a CMOS
gate. Its PMOS is the same thick device as the header with the same gate drive, but loads
about 15 fF against the header's 18 pF, so hold always leads the rail.

vcas following the supply
-------------------------
The lower vcas level that the rail's drop needed brought M1's Vds to 0.18 V at ss_cold, and S21
became more sensitive to vcas (0.10% per mV against 0.067%). vcas itself followed the supply by
0.14 V/V, because the L = 1 um vcas source sits only 0.3 V below the rail at ss_cold and its
current moved by 33% per volt against its diode. The S21 change over the supply row rose to
0.083 dB at ss_cold and the model's sideband to -44.6 dBc. The vcas pair is now 2 um long at the
same density, which halves that share, and the reference's pair and output mirror are 8 um long
for the same reason. A 2 um sink under the pair was also tried, but it mirrors a 1 um diode,
carried 1.45 times the reference current, and lifted vcas until the crossed corner had no
headroom left. The sink stays at 1 um.

P1dB lost to the lower vcas level
---------------------------------
The lower vcas level leaves M1 0.19 V of Vds at ss_cold and 0.27 V at tt, against 0.24 and
0.37 V before, and M1 reaches triode sooner under the drain current's swing. The transistor P1dB
of ``make compression`` fell by about 3 dB, to -15.2 dBm at tt, -17.2 dBm at ss_cold and
-13.4 dBm at ff_hot (``runs/compression.txt``, lna_core extracted), still 4.8 dB above the
specification's -22 dBm. It is the price of the vcas source's headroom at the crossed corner
(see Headroom at a crossed corner). The model's cubic, fitted to the output amplitude of five
tone segments up to -10 dBm, then read 2.2 dB above the transistors at ss_cold, because the
-10 dBm segment lay past M1's sharper knee and set the fit. The cubic is now fitted to the gain
over the segments within 3 dB of the small-signal gain, which brings the model within 0.4 dB at
the three corners.

Ripple sidebands above the model's
----------------------------------
``make ripple`` on the thick cascode put the upper 1 MHz sideband at -44.2 dBc at ss_cold under
50 mV of ripple, while the model, built from S21 at VDD +/- 25 mV, gave -45.8 dBc. Splitting the
ripple by wire showed two paths. On vdd it moved the bias and the gain (AM index 7.0e-3 at
ss_cold), on vddrf it moved the drain's junction capacitance and the tank's phase (PM
6.4e-3 rad), and a lag between the paths lifted the upper sideband. The static S21 saw neither the
lag nor the phase path. The reference's PMOS pair and output mirror at L = 2 um, and later the
vcas pair at L = 1 um (see vcas following the supply), let the bias follow the supply. Both are
now longer, which brought the vdd path to 4.4e-3 at ss_cold with lna_bias from its schematic. The
model takes each wire's path at 1 MHz and agrees with ``make ripple`` within 0.25 dB, with the
larger sideband at -45.35 dBc at ss_cold and -48.70 dBc at tt (``runs/ripple.txt``, both leaf
blocks extracted).

Headroom at a crossed corner
----------------------------
At ss, 85 C, low R and C and 1.62 V, the reference current rises with the low resistors, and vcas
with it, so the vcas source kept only 25.6 mV beyond its Vdsat at VDD - 25 mV, and the rail's
drop would take more. The vcas level is lower (M1 at 0.19 V of Vds at ss_cold), and the header is
wide enough to drop only 22 to 34 mV at tt and the fast corners. The source then kept 61.7 mV there, and every row held at
every crossing (``runs/crossings.txt`` as recorded with lna_core extracted and lna_bias from its
schematic). On the drawn, cascoded bias it keeps 55.8 mV there (the startup bench at that crossing,
both leaf blocks extracted).

Slow start-up on the drawn bias
-------------------------------
With lna_bias extracted, the wake bench at ss_cold put M1's current inside 5% only 730 ns and
804 ns after the two releases, against 649 ns on the schematic bias and the wake_time row's
800 ns. The bias nodes of a probe copy of the wake bench showed the cause. At the second
release ngate still holds about 0.4 V from the first, and the rail's step lifts it to 0.55 to
0.60 V through the drawn wiring (28 fF to pgate and 9 fF to the rail, where the two buses run
side by side along the PMOS row), so the sense device half conducts and fights the kick's
pull-up. The kick node also carries 20 fF of wiring on top of the start device's gate. The kick
rose 100 ns later than on the schematic, and everything after it moved with it. The pull-up is
now 10 um long instead of 20 um, which doubles its current and leaves the leg's share after start-up
far below its row. The wake bench at ss_cold then gives 662 and 691 ns.

Drain strap across the decoupling
---------------------------------
The first die assembly took the drain to Ld's keep-out on a 3 um metal 5 strap over the vddrf
decoupling, which added 43 fF to the tank (drain 184 to 227 fF in ``signoff extract`` of lna_die
against lna_core), while the models configuration, which lists only the leaf blocks, did not see
it. The strap is now its via's enclosure wide, which leaves 34 fF, and the straps' wiring between
die pins, read from the die's extraction less the leaf blocks', loads the top level in
``spice/duflna.spice`` so that every row sees it.

Bias columns over the input capacitor
-------------------------------------
The metal 5 columns that take vcas and slp from lna_core down to the die's straps first ran
straight down over Cb, whose top plate is gin. ``signoff extract`` of lna_core put 7.7 fF from gin
to vcas and 7.5 fF from gin to slp, both AC grounds, so 15 fF shunted the input node ahead of
Cb. The crossed corner ff_hot_low_supply then gave S11 -14.6 dB against -16.0 dB on the earlier
core layout and S21 0.22 dB lower, both with lna_bias schematic and without the die straps, in
probe copies of the sp bench that differ only in the layout of lna_core. The two columns now come
down only to the cascode row, jog right between the mid bar and the row's top strap, and drop to
the bottom edge right of Cmb, so nothing crosses Cb. gin keeps 0.4 fF to the bias nets, and the
same bench with both blocks extracted and the die straps gives -16.5 dB and 15.93 dB.

ready_b riding vdd
------------------
With both leaf blocks extracted, the strong bench put 1.9811 V across a thin bias device at
ff_cold against the strong_bias row's 1.98 V. ready_b, the gate of the hold gate's second pmos,
ran along the bottom of the thick n-well, 10.2 fF from the ring strap that ties the well to vdd,
and it rode the ringing of the die's vdd some 13 mV above the rail. It now runs under the vss
sheet of the decoupling MIMs, 4.2 fF from the strap, and the strong bench at ff_cold gives
1.9747 V (lna_core and lna_bias extracted).

Sideband on the drawn bias
--------------------------
With lna_bias extracted, the model bench put the upper 1 MHz sideband at -44.22 dBc at ss_cold,
against -45.54 dBc on the schematic bias and the sideband row's -45 dBc; the AM index from vdd
rose from 4.6e-3 to 5.9e-3. Probe copies of the model's ripple deck, with the extracted bias and
its wiring capacitors removed by groups, showed the path: vcas moved by 0.107 V per volt of vdd
at 1 MHz, nearly all of it through the reference current, because ngate carried 8.1 mV per volt
(5.9 mV on the schematic). Two causes sit in the circuit and one in the wiring. The wide side's
drain was pgate, which follows the rail, so its output conductance moved the loop's current; the
cas_sink's drain was pcas, which also follows the rail, so its output conductance moved the vcas
source current; and pgate's wiring capacitance to ngate, ibias and vss (17, 21 and 16 fF) let it
lag the rail.

The first attempt was in the layout: ngate's bus was moved between vss and the tail source, a
shield bus on the rail was laid between pgate and ibias, and the pgate and ngate buses were cut
to the length of their taps. The sideband moved only to -44.41 dBc.

The second attempt was at the two output conductances. The wide side and the cas_sink each have
an lvt cascode (w = 64 um, l = 0.35 um and w = 16 um, l = 1 um), whose gate vb lies a 4.2 um
res_high_po above ngate in the mirror's drain leg. A cascode gated from ngate itself left the
wide side only 0 to 20 mV beyond its Vdsat at ss_hot, below the headroom row. Because the
cascoded wide side and sink no longer gain current from drain-induced barrier lowering, the source
resistor is 14.6 um instead of 15 um and the level resistor 8 um instead of 7 um, which hold ibias
within 1% and vcas within 13 mV of their earlier values at the five corners in the probe copies.
ngate now carries 5.3 mV per volt at ss_cold, and the model bench gives -45.35 dBc there, with
the AM index from vdd at 3.7e-3 (both leaf blocks extracted). The cascodes take a strip of 9 um
above the pair, so lna_bias is 148.8 um tall instead of 139.8 um.

Wide side's cascode at the low-resistor crossing
------------------------------------------------
``make crossings`` on the cascoded bias (both leaf blocks extracted) left the wide side's cascode
26.9 mV inside its Vdsat at ss_hot_low_rc, so the headroom row reads -26.9 mV there, while it
holds 90 mV or more at the five corners of the sign-off. With low resistors the reference
current is high, the pmos diode needs 1.2 V, and pgate sits only 222 mV above the tail source,
where the wide side and its cascode each need about 77 mV of Vdsat and 50 mV beyond it (254 mV).
No choice of the cascode's width or of the vb resistor closes that gap in probe copies of the
startup bench: the two margins trade against each other and sum to about 70 mV. Shorter pmos
units (6 um instead of 8 um) raise pgate by 90 mV and clear both, but their output conductance
puts the sideband back up by about 0.8 dB at ss_cold in probe copies of the ripple deck, more than
the sideband row's margin. The design keeps the 8 um units. At that crossing the wide side itself
stays 94 mV beyond its Vdsat, so the reference current holds. The cascode's rejection of supply
ripple at that crossing was not simulated, since the crossings run has no model bench.

The pmos units are now 16 um wide at the same 8 um length (diode and mirror 32 um, the output
mirror 192 um), and the vb resistor 3.5 um long instead of 4.2 um. The wider diode needs less
Vsg for the same reference current, so pgate rises and both the wide side and its cascode get
their room back, while the output conductance per unit of current stays that of an 8 um device.
At ss_hot_low_rc the startup bench now holds the wide side 91.2 mV and its cascode 64.0 mV beyond
their Vdsat, and the headroom row reads 53.4 mV, set by the vcas source. The model bench gives
-45.30 dBc at ss_cold, as before (both leaf blocks extracted). The taller units then broke
the latch-up rule LU.3, since their diffusion reached more than 15 um from the n-well ring, so a
tap strip on the rail now runs between the pmos row and the vcas row.

Start-up kick overdriving the output mirrors
--------------------------------------------
The start-up device was 4 um wide and its kick pull-up 10 um long. At each release the kick
pulled pgate to 0.0 V at ff_cold, against 0.93 V settled, and to 0.2 V against 0.5 V at ss_cold.
Both output mirrors were then overdriven while hold still held the gates, ibias reached 0.80 V at
ff_cold under hold and vcas passed 1.0 V about 40 ns later. The release was clean only because
hold let go after the overdrive had passed. The start device is now 2 um wide and the pull-up
5 um long, so that the kick is weaker, rises earlier and costs no wake time. The wake bench
prints ibias's peak while hold is high after each release, which is 0.22 to 0.39 V over the five
corners, and the wake_time row reads 335 to 718 ns (both leaf blocks extracted, with the 16 um
pmos units of the entry above).

Slow wake after a short sleep
-----------------------------
The wake bench released SLEEP only after 2 us asleep, when the local rail is empty. With both
leaf blocks extracted, a release after 240 ns asleep at ss_hot left M1's current 5.90% below its
settled value 1 us later, and it took 1028 ns to stay within 5% (910 ns at ss_cold and 805 ns at
tt after 150 ns asleep), in the wake_short bench that now releases after 50 ns to 1 us asleep.
Asleep the rail was emptied only by its bleeder, and pgate, which has 17 pF of gate capacitance
to the rail, was carried down with it to about -0.3 V. At the release a rail still at 0.4 to
1.3 V carried pgate back up and left the reference's PMOS devices at a Vsg of about 0.7 V, so the
reference woke at a few percent of its current. That was enough on ngate for the sense device to
hold the kick off, and the loop then took microseconds to climb, with vcas and hold behind it.
After 50 to 200 ns asleep ready_b was also still high at the release, so hold fell for a few
nanoseconds while vcas was near 0.7 V.

The fix puts the bias in one state asleep, whatever is left on the rail. It was found in probe
copies of the ss_hot run with devices added to the extracted bias. Pulling ngate and ready_b to
vss alone left 3.24% after 200 ns asleep, because pgate still followed the rail. A thick PMOS on
awake holding pgate at the rail needed 10 um of width to pull the 17 pF up before the falling
rail took it below its threshold (1 um left 1.95%), and the kick, free once ngate was at vss,
then pulled pgate down again under the falling rail (0.90%). With the kick held at vss as well,
every release from 50 ns to 1 us asleep was within 0.55% at 1 us at all five corners, and from
10 to 30 ns asleep within 0.42% at ss_hot. The four
devices are xreset_pgate, xreset_ngate, xreset_kick and xreset_ready in lna_bias. With
xreset_pgate's body on the vdd well, the first point of a ramp from 0 V needed gmin stepping at
ff_hot, so the device has its own n-well on the rail. Its first pgate route ran under the vss sheet
and added 13 fF from pgate to vss, which moved the sideband at ss_cold from -45.30 to -45.11 dBc in
the model's ripple deck. pgate now runs to the device inside a rail sleeve, and ngate drops over
the mirror's dummy, which leaves -45.25 dBc.

With the reset devices in place, two operating points of the startup bench took more than
ngspice's default 100 Newton iterations and fell back to gmin stepping, which the post step
refuses: the point at VDD - 25 mV at tt with the planted start-up fault, so the sign-off could
not count that fault as caught, and the first point of a ramp from 0 V at ff_cold in mismatch
sample 7. The models configuration now allows 200 iterations (itl1), and both converge directly.

Wake sense held between its levels over mismatch
------------------------------------------------
Thirty fixed-seed mismatch samples at ss_cold (startup and wake benches, both leaf blocks
extracted) left M1 off for good in samples 3 and 12: after both supply ramps and after every
SLEEP release. The reference had started, but ready sat at 0.76 V in sample 3, which the square
inverter after it still read as high, so ready_b stayed low, xready_switch kept the second
quarter of pull-up on, and hold never fell. The other 28 samples woke in 614 to 790 ns. The
operating points at the end of the fast ramp showed the cause. The replica and its copy run in
weak inversion at ss_cold (Vgs 1.066 V against a threshold of 1.007 V in the replica), and the
copy's threshold read 21 mV higher, from mismatch and from its lower drain voltage. So it carried
8.3 uA against the replica's 15.8 uA, which a pull-up of half the source current (8.5 uA) holds.
The trip point of the thin inverter is low at ss_cold, because its PMOS threshold is near 1 V.

The sense now has two copies of the replica, one each side of it on the same stack strap, so
the pull-down is twice the replica's current against half the source current, a 4:1 margin in
place of 2:1. The comparison still uses only the replica's current, ready trips when the replica
carries a quarter of its source current, and hold then falls while vcas is at its peak. The
level resistor's current is unchanged once ready is low, because the pair then carries the
pull-up's quarter. In the same 30 samples every ramp starts M1 and every release is within
0.71% at 1 us, and the worst wake time is 634 ns (signoff sim startup and wake at ss_cold with
30 samples, before the two devices of the next entry). Without mismatch at ss_cold, ready falls
from 1.4 to 0.5 V in 30 ns where it took 64 ns, hold falls 84 ns earlier after the first
release, and the wake time went from 712 to 609 ns. At tt hold now falls while vcas is still
above its settled level, M1's current passes its settled value by about 5% and the wake time
went from 461 to 576 ns, set by the end of that overshoot. With the next entry's devices the
sign-off run reads 617 ns at ss_cold and 580 ns at tt, and 631 ns and 0.75% at worst over the
30 samples.

Surge after a SLEEP pulse of a few nanoseconds
----------------------------------------------
Probe copies of the wake_short run with SLEEP pulses of 5, 10, 20, 30 and 40 ns (both leaf blocks
extracted) showed M1's current peaking at 2.3 to 3.0 times its settled value after one pulse
length at most corners: 2.30 after 5 ns at ff_cold, 2.62 after 10 ns at ff_hot, 2.57 after 30 ns
at ss_hot, on the design with a single sense copy. With two copies, tripping at a quarter, it was
1.96 after 10 ns at tt, 3.03 at ff_hot, 2.81 after 30 ns at ss_hot and 2.81 after 20 ns at
ss_cold, where the single copy had stayed at 1.02. Such a pulse cuts the rail and resets ngate, so
the start-up kick fires, but vcas, about 3 pF on the core's 1 um switch, is still at 0.7 to 1.1 V
when SLEEP returns. The copies then conduct while the vcas source, a mirror of the restarting
reference, is still off, so ready is low and hold falls at once, and ibias is freed while the kick
overdrives pgate and before MBc can conduct.

The first attempt held ready_b low while the kick is high, with a thin NMOS on the kick. The
wake_glitch bench (pulses of 5 to 40 ns, 2 us awake each) then read at most 1.27 at four corners,
but 2.35 after 15 ns at ff_hot: the kick had ended, pgate was still 0.15 V below its settled level
and vcas at 0.77 V, so hold freed ibias, which rose to 1.6 V. The second attempt resets vcas with
the rest of the bias: four 2.5 um thick NMOS units on slp in lna_bias empty it within a few
nanoseconds, so any pulse that restarts the reference also restarts vcas and the sense waits for
it as after a long sleep. The kick NMOS stays, since it covers a pulse that ends while vcas is still
falling. The wake_glitch bench now reads at most 1.15 times the operating-point current (ff_cold) and
within 1.27% at 1 us (ss_hot) at the five corners (signoff sim, both leaf blocks extracted).

Sense resistor loading the tank's return
----------------------------------------
The first supply-current sensor had a 5 ohm resistor between the vddrf pad and the tank's
decoupled node. The sp bench with and without lna_test put its loading at 0.053 to 0.069 dB of
S21 over the five corners, against the budget of 0.05 dB. The tank's RF current returns through
its MIMs to gndrf, but a part of it closes through the vddrf wire, and there the resistor adds
about 0.6 ohm to the tank's AC ground. The resistor is now 3 ohm (48 um wide, 3 um long in
res_generic_po), which costs 0.027 to 0.041 dB. The sensor's ratio falls from about 1.4 to 1.26
at tt and still moves by more than the sensor row's band when its halves are merged.

Readings taken before the correlator settled
--------------------------------------------
The first reading deck held each tone level for 100 ns and averaged it over its second half. At
ss_cold the correlator's c1 node settles with a time constant of about 34 ns, so the readings
were still moving by more than 0.2% at the end of their windows at the slow corners. Each level
now lasts 200 ns (480 periods), and the post step reads its last 80 ns.

Carrier in the pin current
--------------------------
The test pad picks up about 10 uA of the 2.4 GHz carrier from the substrate and its bondwire's
coupling. With the tester's source straight on the wire, this current passed through the meter,
and the window means of the pin current moved by about 5% from one run to the next with the
time step. A load board bypasses the pin at the socket, so the board deck has 10 ohm and 1 nF
between the tester's source and the wire, and the reading is the source's current.
