duflna datasheet
================

duflna is a 2.4 GHz ISM-band low-noise amplifier for a sensor-node receiver on SKY130, delivered
as a hard macro with its bondwire plan. The gain stage is an inductively degenerated cascode
whose input device is sized for power-constrained noise matching. A constant-gm beta-multiplier
reference sets the current of the input device through a mirror slice, and the SLEEP pin cuts
every current in the block. The cascode device is thick oxide, and the bias runs from a local rail
behind a thick header that SLEEP cuts, so a continuous 0 dBm tone from a neighbouring radio leaves
every transistor within its rating, awake and asleep. The whole circuit runs from the node's
shared 1.8 V supply.

Both blocks, the gain stage lna_core and the bias lna_bias, are drawn in Magic and assembled
into the die macro lna_die, and every figure below simulates the two blocks' extractions (each
transistor finger and unit, the MIMs and their wiring capacitance), with the die's straps as a
load at the top level. The on-chip coils and the package are simulated from their schematics.
The run that made each figure is named beside it.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pad
     - Kind
     - Function
   * - rfin
     - RF input
     - 50 ohm input, reached through a bondwire that is part of Lg
   * - rfout
     - RF output
     - capacitive tap of the drain tank, into 50 ohm through a bondwire
   * - src
     - RF ground
     - source of M1, two down-bonds to package ground that form Ls
   * - vddrf
     - supply
     - tank supply, carries only the M1 and M2 current
   * - vdd
     - supply
     - bias supply
   * - gndrf
     - RF ground
     - return of the tap, the tuning capacitor and the vddrf decoupling
   * - vss
     - ground
     - substrate, bias and the input side, three down-bonds
   * - sleep
     - logic input
     - high puts the block to sleep, VDD levels, weak pull-up so that an open pin sleeps, about
       2 kohm in series and 1 pF to vss on the die
   * - test
     - current output
     - production self-test reading, a current into a tester that forces 0.3 to 1.0 V (the benches
       force 0.5 V), bypassed on the load board by 10 ohm and 1 nF

Operating conditions are 1.62 to 1.98 V and -40 to 85 C.

Absolute maximum ratings
------------------------

Every transistor is held to its own oxide's rating: |Vds|, |Vgs| and |Vgd| at most 1.98 V for
the thin devices (nfet_01v8, pfet_01v8 and their lvt variants) and 5.5 V for the thick ones
(nfet_g5v0d10v5 and pfet_g5v0d10v5: M2, MBc, the vcas replica and its sense copy, the rail's
header and bleeder, the SLEEP logic and the two sleep pull-downs). The ratings below are the
conditions under which that holds. The rows are judged with both blocks extracted, and the recorded
runs named below were made with lna_core extracted and lna_bias from its schematic.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Rating
     - Shown by
   * - Supply, vdd and vddrf
     - 1.98 V
     - the thin-oxide rating, which the fast corners of every row reach
   * - RF input at 2.4 GHz, awake, continuous
     - 0 dBm (RF transistors held up to +2 dBm)
     - rows ``strong_thin`` and ``strong_thick`` at every corner, and ``runs/strong.txt``
       (``make strong``), which steps the input from -22 to +5 dBm
   * - RF input at 2.4 GHz, asleep, continuous
     - 0 dBm (RF transistors held up to +5 dBm)
     - rows ``strong_sleep_thin`` and ``strong_sleep_thick`` at every corner, and
       ``runs/strong.txt``
   * - SLEEP release under a 0 dBm input
     - reaches its operating point
     - ``runs/strong.txt``: M1's current, averaged over whole periods, against a run with the
       same tone that never sleeps
   * - Temperature
     - -40 to 85 C
     - the locked corners

A strong input rings the die's vss against the board by about 0.1 V at 2.4 GHz and the die's vdd
in opposite phase, so the pads' own supply can exceed 1.98 V at the top of the supply range. Only
thick devices sit across it. The thin bias devices see the local rail, which the header and
18 pF of MIM to the die's vss hold 28 to 45 mV below the pad at tt and the fast corners and within
a few millivolts of ripple, and asleep the rail is cut (see Bias rail and SLEEP input).

Performance
-----------

From ``signoff run signoff/duflna.toml`` (lna_core and lna_bias extracted, lna_test from its
schematic, five corners, ten mismatch samples of sp and startup at tt and 30 of startup and wake
at ss_cold). The worst corner is the one where the figure is closest to its limit. The device-voltage rows judge each transistor
against its own oxide's rating over the -22 dBm segment of the function bench and over 150 ns of
a 0 dBm tone from the operating point (benches strong and strong_sleep).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - Worst (corner)
   * - S21 at 2.4 GHz
     - 11 dB or more
     - 15.96 dB
     - 14.78 dB (ss_hot)
   * - S21 over mismatch (10 samples)
     - 11 dB or more
     - 
     - 15.65 dB (tt sample 2)
   * - Noise figure at 2.4 GHz
     - 5.0 dB or less
     - 2.39 dB
     - 3.09 dB (ss_hot)
   * - S11, 2.35 to 2.45 GHz
     - -8 dB or less
     - -18.5 dB
     - -14.5 dB (ff_cold)
   * - S21 change, VDD +/- 25 mV
     - 0.09 dB or less
     - 0.020 dB
     - 0.037 dB (ss_hot)
   * - M1 current error 1 us after wake
     - 5% or less
     - 0.53%
     - 0.66% (ss_cold)
   * - Wake time to 5%
     - 800 ns or less
     - 580 ns
     - 617 ns (ss_cold)
   * - Peak M1 current after wake, over settled
     - 1.5 or less
     - 1.063
     - 1.133 (ff_cold)
   * - M1 current error 1 us after 50 ns to 1 us asleep
     - 5% or less
     - 0.54%
     - 0.67% (ss_cold)
   * - Wake time to 5% after 50 ns to 1 us asleep
     - 800 ns or less
     - 588 ns
     - 588 ns (tt)
   * - Peak M1 current after 50 ns to 1 us asleep, over settled
     - 1.5 or less
     - 1.075
     - 1.146 (ff_cold)
   * - M1 current error 1 us after SLEEP pulses of 5 to 40 ns
     - 5% or less
     - 0.52%
     - 1.27% (ss_hot)
   * - Peak M1 current after SLEEP pulses of 5 to 40 ns, over settled
     - 1.5 or less
     - 1.075
     - 1.148 (ff_cold)
   * - M1 current after supply ramps over mismatch, ss_cold (30 samples)
     - 0.95 to 1.05
     - 
     - 1.000 (ss_cold sample 1)
   * - M1 current error 1 us after wake over mismatch, ss_cold (30 samples)
     - 5% or less
     - 
     - 0.75% (ss_cold sample 2)
   * - Wake time to 5% over mismatch, ss_cold (30 samples)
     - 800 ns or less
     - 
     - 631 ns (ss_cold sample 20)
   * - Peak M1 current during supply ramps, over settled
     - 1.5 or less
     - 1.007
     - 1.026 (ff_cold)
   * - Power
     - 8 mW or less at tt
     - 5.98 mW
     - 5.98 mW (tt)
   * - Rollett K, 0.1 to 10 GHz
     - 1 or more
     - 3.99
     - 3.25 (ff_cold)
   * - Least mu, 0.1 to 10 GHz
     - 1 or more
     - 1.004
     - 1.003 (ss_hot)
   * - Tone gain from a supply ramp
     - 11 dB or more
     - 15.94 dB
     - 14.75 dB (ss_hot)
   * - Compression at -22 dBm
     - 1 dB or less
     - 0.14 dB
     - 0.25 dB (ss_cold)
   * - Bias headroom at VDD - 25 mV
     - 50 mV or more
     - 91 mV
     - 74 mV (ss_hot)
   * - Thin RF transistors at -22 dBm
     - 1.98 V or less
     - 0.83 V
     - 0.89 V (ss_cold)
   * - Thick transistors at -22 dBm
     - 5.5 V or less
     - 1.88 V
     - 2.15 V (ff_cold)
   * - Thin bias, SLEEP and self-test devices at -22 dBm
     - 1.98 V or less
     - 1.778 V
     - 1.966 V (ff_cold)
   * - Thin RF transistors at 0 dBm, awake
     - 1.98 V or less
     - 1.65 V
     - 1.71 V (ss_cold)
   * - Thick transistors at 0 dBm, awake
     - 5.5 V or less
     - 3.00 V
     - 3.41 V (ff_cold)
   * - Thin bias, SLEEP and self-test devices at 0 dBm, awake
     - 1.98 V or less
     - 1.788 V
     - 1.979 V (ff_cold)
   * - Thin RF transistors at 0 dBm, asleep
     - 1.98 V or less
     - 1.06 V
     - 1.08 V (ss_cold)
   * - Thick transistors at 0 dBm, asleep
     - 5.5 V or less
     - 2.18 V
     - 2.38 V (ff_cold)
   * - Thin bias, SLEEP and self-test devices at 0 dBm, asleep
     - 1.98 V or less
     - 0.562 V
     - 0.570 V (ff_hot)
   * - Sleep current at ff_hot (goal)
     - 1 uA or less
     - 
     - 0.0035 uA (ff_hot)
   * - Input P1dB (model)
     - -22 dBm or more
     - -15.6 dBm
     - -17.0 dBm (ss_cold)
   * - Sidebands, 50 mV ripple at 1 MHz (model)
     - -45 dBc or less
     - -48.46 dBc
     - -45.25 dBc (ss_cold)
   * - Model S21 against the transistors
     - 0.7 dB or less
     - 0.092 dB
     - 0.125 dB (ff_hot)
   * - Self-test reading, -25 dBm over no tone
     - 1.2 or more
     - 1.472
     - 1.332 (ss_hot)
   * - Self-test reading, -25 dBm over -26 dBm
     - 1.03 or more
     - 1.052
     - 1.046 (ss_hot)
   * - Self-test sensor against exp(I_DD R / (n UT))
     - -8% to +10%
     - +2.1%
     - +7.5% (ff_hot)
   * - Self-test block power
     - 10 uW or less at tt
     - 6.3 uW
     - 6.3 uW (tt)

The three model rows come from the model bench, which builds the model at each corner from that
corner's transistor simulations (see Model). The four self-test rows simulate lna_test from its
schematic (see Production test).

Against the earlier sign-off run with lna_bias from its schematic (lna_core extracted, no die
straps, the reference before its cascodes), the figures that moved by more than 0.2 dB are S21
(0.24 dB higher at tt, 0.36 dB at ff_cold and 0.41 dB at ff_hot), S11 (0.25 to 0.54 dB lower),
the sideband (0.5 to 1.3 dB higher) and P1dB at ss_hot (0.91 dB higher). Probe copies of this
run's sp bench at tt, ff_cold and ff_hot, with lna_bias swapped for its earlier schematic and the
strap capacitors removed, give the earlier S21 and S11 back within 0.05 dB. The die straps alone
add 0.17 to 0.30 dB of S21 and lower S11 by 0.4 to 0.6 dB, and the drawn, cascoded bias adds
another 0.04 to 0.10 dB of S21. Probe copies of the model bench at tt, ss_hot and ff_hot split the
sideband the same way: the straps raise it by 0.3 to 0.5 dB, the cascoded schematic of the bias
lowers it by up to 0.3 dB, and the drawn bias raises it by 0.6 to 0.8 dB, which the cascodes only
partly win back (see Design failures). P1dB at ss_hot moves with the bias schematic: -15.13 dBm
with the earlier one and -14.29 dBm with the cascoded one, both with the straps; what in the bias
moves it was not traced. Every row at every corner is tabulated under
Results by corner.

.. image:: sparameters.png

S21 and S11 at tt, ss_cold and ff_hot, from the sp bench of the same run. The lowest gain is at
ss_hot and the highest S11 at ff_cold (see Results by corner).

.. image:: noise.png

The noise figure over the band at tt, ss_hot (highest NF) and ff_cold, from ``runs/nf_band.txt``
(``make nf-band``, the noise bench widened to 41 points, lna_core and lna_bias extracted, lna_test
from its schematic). It rises by at most 0.07 dB across 2.35 to 2.45 GHz.

.. image:: stability.png

The curves are drawn by ``doc/plots.py`` from the sp_wide bench of the same run. mu stays within
1% of 1 below 1 GHz and above 4 GHz, where both ports reflect almost everything, so its margin
is thin by nature.

Bias rail and SLEEP input
-------------------------

lna_bias runs its thin devices from a local rail. A 150 um thick PMOS header feeds the rail from
the vdd pad, and ten 30 um MIMs (18 pF) decouple it to the die's vss. Awake, the header's
on-resistance (65 to 140 ohm over the corners) drops 28 to 45 mV at tt and the fast corners, and
more at the slow ones. That is more than the ringing that passes its RC corner near 100 MHz, so
the rail stays below 1.98 V at the top of the supply range.
Asleep the header is off and a small thick NMOS takes the rail to vss, so no thin bias device is
left across the supply. Every thin device that must act while the rail is cut has moved to the
pad's supply in thick oxide: the SLEEP pull-up and its two buffers, the hold gate, the five
devices that reset the reference, vcas and the wake sense (see Wake), and the two pull-downs in
lna_core.

The reference on the rail is a beta multiplier whose wide side's drain would follow the rail on
pgate, and its cas_sink's drain on pcas. Both have lvt cascodes whose gate vb lies a 3.5 um
res_high_po above ngate in the mirror's drain leg, so ripple on vdd no longer moves the reference
current and vcas through their output conductance: ngate carries 5.3 mV per volt of 1 MHz ripple
on vdd at ss_cold instead of 8.1 mV, and the sideband row gains about 1 dB (see Design failures).
The pmos diode, its mirror and the output mirror are built of 16 um by 8 um units, wide enough
that the diode's Vsg leaves room under pgate for the wide side and its cascode at the crossed
corner ss_hot_low_rc, where the low resistors raise the reference current (review case D3).

The SLEEP pin is bonded to the microcontroller, whose ground is the board's, so the pin carries
the ringing between the two grounds. It reaches the buffer through about 2 kohm of res_high_po
with 1 pF of MIM to the die's vss (a 2 ns corner), and the weak thick pull-up sits on that inner
node. The buffer drives the header through a weak pull-down, so the rail comes up over about
20 ns and the header's inrush on the shared supply peaks near 1.3 mA at ss_cold (a copy of the
wake bench that saves the vdd meter).

.. list-table::
   :header-rows: 1

   * - Corner, 0 dBm input
     - Thin bias devices, awake
     - Header drop
     - Thin bias and self-test devices, asleep
   * - tt
     - 1.784 V
     - 32.4 mV
     - 0.562 V
   * - ff_cold
     - 1.974 V
     - 28.3 mV
     - 0.561 V
   * - ff_hot
     - 1.963 V
     - 44.5 mV
     - 0.570 V

The figures are the largest |Vds|, |Vgs| or |Vgd| of any thin bias or SLEEP device over 150 ns of
a 0 dBm tone (``runs/bias_rail.txt``, lna_core and lna_bias extracted, lna_test from its
schematic). Asleep the largest is the self-test's output device, whose drain is the test pin that
the tester holds at 0.5 V while the rail is at vss. On the pad's supply the bias and SLEEP devices
saw up to 2.09 V awake and 2.05 V asleep (``runs/bias_rail_pad_supply.txt``, recorded before the
rail). The device nearest its rating awake is the inverter after the wake sense, whose output
rides a few millivolts above the rail with the ringing that vcas carries. That record was not
rerun with the kick's NMOS on ready_b; in the sign-off run's strong bench the largest thin bias
figure awake, 1.979 V at ff_cold, is on that NMOS, whose drain is the same node.

Wake
----

Asleep, slp holds ngate, the start-up kick and ready_b at vss and empties vcas within a few
nanoseconds through a 10 um thick NMOS, and a 10 um thick PMOS on awake holds pgate at the rail.
pgate carries about 17 pF of gate capacitance to the rail, so once that PMOS lets go near its
threshold pgate follows the rail as the bleeder empties it, and the reference's PMOS devices stay
off. Every release therefore starts from the same state, whatever
the time asleep and whatever charge is left on the rail (about 1.1 V after 240 ns asleep at
ss_hot).

When SLEEP falls, the header opens and the rail comes up in about 20 ns. The kick rises with it
through its pull-up, because the sense device sees ngate at vss, and the start-up leg pulls pgate
down until the reference conducts. vcas is charged by its own PMOS pair at the reference current
(about 25 uA at tt). The ibias pull-down is driven by ``hold``, which stays high until two copies of
the thick vcas replica, one each side of it on the replica's own stack, carry more than half of
the vcas source current together, that is once the replica carries a quarter of it. The copies
and the replica run in weak inversion at ss_cold, so the 4:1 margin is what covers their
mismatch. After the trip the copies work against only a quarter of the source current, so the
40 mV dip of vcas as M1 turns on cannot trip them back. A thin NMOS on the start-up kick also
holds ready_b low while the kick is high, so that hold waits for the reference to restart. ibias
and M1's gate therefore stay below M1's threshold until MBc can conduct, and M1's current then
rises to its settled value with an overshoot of at most about 5%.

The wake bench releases SLEEP twice after 2 us asleep, and the wake_short bench nine times after
50 ns to 1 us asleep. Over these eleven releases M1's current is within 0.67% of its settled
value 1 us after the release. It stays within 5% of that value from 617 ns after the release at
worst (ss_cold, the first release of the wake bench), against 800 ns, and from 588 ns at worst after a short sleep (tt). ibias's peak
while hold is still high is 0.32 to 0.45 V over the five corners. Over 30 fixed-seed mismatch samples at
ss_cold every supply ramp of the startup bench starts M1, and the wake bench is within 0.75% at
1 us and within 5% from 631 ns at worst. At tt M1's current passes its settled value by about 5%
some 200 ns after the release and returns as vcas settles, so the wake time there, 580 ns, is set
by the end of that overshoot rather than by the rise.

The wake_glitch bench gives SLEEP pulses of 5 to 40 ns, each followed by 2 us awake. Such a pulse
cuts the rail and resets the reference and vcas (at some corners the pin's filter swallows the
5 ns pulse, which then changes nothing). M1's current is within 1.27% of its settled value 1 us
after every pulse, and its peak is at most 1.15 times its operating-point current
(ff_cold).

.. image:: wake.png

The curves are the wake bench of the same run, around the first release at 2 us. The dashed
line is the 1 us point of the wake row. At tt ibias rises to about 0.3 V after the release while
hold is still high and before vcas is up, and M1's current stays at zero until hold falls.

Large signals
-------------

``make strong`` steps a 2.4 GHz tone from -22 to +5 dBm, 150 ns a level from the operating
point, awake and asleep at every corner, with lna_core extracted and lna_bias from its schematic
(``runs/strong.txt``, recorded before the bias was drawn). The
thick M2 takes the drain swing and stays well within its 5.5 V rating up to +5 dBm. The thin RF transistor that limits the input is then M1,
whose gate swings against its source. M1 stays within 1.98 V up to +2 dBm awake at every corner
(1.97 V at ss_cold) and to +5 dBm asleep. The thin bias devices stay within it up to +5 dBm,
awake and asleep. At 0 dBm awake the gain is about 10 dB below its small-signal value. With the thin cascode of the first layout, the devices held
1.98 V only up to -16 dBm at tt and -20 dBm at the fast corners, and M2 saw 3.8 V at 0 dBm.

Asleep, the input network is no longer damped by M1, and its gate swings about 1 V at 0 dBm.
The leakage to the output is about -27.5 dB at -22 dBm at tt. Above -8 dBm M1 conducts on the
gate's peaks and the leakage moves by several dB, which leaves the block asleep: the same
record releases SLEEP at 100 ns under a 0 dBm tone, and M1's current, averaged over whole
periods, is within 0.21% of a run with the same tone that never sleeps, 1 us after the release,
at every corner. The peak of that average after the release is at most 1.13 times the settled
value (ff_cold).

.. image:: compression.png

``make compression`` steps a 2.4 GHz tone from -30 to 0 dBm in 2 dB steps of 150 ns, from the
operating point, at tt, ss_cold and ff_hot (lna_core and lna_bias extracted, lna_test from its
schematic, ``runs/compression.txt``). The
gain holds within 0.5 dB up to -20 dBm at all three corners and then falls as M1 compresses and the drain's trough
reaches the cascode node. The tap now presents about 460 ohm at the drain, which the thick M2
can swing, and the lower vcas level of the local rail leaves M1 0.20 to 0.28 V of Vds, so P1dB
sits about 3 dB lower than on the pad's supply and still 4.9 dB above the specification's -22 dBm
(Design failures, P1dB lost to the lower vcas level). The dashed curves are the model's, from the model bench
at the same corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Model
     - Model less transistors
   * - tt
     - -15.26 dBm
     - -15.61 dBm
     - -0.35 dB
   * - ss_cold
     - -17.10 dBm
     - -17.02 dBm
     - +0.08 dB
   * - ff_hot
     - -13.50 dBm
     - -13.84 dBm
     - -0.34 dB

With the thick M2 the drain's clip comes only near -6 dBm and the compression before it is M1's
own, so the model's cubic sets its P1dB.

Supply ripple
-------------

Ripple on the shared supply reaches the output by two paths. On vdd it moves the bias, mostly vcas,
and so the gain (amplitude). On vddrf it moves the drain's DC level, and with it the junction
capacitance of the thick M2, which detunes the tank (phase). ``make ripple`` puts 1 MHz ripple of
50 mV amplitude on both supply wires, on vdd alone and on vddrf alone, under a -30 dBm tone at tt
and ss_cold, and fits the carrier and both sidebands over 2 us after 1 us of settling (lna_core
and lna_bias extracted, lna_test from its schematic, ``runs/ripple.txt``).

.. list-table::
   :header-rows: 1

   * - Corner, ripple on
     - Lower sideband
     - Upper sideband
     - AM index
     - PM index
   * - tt, both wires
     - -52.1 dBc
     - -48.7 dBc
     - 3.4e-3
     - 5.3e-3 rad
   * - tt, vdd alone
     - -60.5 dBc
     - -61.6 dBc
     - 1.8e-3
     - 0.2e-3 rad
   * - tt, vddrf alone
     - -51.4 dBc
     - -50.4 dBc
     - 1.7e-3
     - 5.4e-3 rad
   * - ss_cold, both wires
     - -48.3 dBc
     - -45.4 dBc
     - 6.3e-3
     - 6.9e-3 rad
   * - ss_cold, vdd alone
     - -54.8 dBc
     - -54.9 dBc
     - 3.6e-3
     - 0.5e-3 rad
   * - ss_cold, vddrf alone
     - -49.7 dBc
     - -48.3 dBc
     - 2.9e-3
     - 6.5e-3 rad

The larger sideband is the upper one at both corners, -45.35 dBc at ss_cold against the
specification's -45 dBc. The model's sideband row reads -48.47 dBc at tt and -45.25 dBc at
ss_cold, 0.23 and 0.10 dB above it. The vdd path is mostly amplitude from vcas, and the vddrf path
mostly phase, 12 degrees behind its amplitude, which lifts the upper sideband. With both wires the
phase lags the amplitude by 19 degrees at ss_cold, so the two sidebands stand 2.9 dB apart. More
fixed tank capacitance would not cut the phase path, because near resonance the tank's phase moves
by omega R dC whatever share of the tank is fixed, and a lower R would cost gain.

The model's sideband, from each wire's path at 1 MHz (see Model), is compared with the larger
transistor sideband of the both-wires case. A run without ripple puts the floor of the fit below
-159 dBc.

Production test
---------------

lna_test reads the zero-lag correlation of the output voltage and the supply current, after
Low-Power In-Circuit Testing of a LNA (section II), as a DC current on the test pin. A tester
with a 2.4 GHz tone source and a DC meter can then screen each die without RF measurement.

.. list-table::
   :header-rows: 1

   * - Part
     - Design
   * - Output detector
     - A 30 fF MIM from rfout onto the gate of a small subthreshold NMOS, biased from a replica
       diode through 160 kohm of res_high_po. A tone on rfout raises the device's mean current
       i1 by the factor I0(v / (n UT)), with v the tone's amplitude at the gate.
   * - Supply-current sensor
     - A 3 ohm res_generic_po resistor in the vddrf feed, between the pad and the tank's decoupled
       node, and a pair of thick PMOS (100 um2 each) whose sources sit across it and whose gates
       are shared. The output side carries the reference current times exp(I_DD R / (n UT)),
       about 1.26 at tt, and is mirrored to the correlator as i2.
   * - Correlator
     - The translinear cell of that paper's Fig. 3 in four subthreshold PMOS, which gives
       i_o = i1 i2 r31 r42 / (i1 r31 + i2 r42) with r31 = 1 and r42 = 1.5, mirrored 1:1 to the
       test pin.

Everything but the sensor runs on the local rail and is cut by SLEEP. The sensor pair's sink is
cascoded by a thick NMOS whose gate is the rail, which cuts the sensor's current asleep, and every
device that spans vddrf and the rail or vss is thick oxide. Asleep the whole circuit draws
0.0034 uA from both supplies at ff_hot (the sleep bench). The block draws 6.3 uW at tt
(selftest_power row, at most 10 uW).

Procedure
~~~~~~~~~

The die is powered at 1.8 V on vdd and vddrf at 27 C with SLEEP low, and the tester forces the
test pin to a fixed voltage between 0.3 and 1.0 V, bypassed on the load board by 10 ohm and
1 nF, so that the carrier that the pad picks up closes on the board and not through the meter.
The benches force 0.5 V. The tester reads the current into the pin and the vddrf supply current

#. with no tone at rfin,
#. with a -25 dBm tone at 2.35, 2.40 and 2.45 GHz in turn.

A die passes when every reading falls within the good band below. The correlator's slowest node
settles with a time constant of about 34 ns at ss_cold, so the test time is set by the tester's
meter.

Rows
~~~~

The selftest bench holds no tone from the operating point, then -26 dBm and -25 dBm at 2.4 GHz
for 200 ns each, and reads the pin current averaged over the last 80 ns of each level. The
selftest_dc bench reads the sensor's current ratio and the block's power at the operating point.
Figures are from ``signoff run signoff/duflna.toml`` with lna_core and lna_bias extracted and
lna_test from its schematic.

=========  =======  =======  =======  ===========  ===========  ==============  ==========
Corner     No tone  -26 dBm  -25 dBm  Tone ratio   Level ratio  Sensor ratio    Sensor
           (nA)     (nA)     (nA)     (1.2 min)    (1.03 min)                   deviation
=========  =======  =======  =======  ===========  ===========  ==============  ==========
tt         353.0    493.6    519.3    1.471        1.052        1.260           +2.1%
ss_hot     295.0    375.6    392.7    1.331        1.046        1.246           +2.7%
ss_cold    188.1    280.4    296.1    1.574        1.056        1.195           -4.5%
ff_cold    404.0    610.7    645.0    1.596        1.056        1.290           +0.7%
ff_hot     580.9    754.5    789.6    1.359        1.046        1.331           +7.5%
=========  =======  =======  =======  ===========  ===========  ==============  ==========

The sensor deviation is the sensor's ratio against exp(I_DD R / (n UT)) with n = 1.7, I_DD the
printed vddrf current and R the sense resistor's value at that corner (3.02 ohm at tt, 3.48 ohm
at the ss corners and 2.63 ohm at the ff corners), and the selftest_sensor row holds it within
-8% to +10%. Two planted faults must fail these rows: the detector's MIM on gndrf instead of rfout
(selftest_tone) and the sensor pair's sources merged (selftest_sensor).

lna_test loads the amplifier through the detector's MIM on rfout and the sense resistor in the
tank's supply, a part of whose RF current returns through the vddrf wire. The sp and noise benches
with and without lna_test (``signoff sim signoff/duflna.toml sp`` and ``noise`` at each corner,
the copy without it taking ``spice/duflna.spice`` and the package and board decks from before the
test pin) give

=========  ===========  ===========  ========  ===========  ===========  ========
Corner     S21 without  S21 with     Change    NF without   NF with      Change
=========  ===========  ===========  ========  ===========  ===========  ========
tt         15.979 dB    15.945 dB    0.034 dB  2.3920 dB    2.3938 dB    0.0018 dB
ss_hot     14.800 dB    14.766 dB    0.034 dB  3.0882 dB    3.0905 dB    0.0023 dB
ss_cold    15.286 dB    15.259 dB    0.027 dB  2.1167 dB    2.1182 dB    0.0015 dB
ff_cold    16.503 dB    16.468 dB    0.035 dB  1.7338 dB    1.7352 dB    0.0014 dB
ff_hot     16.151 dB    16.110 dB    0.041 dB  2.5244 dB    2.5266 dB    0.0022 dB
=========  ===========  ===========  ========  ===========  ===========  ========

against a budget of 0.05 dB of S21 and 0.02 dB of noise figure. The sense resistor was 5 ohm at
first and cost up to 0.069 dB of S21 (see the design failures).

Fault campaign
~~~~~~~~~~~~~~

``make selftest`` (``runs/selftest.py``, record in ``runs/selftest.txt`` and ``runs/selftest.csv``)
applies 82 faults, one at a time, to copies of the schematic netlists: every element of lna_core,
the two coils, the src wires and lna_test's connections to rfout and vddrf, each opened and
shorted (40 catastrophic) and doubled and halved (42 parametric), with each coil's Q halved and
the widths of M1 and M2 among them. A fault is harmful when it breaks a locked row or the
compression row at ss_hot, ss_cold or ff_cold, run with the rows' own benches from the cheapest
up to the first broken row. The readings are taken at the test condition. Every block, lna_core
and lna_bias included, is simulated from its schematic in the campaign.

The good band is the range of the readings over the five process corners at 27 C and 1.8 V and
30 mismatch samples at tt, widened by a tester's accuracy of 1% of the reading plus 1 nA at the
test pin and 1% plus 1 uA for the vddrf current.

=================  ===============
Reading            Good band
=================  ===============
no tone            264 to 486 nA
-25 dBm, 2.35 GHz  373 to 653 nA
-25 dBm, 2.40 GHz  378 to 668 nA
-25 dBm, 2.45 GHz  381 to 681 nA
vddrf current      2.64 to 3.77 mA
=================  ===============

None of 30 further mismatch samples at tt (another seed) falls outside the band. A fault is
detected when any reading does. The band comes from the schematics. With lna_core and lna_bias
extracted, the sign-off run reads 353.0 nA without a tone and 519.3 nA at -25 dBm and 2.40 GHz
at tt, inside it.

======================  ===============  ====================  ===============
Faults                  By the readings  By the vddrf current  By both
======================  ===============  ====================  ===============
41 harmful              17 (41%)         21 (51%)              28 (68%)
41 harmless             2 (5%)           1 (2%)                3 (7%)
all 82                  19 (23%)         22 (27%)              31 (38%)
======================  ===============  ====================  ===============

Low-Power In-Circuit Testing of a LNA detects 30 of its 37 faults (81%). This design detects 28
of its 41 harmful faults (68%) with the readings and the vddrf current together, and 31 of all
82. The band is wide because it spans the process corners at the test condition, so most
parametric faults stay inside it. Thirteen harmful faults are seen by no DC reading: M2 doubled,
R_iso opened and shorted, Cb halved, the vcas decoupling opened, C1 halved, Lg shorted, doubled,
halved and with its Q halved, Ld with its Q halved, the src pad shorted to vss and the src wires
halved. The two Q faults break only the model's agreement with the transistors (model_s21),
because the model takes the coils' Q from the corner and not from the faulty netlist. On the
schematic the good design's startup bench needs gmin stepping at ff_cold, so that row is not
judged there, and eight runs of three faults that an earlier row had already found harmful gave
no figure for the same reason (listed in the record).

.. image:: selftest.png

Each fault's readings at tt, 27 C and 1.8 V, as distances from the centre of the good band in
half-widths of the band, so that the grey stripe is the band. Filled marks are harmful faults.

Design values
-------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Note
   * - M1
     - 350 um / 0.15 um, 100 fingers of 3.5 um
     - W_opt = 1/(3 omega L Cox Rs) with the kit's toxe of 4.148 nm
   * - M1 current, gm
     - 3.07 mA, 44.1 mS (tt)
     - 2.22 mA at ss_cold, 4.24 mA at ff_hot (model bench)
   * - Cgs first estimate
     - 0.29 pF
     - 2/3 W L Cox
   * - C_in recomputed
     - 0.60 pF extracted, 0.55 pF on the schematic, both with the thin M2
     - from the Lg that tunes Im(Z11) of the stage, with overlaps, Miller and the gate wiring
   * - omega_T
     - 8.3e10 rad/s (13.2 GHz)
     - gm / C_in at tt, schematic
   * - Ls
     - 0.67 nH
     - two 1.15 mm src down-bonds coupled by 0.3, no on-chip part (omega_T Ls = 55 ohm)
   * - Lg retuned
     - 0.99 nH bondwire plus 7.6 nH on chip
     - 15.8 nH from 2/3 W L Cox, 9.3 nH on the first schematic, 8.1 nH on the extraction with a thin
       M2, 7.6 nH with the thick M2 (``runs/lg_tuning.txt``, ``runs/extracted_tuning.txt``)
   * - DC block Cb
     - 1.82 pF MIM (2.04 pF at high C)
     - with R_iso, 54.6 ns at ss_hot against the 58 ns wake bound
   * - R_iso
     - 18.7 kohm res_high_po (21.2 kohm at high R)
     - adds 0.04 dB of NF at tt (``runs/noise_contributions.txt``, both leaf blocks extracted)
   * - M2
     - 600 um / 0.5 um nfet_g5v0d10v5, 100 fingers of 6 um
     - thick oxide, so the drain swing of a 0 dBm input stays within its 5.5 V rating
   * - Mirror
     - MB 5 fingers (nfet_01v8) in series with MBc 5 fingers (nfet_g5v0d10v5) on vcas
     - 1:20.6 against M1 and M2 (``signoff/lna_core.toml``, extracted)
   * - vcas
     - 1.27 V (tt), 1.24 to 1.30 V over corners at VDD - 25 mV
     - M2's thick replica (4.8 um) on a res_high_po level (``runs/operating_points.txt``, schematic)
   * - M1's Vds
     - 0.27 V (tt), 0.19 V (ss_cold) to 0.36 V (ff_hot)
     - at least 0.125 V beyond M1's Vdsat at every corner (``runs/operating_points.txt``)
   * - Drain tank
     - Ld 4.6 nH, 34 fF tuning MIM, Rp near 530 ohm
     - C1 0.52 pF series, C2 0.73 pF shunt, about 460 ohm at the drain
   * - vddrf decoupling
     - 16 pF in nine 30 um MIM units
     - resonates with the wires near 1.1 GHz
   * - Reference
     - 25 uA beta multiplier, 1:16 pair, L 1 um (n) and 8 um (p), the wide side cascoded
     - 6x output mirror into MB (L 8 um), 1x through its own PMOS pair (L 2 um) into the vcas stack
   * - Local rail
     - 150 um / 0.5 um pfet_g5v0d10v5 header, 18 pF in ten 30 um MIM units to vss
     - off asleep, with a thick NMOS that takes the rail to vss
   * - SLEEP input
     - 2 kohm res_high_po in series, 1 pF MIM to vss
     - thick pull-up, buffers and hold gate on the pad's supply

The kit's transistor model has no gate resistance, and capacitance-only extraction adds none.
M1's fingers are contacted at both ends (200 poly contacts over 100 fingers, counted in the GDS),
which gives 2.1 ohm at tt and 3.0 ohm at ss_hot. Inserted into the extracted core, that costs up
to 0.16 dB of S21 and 0.14 dB of NF (``runs/gate_resistance.txt``). Project rows hold S21 at
11.26 dB and NF at 4.76 dB to keep that room, plus 0.1 dB, at every corner.

Model
-----

``duflna/model.py`` is a two-port of the whole amplifier in its bench at 2.4 GHz, solved by nodal
analysis and converted to S-parameters with scikit-rf. The model bench
(``duflna/model_bench.py``, bench ``model`` of ``signoff/duflna.toml``) builds it at each corner
from that corner's transistor simulations, run through the sign-off's header and netlists, and
prints its figures beside the transistors'. It shares no result with the other benches.

* Devices. The operating point of the whole circuit gives every finger of M1 and M2 in the
  extracted core: gm, gds, gmbs, the BSIM4 intrinsic charge matrix, the overlaps and the
  junctions. Fingers drawn with source and drain swapped are turned round, and the fingers of
  each device are summed into one four-terminal admittance.
* Passives. The MIMs and poly resistors take their values at the corner from the same operating
  point. The extracted wiring capacitance between the core's nets is kept, and so are the die
  straps' capacitors that ``spice/duflna.spice`` puts between the die's pins. The bias nets (ibias,
  the slice's drain, hold and slp) are taken as ac ground, and vcas has its decoupling and the
  conductance of the replica stack.
* Package and coils. The bondwires of ``bench/package.spice`` (0.9 nH/mm, Q of 20, neighbour
  coupling) and the coils of ``spice/lna_coils.spice`` at the corner's coil Q, with loss rising
  as the square root of frequency, and the 60 fF pads.
* Noise. Channel noise of M1 and M2 is 4kT gamma gm, with gamma taken from the .noise of one
  finger held at its device's bias. Every resistive loss is a thermal source at the corner's
  temperature. The drawn gate resistance of M1 (``runs/gate_resistance.txt``) can be added in
  series with its gate as a resistor with its own noise.
* Large signal. Five 100 ns tone segments from the operating point (-30, -24, -18, -14 and
  -10 dBm) give the gain at each level. A cubic, output = a1 E + 3/4 a3 E^3 with E the source EMF,
  is fitted to the gain over the segments within 3 dB of the small-signal gain, because a cubic
  describes only weak compression, and it is held at its value at the top fitted level above
  that. The drain swing, from the model's drain-to-output ratio, is cut at its trough where it
  meets the cascode node, M2's Vds at rest. P1dB is where the two together take 1 dB from the
  small-signal gain.
* Supply. Ripple reaches S21 through three nodes: M1's gate (through the bias), vcas and the
  drain (through Ld from vddrf). Small steps of current into the gate and into vcas, and of the
  vddrf supply, each move all three nodes, and S21 at 2.4 GHz before and after each step gives
  S21's complex sensitivity s_n to each node. An ac run at 1 MHz from each supply wire alone gives
  each node's transfer H_n, lag included. With ripple of amplitude A on a wire, the AM phasor is
  A sum Re(s_n) H_n and the PM phasor A sum Im(s_n) H_n, and the two wires add. The upper
  sideband is (am + j pm) / 2 and the lower conj(am - j pm) / 2, so a lag between the paths
  lifts one side, and the sideband row takes the larger.

The model's S21 is within 0.11 dB of the transistors' and its NF within 0.03 dB at every corner
(sign-off run, both leaf blocks extracted). Before the model took the die straps' capacitors, its
S21 read up to 0.39 dB high at the fast corners.
On the pad's supply its S21 read 0.27 to 0.32 dB high, because the 18 pF of bias decoupling tied
the vdd wire, which the model leaves out, to vss at 2.4 GHz. That decoupling now sits on the rail
behind the header. With the gate resistance the model loses 0.08 to 0.16 dB of S21 and gains
0.06 to 0.15 dB of NF. ``runs/gate_resistance.txt``, which inserts the same resistor into the
extracted core, was run on the thin cascode. Its parameters by corner, from the model bench at
each corner on the same netlists as the sign-off:

.. include:: model_table.rst

The planted fault ``tests/faults/reference_pmos_short.patch`` draws the reference's PMOS pair and
output mirror at L = 0.5 um. The sign-off must see the sideband row fail with it, and in the
clean-clone run it fails at three of the five corners, down to -38.7 dBc at ss_cold.

Results by corner
-----------------

Every row of ``signoff/duflna.toml``, with its value at each corner. All come from transistor
simulations with lna_core and lna_bias extracted, lna_test and the coils and the package from
their schematics. The model rows come from the model bench, and the other rows from the sign-off
run of the benches. Rows over mismatch show the worst of the ten samples at tt.

.. include:: corner_table.rst

Layout
------

.. image:: layout.png

lna_core is 21,919 um2. The transistor rows sit in the middle of the left half inside their own
p+ guard ring. M1 is in two halves of 50 fingers with the mirror slice MB between them, at a
0.48 um pitch. M2 is in a second row above, drawn with the kit's thick-oxide generator at a
0.79 um pitch, with MBc between its halves over MB and two dummies at each end, and joined to
M1 on metal 2. Magic writes the thick-oxide marker as one rectangle over the whole of that row.
Cb, the vcas and ibias decoupling, and the tank and tap capacitors surround the rows, and the nine
vddrf decoupling units fill the right half. The two sleep pull-downs are thick devices beside the
ibias and vcas decoupling (5 um on ibias, 1 um on vcas), because their gates are driven from the
pad's supply. One p+ ring to vss encloses the whole core, and nothing else taps the substrate.
The extraction holds 237 devices (111 of them thick, dummies included) and 1.62 pF of wiring
capacitance, 183 fF of it on the drain.
``layout/lna_core.tcl`` draws it with the kit's generators, and ``doc/layout_png.py`` draws the
picture from the GDS. ``signoff run signoff/lna_core.toml`` finds no DRC error and an LVS match,
with a mirror ratio of 20.4 to 21.1 at its three corners. The planted fault
``tests/faults/thin_cascode.patch`` redraws M2 and MBc as thin devices in the schematic and the
layout together, so that LVS still matches, and the 0 dBm row on the thin RF transistors must
catch it (4.07 V at ff_cold in the sign-off run on a clean clone).

Magic's capacitance extraction adds the overlap of metal 4 over metal 3 across each MIM, about
4% of the MIM's own value (743 fF across the vddrf decoupling and 80 fF across Cb, read from the
extraction with the thin cascode). Whether that
counts the MIM's plates a second time was not checked. If it does, the input and the tank sit
slightly higher in frequency than the extracted figures show.

Bias layout
~~~~~~~~~~~

.. image:: layout_bias.png

lna_bias is 172.0 um by 152.8 um (26,282 um2) and is drawn by ``layout/lna_bias.tcl`` from the
kit's generators. Its thin devices sit in a band across the top and its thick devices along the
bottom, with the ten rail decoupling MIMs between them. A strip along the top edge holds the
two lvt cascodes and the vb resistor.

======================================  ==========================================================
Group                                   Arrangement
======================================  ==========================================================
beta multiplier pair (1:16)             21 units of w = 8 um, l = 1 um in one row: dummy, cas_sink,
                                        eight wide, diode, eight wide, sense, dummy, so the pair is
                                        symmetric about the diode
PMOS diode, mirror and 6x output        16 units of w = 16 um, l = 8 um with a dummy at each end,
                                        in the order B B B D B B B M M B B B D B B B
vcas source pair and ready quarters     20 units of w = 12 um, l = 2 um, nf = 2 with two dummies,
                                        mirrored about the centre (D S D S R E D S D S and back)
replica and its two ready copies        three thick 4.8 um devices on one stack strap, the replica
                                        between its copies
reset devices                           the pgate PMOS between the thick logic and the header, in its
                                        own n-well on the rail, and the three NMOS on slp left of the
                                        thick NMOS row. pgate reaches the PMOS in a sleeve of rail
                                        metal, so that it gains no capacitance to vss. The four
                                        2.5 um units that empty vcas sit at the right end of the
                                        NMOS band, their gates on a metal 3 slp track from the slp
                                        riser, and the kick's NMOS on ready_b beside the ready filter
source resistor                         the middle strip of three, both dummy strips on vss
cascodes and vb resistor                the wide side's cascode (16 fingers of w = 4 um) and the
                                        sink's (4 fingers) above the pair, the resistor beside them
======================================  ==========================================================

Every dummy has its gate, drain and source on its body net. The thin PMOS sit in one n-well whose
n+ ring is tied to the rail, because their bodies are on the rail, with an n+ strip between
the PMOS mirror row and the vcas row that keeps the 16 um units within the latch-up rule LU.3. The header, the SLEEP pull-up
and the thick logic share a separate thick n-well tied to vdd. A p+ ring to vss surrounds the
whole block, with a second bar that closes a ring around the thin NMOS band. ibias, vcas, slp
and hold end on metal 4 at the top edge, facing lna_core, and vdd and sleep on metal 4 at the
bottom edge. The extraction holds 180 devices and 156 wiring capacitors.

``signoff run signoff/lna_bias.toml`` checks DRC, LVS and one row, the current that lna_bias
sources from ibias into a gate held at 0.78 V with SLEEP low (``bench/bias_current.sp``), which
must lie between 97 and 225 uA. The planted fault ``tests/faults/layout_bias_open_drain.patch``
leaves two of the twelve output-mirror units without their drain via, and the row catches it at
ss_cold (90.0 uA in the sign-off run's fault check; the row reads 149.1 uA at tt, 108.0 uA at
ss_cold and 203.8 uA at ff_hot on the drawn block).

Die macro
---------

.. image:: layout_die.png

lna_die places lna_core above lna_bias and keeps the two on-chip coils' areas clear on either
side, with Lg on the left beside Cb and Ld on the right beside the tank. Its outline is
739.5 um by 286.0 um (211,497 um2), and the coils' keep-outs take 128,125 um2 of it. lna_core's
origin is at (311.8, 224.0) in the die's coordinates, which start at the lower left corner, and
lna_bias's origin is at (287.0, 12.0). ``layout/lna_die.tcl`` places the two blocks from their
.mag files and draws only the straps and pins, and it writes the GDS, the .mag and the LEF into
``build/layout``. The picture of lna_bias alone is ``layout_bias.png``.

The bias block is placed so that its ibias pin lies under the core's ibias column, 16 um below
the core's ring. Inside lna_core, ibias, vcas, slp and hold reach its bottom edge on metal 5
columns 1.6 um wide, centred at x = 20.0, 24.0, 31.2 and 35.8 um in the core's coordinates, and
slp and hold first leave their gates on metal 1. In the gap each bias pin rises on metal 4 and
meets its column through a metal 5 jog where the two do not line up. A metal 1 sheet across the
gap joins the core's ring to the bias block's ring on vss. The core's mirror ratio is unchanged by the columns (20.44 to 21.08 from
``signoff run signoff/lna_core.toml``).

Pins
~~~~

Every pin is labelled on metal 5 in the top cell. The pad nets end at the die's top and bottom
edges, 6 um deep, and are strapped from there to the pads of the pad ring. gin and drain end at
the edges of the coil keep-outs, where each coil's lead crosses its clear ring. Positions are
from ``build/layout/lna_die.lef``.

======  ======  ===============  ================  ===========================================
Pin     Metal   x (um)           y (um)            Connects to
======  ======  ===============  ================  ===========================================
gin     met5    270.0 to 272.0   197.8 to 204.2    Cb's top plate in lna_core, and Lg
drain   met5    502.5 to 504.5   237.0 to 238.8    M2's drain, Ctune and C1, and Ld
src     met5    302.8 to 314.8   280.0 to 286.0    M1's source bar
gndrf   met5    376.8 to 388.8   280.0 to 286.0    the return of the tank, tap and decoupling
rfout   met5    396.8 to 408.8   280.0 to 286.0    the tap between C1 and C2
vddrf   met5    426.8 to 438.8   280.0 to 286.0    the vddrf decoupling, and Ld's supply end
vss     met5    275.0 to 285.0   0.0 to 6.0        both guard rings, through the gap's sheet
vdd     met5    429.5 to 439.5   0.0 to 6.0        lna_bias's vdd pin
sleep   met5    445.5 to 451.5   0.0 to 6.0        lna_bias's sleep pin
rail    met4    372.0 to 374.0   108.0 to 110.0    lna_bias's local rail, for lna_test
ngate   met2    307.0 to 308.0   147.85 to 148.35  the reference's ngate, for lna_test's sinks
======  ======  ===============  ================  ===========================================

The sleep pin of lna_bias lies left of its vdd pin, so the sleep strap passes under the vdd
strap on metal 4 to keep the pad ring's order.

rail and ngate are pinned on the bias block's own metal for lna_test, which is not drawn yet and
is simulated from its schematic beside the die (``spice/duflna.spice``). There the vddrf pad
reaches the die's vddrf pin through lna_test's 3 ohm sense resistor, so the pin is the tank's
decoupled node, and the test pad has no pin on lna_die.

Coil keep-outs
~~~~~~~~~~~~~~

Each coil is taken as a square spiral on metal 5 with 10 um tracks at 2 um spacing, and its outer
size is found from the modified Wheeler formula (Mohan et al., IEEE JSSC, 1999). A clear ring of
20 um is kept around it. ``.venv/bin/python -m duflna.coil`` gives the sizes.

====  ==========  =====  ==========  ==========  ============  ===================================
Coil  Inductance  Turns  Outer (um)  Inner (um)  Kept (um)     Area in the die (um)
====  ==========  =====  ==========  ==========  ============  ===================================
Lg    7.6 nH      6      228.8       88.8        270 by 270    x 0.0 to 270.0, y 16.0 to 286.0
Ld    4.6 nH      5      194.0       78.0        235 by 235    x 504.5 to 739.5, y 51.0 to 286.0
====  ==========  =====  ==========  ==========  ============  ===================================

Bonding plan
~~~~~~~~~~~~

The wires of ``bench/package.spice``, in pad-ring order, and the pin that each one's pad is
strapped to. Going round the die, the order is the bottom edge from right to left, then Lg's
outer end on the left, then the top edge from left to right.

=======  ===========  =====================================
Wire     Length (mm)  Lands on
=======  ===========  =====================================
sleep    1.0          sleep
vdd      1.0          vdd
vss1     0.6          vss
vss2     0.6          vss
vss3     0.6          vss
rfin     1.1          Lg's outer end, outside lna_die
src1     1.15         src
src2     1.15         src
gndrf1   0.8          gndrf
gndrf2   0.8          gndrf
rfout    1.1          rfout
vddrf    1.0          vddrf
test     1.0          the test pad, not on lna_die until lna_test is drawn
=======  ===========  =====================================

Sign-off
~~~~~~~~

``signoff run signoff/lna_die.toml`` finds no DRC error, an LVS match against
``spice/lna_die.spice`` with both blocks, and a LEF that agrees with the layout. Its one row is
M1's drain current with the die awake, from vddrf through a meter that stands in for Ld, with gin
returned through 50 ohm and src and gndrf grounded (``bench/die_current.sp``).

=======  =======================  =======================
Corner   Schematic (mA)           Extracted (mA)
=======  =======================  =======================
tt       3.09                     3.08
ss_cold  2.26                     2.21
ff_hot   4.24                     4.28
=======  =======================  =======================

The schematic column is from ``signoff sim signoff/lna_die.toml die_current --schematic`` and the
extracted column from the sign-off run. The row holds it between 2.0 and 4.7 mA.

The straps add wiring capacitance to the nets that leave the die. The drain strap crosses the
vddrf decoupling on its way to Ld, so it is drawn only as wide as its via's enclosure (1.8 um),
which took its load from 43 fF to 34 fF. ``signoff extract`` of lna_die less the extractions of
its two leaf blocks gives the straps' wiring between die pins, and ``spice/duflna.spice`` loads
the top level with it (25 fF from drain to vddrf and 9 fF from drain to the grounds, 19 fF on
rfout, 8 fF on src, 6 fF on gin and 17 fF on sleep), so every bench of the models configuration
sees the straps with both leaf blocks extracted. The few femtofarads that the straps add between
nets inside the die (7 fF from src to vcas, 5 fF from vcas to vss, 8 fF on slp, under 3 fF on
ibias and hold) are left out, since vcas and ibias carry 1.8 pF and 1 pF of decoupling and slp
already carries 84 fF of wiring and the gate of the 150 um header.
