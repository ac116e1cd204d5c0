duflna datasheet
================

duflna is a 2.4 GHz ISM-band low-noise amplifier for a sensor-node receiver on SKY130, delivered
as a hard macro with its bondwire plan. The gain stage is an inductively degenerated cascode
whose input device is sized for power-constrained noise matching. A constant-gm beta-multiplier
reference sets the current of the input device through a mirror slice, and the SLEEP pin cuts
every current in the block. The cascode device is thick oxide, so a continuous 0 dBm tone from a
neighbouring radio leaves the RF transistors within their ratings, awake and asleep. The whole
circuit runs from the node's shared 1.8 V supply.

The gain stage, lna_core, is drawn in Magic and every figure below simulates its extraction
(each transistor finger, the MIMs and 1.62 pF of wiring capacitance). The bias block, the
on-chip coils and the package are simulated from their schematics. The run that made each
figure is named beside it.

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
     - high puts the block to sleep, VDD levels, weak pull-up so that an open pin sleeps

Operating conditions are 1.62 to 1.98 V and -40 to 85 C.

Absolute maximum ratings
------------------------

Every transistor is held to its own oxide's rating: |Vds|, |Vgs| and |Vgd| at most 1.98 V for
the thin devices (nfet_01v8, pfet_01v8 and their lvt variants) and 5.5 V for the thick ones
(nfet_g5v0d10v5: M2, MBc, the vcas replica and its sense copy). The ratings below are the
conditions under which that holds, with lna_core extracted.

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

The bias and SLEEP devices that sit across the die's supply are the exception. A strong input
rings the die's vss against the board by about 0.1 V at 2.4 GHz and vdd in opposite phase, and
18 pF of MIM from vdd to vss in lna_bias holds them to 1.88 V at tt under 0 dBm and to 1.81 V
at tt under -22 dBm. At a 1.98 V supply (ff_cold, ff_hot) they see 1.99 V at -22 dBm and up to
2.09 V at 0 dBm, and more decoupling or more vss wires take off at most 32 mV
(``runs/bias_rail.txt``). Supply ripple at the top of the supply range therefore reaches these
devices directly, and only the supply itself can keep them within 1.98 V. These rows are unmet
and listed in ``signoff/pending``.

Performance
-----------

From ``signoff run signoff/duflna.toml`` as ``.ci/run`` ran it on a clean clone (lna_core
extracted, five corners, ten mismatch samples of sp and startup at tt). The worst corner is the
one where the figure is closest to its limit. The device-voltage rows judge each transistor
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
     - 15.69 dB
     - 14.67 dB (ss_hot)
   * - Noise figure at 2.4 GHz
     - 5.0 dB or less
     - 2.32 dB
     - 3.02 dB (ss_hot)
   * - S11, 2.35 to 2.45 GHz
     - -8 dB or less
     - -18.4 dB
     - -14.5 dB (ff_cold)
   * - S21 change over VDD +/- 25 mV
     - 0.09 dB or less
     - 0.039 dB
     - 0.065 dB (ss_cold)
   * - M1 current error 1 us after SLEEP falls
     - 5% or less
     - 0.007%
     - 1.28% (ss_cold)
   * - Peak M1 current after SLEEP falls, over settled
     - 1.5 or less
     - 1.00
     - 1.002 (ff_hot)
   * - Peak M1 current during supply ramps, over settled
     - 1.5 or less
     - 1.00
     - 1.006 (ff_hot)
   * - Active power
     - 8 mW or less at tt
     - 6.15 mW
     - not bounded at other corners
   * - Least Rollett K, 0.1 to 10 GHz
     - 1 or more
     - 3.32
     - 2.73 (ff_cold)
   * - Least mu, 0.1 to 10 GHz
     - 1 or more
     - 1.003
     - 1.003 (ss_hot)
   * - Tone gain from a supply ramp
     - 11 dB or more
     - 15.68 dB
     - 14.66 dB (ss_hot)
   * - Compression at -22 dBm
     - 1 dB or less
     - 0.06 dB
     - 0.12 dB (ss_cold)
   * - Thin RF transistors at -22 dBm
     - 1.98 V or less
     - 0.83 V
     - 0.88 V (ss_cold)
   * - Thick transistors at -22 dBm
     - 5.5 V or less
     - 1.78 V
     - 2.03 V (ff_cold)
   * - Thin bias and SLEEP devices at -22 dBm
     - 1.98 V or less
     - 1.81 V
     - 1.99 V (ff_hot), unmet
   * - Thin RF transistors at 0 dBm, awake
     - 1.98 V or less
     - 1.64 V
     - 1.71 V (ss_cold)
   * - Thick transistors at 0 dBm, awake
     - 5.5 V or less
     - 3.19 V
     - 3.66 V (ff_cold)
   * - Thin bias and SLEEP devices at 0 dBm, awake
     - 1.98 V or less
     - 1.88 V
     - 2.09 V (ff_hot), unmet
   * - Thin RF transistors at 0 dBm, asleep
     - 1.98 V or less
     - 1.05 V
     - 1.07 V (ff_hot)
   * - Thick transistors at 0 dBm, asleep
     - 5.5 V or less
     - 2.21 V
     - 2.41 V (ff_cold)
   * - Thin bias and SLEEP devices at 0 dBm, asleep
     - 1.98 V or less
     - 1.86 V
     - 2.05 V (ff_hot), unmet
   * - Sleep current
     - 1 uA or less at ff_hot (goal)
     -
     - 0.17 uA (ff_hot)
   * - Input P1dB (model)
     - -22 dBm or more
     - -13.0 dBm
     - -14.2 dBm (ss_cold)
   * - Sidebands, 50 mV ripple at 1 MHz (model)
     - -45 dBc or less
     - -49.4 dBc
     - -45.8 dBc (ss_cold)
   * - Model S21 against the transistors
     - 0.7 dB or less
     - 0.30 dB
     - 0.32 dB (ff_cold)

The three unmet rows are the thin devices of the bias and the SLEEP buffer that sit across the
die's supply. At ff_cold and ff_hot the supply is 1.98 V, the thin-oxide rating itself, and any
ringing of the die's supply takes them above it (see Absolute maximum ratings). They are listed
in ``signoff/pending``.

The last three rows come from the model bench, which builds the model at each corner from that
corner's transistor simulations (see Model). Every row at every corner is tabulated under
Results by corner.

.. image:: sparameters.png

S21 and S11 at tt, ss_cold and ff_hot, from the sp bench of the same run. The lowest gain is at
ss_hot and the highest S11 at ff_cold (see Results by corner).

.. image:: noise.png

The noise figure over the band at tt, ss_hot (highest NF) and ff_cold, from ``runs/nf_band.txt``
(``make nf-band``, the noise bench widened to 41 points, lna_core extracted). It rises by less
than 0.1 dB across 2.35 to 2.45 GHz.

.. image:: stability.png

The curves are drawn by ``doc/plots.py`` from the sp_wide bench of the same run. mu stays within
1% of 1 below 1 GHz and above 4 GHz, where both ports reflect almost everything, so its margin
is thin by nature.

Wake
----

When SLEEP falls, the reference restarts in about 50 ns and charges vcas with 12.5 uA. The
ibias pull-down is driven by ``hold``, which stays high until a copy of the thick vcas replica,
on the replica's own stack, carries more than half of the vcas source current. ibias and M1's
gate therefore stay at ground until MBc can conduct, and M1's current then rises without
overshoot. A thin inverter on vcas, as used with the thin cascode, would release ibias near
0.6 V of vcas while a thick MBc needs about 1.1 V, and M1 would draw 2.6 to 2.9 times its
settled current after each release (wake bench, schematic).

.. image:: wake.png

The curves are the wake bench of the same run, around the first release at 2 us. The dashed
line is the 1 us point of the wake row.

Large signals
-------------

``make strong`` steps a 2.4 GHz tone from -22 to +5 dBm, 150 ns a level from the operating
point, awake and asleep at every corner, with lna_core extracted (``runs/strong.txt``). The
thick M2 takes the drain swing: at +5 dBm it sees at most 3.74 V awake (ff_cold) and 2.68 V
asleep, well within its 5.5 V rating. The thin RF transistor that limits the input is then M1,
whose gate swings against its source. M1 stays within 1.98 V up to +2 dBm awake at every corner
(1.96 V at ss_cold) and to +5 dBm asleep (1.95 V at ff_cold). At 0 dBm awake the gain is 9 to
10 dB below its small-signal value. With the thin cascode of the first layout, the devices held
1.98 V only up to -16 dBm at tt and -20 dBm at the fast corners, and M2 saw 3.8 V at 0 dBm.

Asleep, the input network is no longer damped by M1, and its gate swings about 1 V at 0 dBm.
The leakage to the output is -26 to -28 dB at -22 dBm. Above -8 dBm M1 conducts on the gate's
peaks and the leakage moves by up to 8 dB (ff_hot), which leaves the block asleep: the same
record releases SLEEP at 100 ns under a 0 dBm tone,
and M1's current, averaged over whole periods, is within 0.3% of a run with the same tone that
never sleeps, 1 us after the release. The peak of that average after the release is within 0.1%
of the settled value.

.. image:: compression.png

``make compression`` steps a 2.4 GHz tone from -30 to 0 dBm in 2 dB steps of 150 ns, from the
operating point, at tt, ss_cold and ff_hot (lna_core extracted, ``runs/compression.txt``). The
gain holds within 0.5 dB up to -16 dBm and then falls as M1 compresses and the drain's trough
reaches the cascode node. The tap now presents about 460 ohm at the drain, which the thick M2
can swing, so P1dB sits 4 to 7 dB lower than with the thin cascode's 290 ohm tap and still at
least 7 dB above the specification's -22 dBm. The dashed curves are the model's, from the model bench
at the same corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Model
     - Model less transistors
   * - tt
     - -12.23 dBm
     - -12.97 dBm
     - -0.74 dB
   * - ss_cold
     - -14.68 dBm
     - -14.20 dBm
     - +0.48 dB
   * - ff_hot
     - -10.67 dBm
     - -11.40 dBm
     - -0.73 dB

The model fits its cubic to five tone segments up to -10 dBm, because with the thick M2 the
drain's clip comes only near -6 dBm and the compression before it is M1's own.

Supply ripple
-------------

``make ripple`` puts 1 MHz ripple of 50 mV amplitude on the shared supply under a -30 dBm tone,
at tt and ss_cold, and fits the carrier and both sidebands over 2 us after 1 us of settling
(lna_core extracted, ``runs/ripple.txt``). The model gives one figure for both sidebands and is
compared with the larger.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lower sideband
     - Upper sideband
     - Model
     - Model less larger
   * - tt
     - -49.9 dBc
     - -47.5 dBc
     - -49.4 dBc
     - -1.9 dB
   * - ss_cold
     - -45.6 dBc
     - -44.2 dBc
     - -45.8 dBc
     - -1.6 dB

With the thick cascode the transistors' upper sideband at ss_cold is 0.8 dB above the
specification's -45 dBc, while the sideband row, which the specification takes from the model,
reads -45.8 dBc. The two sidebands differ by 1.5 to 2.3 dB, against 0.7 dB with the thin
cascode, so the phase modulation has grown beyond what the model's static S21 at VDD +/- 25 mV
shows. The case is open in ``signoff/pending``. A run without ripple puts the floor of the fit
at -126 dBc.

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
     - 3.22 mA, 45.8 mS (tt)
     - 2.29 mA at ss_cold, 4.5 mA at ff_hot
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
     - adds 0.05 dB of NF (``runs/noise_contributions.txt``, schematic with the thin M2)
   * - M2
     - 600 um / 0.5 um nfet_g5v0d10v5, 100 fingers of 6 um
     - thick oxide, so the drain swing of a 0 dBm input stays within its 5.5 V rating
   * - Mirror
     - MB 5 fingers (nfet_01v8) in series with MBc 5 fingers (nfet_g5v0d10v5) on vcas
     - 1:20.6 against M1 and M2 (``signoff/lna_core.toml``, extracted)
   * - vcas
     - 1.39 V (tt), 1.32 to 1.48 V over corners at VDD - 25 mV
     - M2's thick replica (2.4 um) on a res_high_po level (``runs/operating_points.txt``, schematic)
   * - M1's Vds
     - 0.37 V (tt), 0.24 V (ss_cold) to 0.50 V (ff_hot)
     - at least 0.17 V beyond M1's Vdsat at every corner (``runs/operating_points.txt``)
   * - Drain tank
     - Ld 4.6 nH, 34 fF tuning MIM, Rp near 530 ohm
     - C1 0.52 pF series, C2 0.73 pF shunt, about 460 ohm at the drain
   * - vddrf decoupling
     - 16 pF in nine 30 um MIM units
     - resonates with the wires near 1.1 GHz
   * - Reference
     - 25 uA beta multiplier, 1:16 pair, L 1 um (n) and 2 um (p)
     - 6x output mirror into MB, 0.5x through its own PMOS pair into the vcas stack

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
  point. The extracted wiring capacitance between the core's nets is kept. The bias nets (ibias,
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
  -10 dBm) fit a cubic, output = a1 E + 3/4 a3 E^3 with E the source EMF. The cubic is held at its
  -10 dBm value above that level. The drain swing, from the model's drain-to-output ratio, is cut at its
  trough where it meets the cascode node, M2's Vds at rest. P1dB is where the two together take
  1 dB from the small-signal gain.
* Supply. The transistor S21 at VDD - 25 mV and VDD + 25 mV gives the relative change of S21 per
  volt, whose real part is the AM and imaginary part the PM. Under ripple of amplitude A each
  1 MHz sideband is half the change over A.

The model's S21 is 0.27 to 0.32 dB above the transistors' and its NF 0.02 to 0.03 dB below at
every corner. With the thin cascode the S21 error was 0.04 to 0.06 dB. The model leaves out the
bias supply's wires (vdd and sleep, and their coupling to the vss wires), and the 18 pF of vdd
decoupling in lna_bias now ties the vdd wire to vss at 2.4 GHz. The sp bench at tt without that
decoupling gives 15.97 dB, against 15.69 dB with it and 15.99 dB from the model, so most of the
error is that path. With the gate resistance the model loses 0.08 to 0.16 dB of S21 and gains
0.06 to 0.15 dB of NF. ``runs/gate_resistance.txt``, which inserts the same resistor into the
extracted core, was run on the thin cascode. Its parameters by
corner, from the model bench at each corner on the same netlists as the sign-off:

.. include:: model_table.rst

The planted fault ``tests/faults/reference_pmos_short.patch`` draws the reference's PMOS pair and
output mirror at L = 0.5 um. The sign-off must see the sideband row fail with it, and in the
clean-clone run it fails at three of the five corners, down to -39.9 dBc at ss_cold.

Results by corner
-----------------

Every row of ``signoff/duflna.toml``, with its value at each corner. All come from transistor
simulations with lna_core extracted and lna_bias, the coils and the package from their
schematics. The model rows come from the model bench, and the other rows from the sign-off run of
the benches. Rows over mismatch show the worst of the ten samples at tt.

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
vddrf decoupling units fill the right half. One p+ ring to vss encloses the whole core, and
nothing else taps the substrate. The extraction holds 237 devices (109 of them thick fingers,
dummies included) and 1.62 pF of wiring capacitance, 183 fF of it on the drain.
``layout/lna_core.tcl`` draws it with the kit's generators, and ``doc/layout_png.py`` draws the
picture from the GDS. ``signoff run signoff/lna_core.toml`` finds no DRC error and an LVS match,
with a mirror ratio of 20.4 to 21.1 at its three corners. The planted fault
``tests/faults/thin_cascode.patch`` redraws M2 and MBc as thin devices in the schematic and the
layout together, so that LVS still matches, and the 0 dBm row on the thin RF transistors must
catch it (4.27 V at ff_cold in the clean-clone run).

Magic's capacitance extraction adds the overlap of metal 4 over metal 3 across each MIM, about
4% of the MIM's own value (743 fF across the vddrf decoupling and 80 fF across Cb, read from the
extraction with the thin cascode). Whether that
counts the MIM's plates a second time was not checked. If it does, the input and the tank sit
slightly higher in frequency than the extracted figures show.
