duflna datasheet
================

duflna is a 2.4 GHz ISM-band low-noise amplifier for a sensor-node receiver on SKY130, delivered
as a hard macro with its bondwire plan. The gain stage is an inductively degenerated cascode
whose input device is sized for power-constrained noise matching. A constant-gm beta-multiplier
reference sets the current of the input device through a mirror slice, and the SLEEP pin cuts
every current in the block. The whole circuit runs from the node's shared 1.8 V supply.

Every figure on this page is from the schematic (transistors of the kit, lumped coils and
package, estimated wire loads), because the core is not drawn yet. The run that made it is
named beside it.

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

From ``signoff run signoff/duflna.toml`` (schematic, five corners, ten mismatch samples of sp
at tt). The worst corner is the one where the figure is closest to its limit.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - Worst (corner)
   * - S21 at 2.4 GHz
     - 11 dB or more
     - 16.98 dB
     - 15.71 dB (ss_hot)
   * - Noise figure at 2.4 GHz
     - 5.0 dB or less
     - 2.30 dB
     - 2.92 dB (ss_hot)
   * - S11, 2.35 to 2.45 GHz
     - -8 dB or less
     - -22.3 dB
     - -21.1 dB (ss_cold)
   * - S21 change over VDD +/- 25 mV
     - 0.09 dB or less
     - 0.046 dB
     - 0.064 dB (ss_cold)
   * - M1 current error 1 us after SLEEP falls
     - 5% or less
     - 0.0002%
     - 0.0008% (ss_cold)
   * - Active power
     - 8 mW or less at tt
     - 6.18 mW
     - 9.54 mW at ff_hot (not bounded)
   * - Least Rollett K, 0.1 to 10 GHz
     - 1 or more
     - 4.89
     - 3.91 (ff_hot)
   * - Least mu, 0.1 to 10 GHz
     - 1 or more
     - 1.003
     - 1.003 (ss_hot)
   * - Tone gain from a supply ramp
     - 11 dB or more
     - 16.96 dB
     - 15.69 dB (ss_hot)
   * - Compression at -22 dBm
     - 1 dB or less
     - 0.07 dB
     - 0.12 dB (ff_hot)
   * - Sleep current
     - 1 uA or less at ff_hot (goal)
     - 0.0009 uA
     - 0.11 uA (ff_hot)

Input P1dB and the supply-ripple sidebands come from the Python model, which is not built yet,
so neither is given here.

.. image:: sparameters.png

.. image:: stability.png

The curves are drawn by ``doc/plots.py`` from the sp_wide bench of the same run. The tank peaks
near 2.28 GHz at the slow corners, where the capacitors are high, and near 2.42 GHz at the fast
corners. mu stays within 1% of 1 below 1 GHz and above 4 GHz, where both ports reflect almost
everything, so its margin is thin by nature.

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
     - 3.21 mA, 45.7 mS (tt)
     - 2.29 mA at ss_cold, 4.52 mA at ff_hot
   * - Cgs first estimate
     - 0.29 pF
     - 2/3 W L Cox
   * - C_in recomputed
     - 0.55 pF
     - Im(Y11) of the cascode stage, with overlaps, Miller and the gate wire load
   * - omega_T
     - 8.3e10 rad/s (13.2 GHz)
     - gm / C_in at tt
   * - Ls
     - 0.67 nH
     - two 1.15 mm src down-bonds coupled by 0.3, no on-chip part (omega_T Ls = 55 ohm)
   * - Lg retuned
     - 0.99 nH bondwire plus 9.3 nH on chip
     - the first estimate from 2/3 W L Cox was 15.8 nH on chip (``runs/lg_tuning.txt``)
   * - DC block Cb
     - 1.82 pF MIM (2.04 pF at high C)
     - with R_iso, 54.6 ns at ss_hot against the 58 ns wake bound
   * - R_iso
     - 18.7 kohm res_high_po (21.2 kohm at high R)
     - adds 0.05 dB of NF (``runs/noise_contributions.txt``)
   * - Mirror
     - MB 5 fingers in series with MBc 5 fingers on vcas
     - 1:20.8 against M1 and M2, 155 uA at tt
   * - vcas
     - 1.13 V (tt), 1.00 to 1.28 V over corners
     - M1's Vds 0.29 to 0.42 V
   * - Drain tank
     - Ld 4.5 nH, 0.13 pF tuning MIM, Rp near 520 ohm
     - C1 0.90 pF series, C2 1.08 pF shunt, about 290 ohm at the drain
   * - Reference
     - 25 uA beta multiplier, 1:16 pair, L 1 um (n) and 2 um (p)
     - 6x output mirror into MB, 0.5x into the vcas stack

The kit's transistor model has no gate resistance and capacitance-only extraction adds none.
The drawn gate (fingers of 3.5 um contacted at both ends, about 1.7 ohm in all and 2.2 ohm at
the slow corners) makes the transistor figures optimistic by about 0.1 dB of NF and 0.15 dB of
S21. Project rows hold S21 at 11.15 dB and NF at 4.9 dB to keep that room at every corner.
