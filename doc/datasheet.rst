duflna datasheet
================

duflna is a 2.4 GHz ISM-band low-noise amplifier for a sensor-node receiver on SKY130, delivered
as a hard macro with its bondwire plan. The gain stage is an inductively degenerated cascode
whose input device is sized for power-constrained noise matching. A constant-gm beta-multiplier
reference sets the current of the input device through a mirror slice, and the SLEEP pin cuts
every current in the block. The whole circuit runs from the node's shared 1.8 V supply.

The gain stage, lna_core, is drawn in Magic and every figure below simulates its extraction
(each transistor finger, the MIMs and 1.57 pF of wiring capacitance). The bias block, the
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

Performance
-----------

From ``signoff run signoff/duflna.toml`` (lna_core extracted, five corners, ten mismatch samples
of sp and startup at tt). The worst corner is the one where the figure is closest to its limit.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - Worst (corner)
   * - S21 at 2.4 GHz
     - 11 dB or more
     - 16.35 dB
     - 15.24 dB (ss_cold)
   * - Noise figure at 2.4 GHz
     - 5.0 dB or less
     - 2.22 dB
     - 2.89 dB (ss_hot)
   * - S11, 2.35 to 2.45 GHz
     - -8 dB or less
     - -17.5 dB
     - -15.5 dB (ff_hot)
   * - S21 change over VDD +/- 25 mV
     - 0.09 dB or less
     - 0.045 dB
     - 0.064 dB (ss_cold)
   * - M1 current error 1 us after SLEEP falls
     - 5% or less
     - 0.0002%
     - 0.0008% (ss_cold)
   * - Peak M1 current after SLEEP falls, over settled
     - 1.5 or less
     - 1.00
     - 1.02 (ss_cold)
   * - Active power
     - 8 mW or less at tt
     - 6.21 mW
     - not bounded at other corners
   * - Least Rollett K, 0.1 to 10 GHz
     - 1 or more
     - 3.71
     - 3.11 (ff_cold)
   * - Least mu, 0.1 to 10 GHz
     - 1 or more
     - 1.003
     - 1.003 (ss_hot)
   * - Tone gain from a supply ramp
     - 11 dB or more
     - 16.35 dB
     - 15.24 dB (ss_cold)
   * - Compression at -22 dBm
     - 1 dB or less
     - 0.04 dB
     - 0.09 dB (ff_cold)
   * - Largest voltage across M1 or M2 at -22 dBm
     - 1.98 V or less
     - 1.58 V
     - 1.81 V (ff_hot)
   * - Sleep current
     - 1 uA or less at ff_hot (goal)
     -
     - 0.17 uA (ff_hot)
   * - Input P1dB (model)
     - -22 dBm or more
     - -8.3 dBm
     - -9.0 dBm (ff_cold)
   * - Sidebands, 50 mV ripple at 1 MHz (model)
     - -45 dBc or less
     - -49.1 dBc
     - -46.7 dBc (ss_cold)
   * - Model S21 against the transistors
     - 0.7 dB or less
     - 0.05 dB
     - 0.05 dB (ff_cold)

The last three rows come from the model bench, which builds the model at each corner from that
corner's transistor simulations (see Model). Every row at every corner is tabulated under
Results by corner.

.. image:: sparameters.png

S21 and S11 at tt, ss_cold (lowest gain) and ff_hot (highest S11), from the sp bench of the
same run.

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
ibias pull-down is driven by ``hold``, an inverter on vcas, so ibias and M1's gate stay at
ground until vcas is up. M1's current then rises without overshoot and is within 0.001% of its
settled value 1 us after the release. Without the hold, ibias rose to 1.75 V while the mirror
slice's cascode was still off, and M1 drew up to eight times its current for 100 ns.

.. image:: wake.png

The curves are the wake bench of the same run, around the first release at 2 us. The dashed
line is the 1 us point of the wake row.

Large signals
-------------

``runs/device_voltages.txt`` steps the input from -22 to 0 dBm at every corner, with lna_core
extracted, and gives the largest voltage across M1 and M2 at each level. M2's Vds sets the limit
everywhere. It stays at 1.98 V or less up to -20 dBm at the fast corners, -16 dBm at tt and
-14 dBm at the slow corners, so the input must stay at -20 dBm or below for the devices to stay
within the supply range. At 0 dBm M2 sees up to 3.8 V of Vds and 3.3 V of Vgd (ff_cold), and
M1's gate up to 1.6 V against its source and drain. The gain is then 6 to 8 dB below its
small-signal value.

.. image:: compression.png

``make compression`` steps a 2.4 GHz tone from -30 to 0 dBm in 2 dB steps of 150 ns, from the
operating point, at tt, ss_cold and ff_hot (lna_core extracted, ``runs/compression.txt``). The
gain holds within 0.2 dB up to -12 dBm and then falls once the drain's trough reaches the cascode
node. At ss_cold the gain first rises by 0.3 dB, because M1 runs close to weak inversion there.
The dashed curves are the model's, from the model bench at the same corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Model
     - Model less transistors
   * - tt
     - -8.21 dBm
     - -8.35 dBm
     - -0.14 dB
   * - ss_cold
     - -7.21 dBm
     - -7.92 dBm
     - -0.71 dB
   * - ff_hot
     - -9.10 dBm
     - -8.21 dBm
     - +0.89 dB

Above -6 dBm the model's gain stays 1 to 2.5 dB above the transistors', because its clip cuts
only the drain's troughs. The model is built to place the 1 dB point, not the saturated gain.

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
     - -49.3 dBc
     - -48.6 dBc
     - -49.1 dBc
     - -0.5 dB
   * - ss_cold
     - -47.0 dBc
     - -46.0 dBc
     - -46.7 dBc
     - -0.7 dB

The gain moves by 0.5% (tt) to 0.8% (ss_cold) over the ripple and the phase by about 0.3
degrees, roughly in quadrature, which is why the two sidebands differ by about 0.8 dB. A run
without ripple puts the floor of the fit at -179 dBc.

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
     - 0.60 pF extracted, 0.55 pF on the schematic
     - from the Lg that tunes Im(Z11) of the stage, with overlaps, Miller and the gate wiring
   * - omega_T
     - 8.3e10 rad/s (13.2 GHz)
     - gm / C_in at tt, schematic
   * - Ls
     - 0.67 nH
     - two 1.15 mm src down-bonds coupled by 0.3, no on-chip part (omega_T Ls = 55 ohm)
   * - Lg retuned
     - 0.99 nH bondwire plus 8.1 nH on chip
     - 15.8 nH from 2/3 W L Cox, 9.3 nH on the schematic, 8.1 nH after extraction
       (``runs/lg_tuning.txt``, ``runs/extracted_tuning.txt``)
   * - DC block Cb
     - 1.82 pF MIM (2.04 pF at high C)
     - with R_iso, 54.6 ns at ss_hot against the 58 ns wake bound
   * - R_iso
     - 18.7 kohm res_high_po (21.2 kohm at high R)
     - adds 0.05 dB of NF (``runs/noise_contributions.txt``, schematic)
   * - Mirror
     - MB 5 fingers in series with MBc 5 fingers on vcas
     - 1:20.9 against M1 and M2 (``signoff/lna_core.toml``, extracted)
   * - vcas
     - 1.33 V (tt), 1.25 to 1.43 V over corners
     - M2's replica on an lvt diode, M1's Vds 0.50 to 0.56 V
   * - Drain tank
     - Ld 4.08 nH, 0.13 pF tuning MIM, Rp near 475 ohm
     - C1 0.90 pF series, C2 1.08 pF shunt, about 290 ohm at the drain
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
* Large signal. Four 100 ns tone segments from the operating point (-30, -24, -18 and -14 dBm)
  fit a cubic, output = a1 E + 3/4 a3 E^3 with E the source EMF. The cubic is held at its -14 dBm
  value above that level. The drain swing, from the model's drain-to-output ratio, is cut at its
  trough where it meets the cascode node, M2's Vds at rest. P1dB is where the two together take
  1 dB from the small-signal gain.
* Supply. The transistor S21 at VDD - 25 mV and VDD + 25 mV gives the relative change of S21 per
  volt, whose real part is the AM and imaginary part the PM. Under ripple of amplitude A each
  1 MHz sideband is half the change over A.

The model's S21 is 0.04 to 0.06 dB above the transistors' and its NF 0.02 dB below at every
corner. With the gate resistance it loses 0.08 to 0.16 dB of S21 and gains 0.05 to 0.14 dB of
NF, within 0.002 dB of the runs in ``runs/gate_resistance.txt`` that insert the same resistor
into the extracted core. Its parameters by
corner, from the model bench at each corner on the same netlists as the sign-off:

.. include:: model_table.rst

The planted fault ``tests/faults/reference_pmos_short.patch`` draws the reference's PMOS pair and
output mirror at L = 0.5 um. The sign-off must see the sideband row fail with it, and it does so
at tt (-44.4 dBc) and ss_cold (-40.4 dBc).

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

lna_core is 18,823 um2. The transistor rows sit in the middle of the left half inside their own
p+ guard ring: M1 in two halves of 50 fingers with the mirror slice between them, and M2 in a
second row above, joined to M1 on metal 2. Cb, the vcas and ibias decoupling, and the tank and
tap capacitors surround them, and the nine vddrf decoupling units fill the right half. One p+
ring to vss encloses the whole core, and nothing else taps the substrate.
``layout/lna_core.tcl`` draws it with the kit's generators, and ``doc/layout_png.py`` draws the
picture from the GDS. ``signoff run signoff/lna_core.toml`` finds no DRC error and an LVS match.

Magic's capacitance extraction adds the overlap of metal 4 over metal 3 across each MIM, about
4% of the MIM's own value (743 fF across the vddrf decoupling, 80 fF across Cb). Whether that
counts the MIM's plates a second time was not checked. If it does, the input and the tank sit
slightly higher in frequency than the extracted figures show.
