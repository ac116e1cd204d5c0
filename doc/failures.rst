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
