Design review
=============

The plan was reviewed before design by reading and arithmetic on the kit's model cards, with no simulation.
The first cut was reviewed again by rerunning it at its corners with its own benches and reading the
waveforms (rows W1 to W6), and the drawn core with its model against independent decks (D1), with the
plan for strong inputs read against the landed files (S1 to S5). The thick cascode was rerun on a clean
clone, its 0 dBm waveforms read and its supply ripple split by wire, and the plan for the bias rail
read against the landed files (T1 to T8). The drawn bias and the die assembly were rerun with both
leaf blocks extracted and their wake waveforms read against the schematic bias (D2), and the
cascoded reference rerun at the crossed corners (D3). The wake waveforms were read again for the
start-up kick (K1), and the plan of the production self-test against the landed bias and its rows
(P1, P3 and P4). Releases after short sleeps (K2), SLEEP pulses of a few nanoseconds (K3) and the
start-up over mismatch away from tt (V1) were run with both leaf blocks extracted. Each row below
is a case that broke the design, its severity, what was changed, and the bench, test or run that
shows the fix.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - A noise source resistor given an instance ``temp`` keeps its noise at the circuit temperature
       in ngspice 45, so NF reads 0.3 to 0.7 dB wrong at 85 C and -40 C.
     - high
     - The source resistor is held at 290 K with ``dtemp = 16.85 - T`` and the 50 ohm load is noiseless.
     - ``tests/test_noise.py``: a 3 dB pad reads 3.01 dB within 0.05 dB at 27, 85 and -40 C.
   * - O2
     - A cascoded PMOS mirror needs about 1.2 V per diode at ss_cold, more than the 1.595 V left at the
       low end of the supply row.
     - medium
     - Single long-channel PMOS mirrors, low-threshold devices where the headroom needs them, no cascodes.
     - Project row ``headroom``: the startup bench's least margin beyond Vdsat over the bias devices,
       at VDD - 25 mV, is 50 mV or more at every corner (88 mV at ss_hot).
   * - O3
     - One fixed coil Q let neither the worst gain corner nor the worst stability corner see its own Q.
     - medium
     - ``coil_q`` is a corner parameter (7.2 slow, 7.7 typical, 8.2 fast) read by every coil model.
     - sp at ss_hot, sp_wide at ff_cold, through the locked corners.
   * - O4
     - A 10 kohm isolation resistor adds 0.18 to 0.25 dB of NF, because M1's gate looks back into about
       230 ohm through the input network.
     - low
     - R_iso is 16 kohm or more, with R_iso (Cb + C_in) kept under 58 ns at the high-R, high-C corner.
     - ``runs/noise_contributions.txt`` (tt, both leaf blocks extracted: 0.037 dB) and the wake bench at ss_hot.
   * - O5
     - The kit's model has no gate resistance and C-only extraction adds none, so the transistor rows
       read about 0.1 dB of NF and 0.15 dB of S21 better than the drawn device.
     - low
     - Narrow fingers contacted at both ends. The offsets are held by project rows ``s21_gate`` and
       ``nf_gate`` (see R1). The model carries the drawn gate resistance as a resistor with its own
       noise in series with M1's gate.
     - sp and noise at every corner. The model bench prints NF and S21 with and without it at every
       corner (0.05 to 0.14 dB of NF, 0.08 to 0.16 dB of S21).
   * - B1
     - A single 1 mm source bondwire (0.9 nH) doubles Re(Zin) and leaves S11 at -5.5 to -7 dB.
     - high
     - The source is several short parallel down-bonds with mutual inductance in ``bench/package.spice``.
     - ``runs/src_sweep.txt``: src wires swept by 20% at tt, with s11_max_db and Re(Z11), run with the
       thin M2. sp at every corner on the thick one.
   * - B2
     - With the intrinsic Cgs alone the input tunes near 2.0 GHz, because overlap and Miller raise C_in
       to 0.44 to 0.50 pF.
     - high
     - C_in is taken from the kit's operating point and Lg is tuned to Im(Z11) of the stage.
     - ``runs/lg_tuning.txt``: s11_max_db with Lg tuned both ways at tt, run with the thin M2.
       ``runs/extracted_tuning.txt`` retunes Lg on the thick one.
   * - B3
     - A tap that presents the conjugate of the tank's Rp swings M2 into triode before -22 dBm at
       1.62 V, and a cubic fitted at the operating point has no clip.
     - medium
     - The tap presents 250 to 300 ohm with a thin M2. The thick M2 takes a larger swing, and the tap now
       presents about 460 ohm. The model cuts the drain's troughs at M2's Vds at rest.
     - function bench at -22 dBm at every corner, ``compression_db`` row. ``make compression`` at tt,
       ss_cold and ff_hot beside the model's P1dB (``runs/compression.txt``, within 0.75 dB). ss_hot
       was not swept by that target; the model bench gives -13.0 dBm there.
   * - B4
     - A wake budget written in gate volts puts no upper bound on R_iso; 30 kohm with 5 pF takes 1.1 us.
     - medium
     - R_iso (Cb + C_in) at most 58 ns at the high-R, high-C corner, Cb near 2 pF.
     - wake bench at every corner.
   * - B5
     - A tone running for microseconds on the extracted core costs about 11 minutes a corner.
     - medium
     - The tone starts 3 us after the ramp and runs 200 ns a level; the ramp runs at large steps.
     - ``runs/cpu_tt.txt``: CPU time of every bench at tt, the function bench's timepoints and the
       wall time of ``make check``, with lna_core extracted.
   * - L1
     - A flat current scores 0% against its own final value, so a block that never sleeps or never wakes
       passed the wake row.
     - high
     - ``id_error_pct`` is printed only when the current before release is under 1% of the settled value
       and the settled value is within 2% of the SLEEP-low operating point, for each of two releases.
     - wake bench at every corner.
   * - L2
     - Nothing showed the reference reaching its intended state or the start-up leg turning off.
     - high
     - ``id_ratio`` after 1 us and 1 ms ramps against the operating point, and a project row holding
       ``leg_pct`` at 1 or less. The AC benches fail on an operating point that fell back to a transient
       or to stepping.
     - startup bench at every corner, and the planted start-up fault.
   * - L3
     - A square-law device has no cubic term, so a model fitted at the operating point could report no
       compression at -22 dBm.
     - medium
     - Project row ``compression_db`` at 1 dB or less at -22 dBm, from the transistors, at every corner.
     - function bench at every corner. The model bench fits its cubic to five tone segments at every
       corner, and the ``p1db`` row holds its P1dB (-14.2 dBm worst, ss_cold).
   * - L4
     - K alone passes a two-port with |Delta| above 1, and loss fixed at its 2.4 GHz value overstates the
       damping of the decoupling resonances near 1 GHz.
     - medium
     - Project row ``mu_min`` at 1 or more, loss rising as the square root of frequency in coils and
       wires, 200 points a decade.
     - sp_wide at every corner.
   * - L5
     - The tap's shunt capacitor returned through the input's vss wires feeds a share of the output back
       to the input between 3 and 5 GHz.
     - medium
     - A separate gndrf pad with its own wires takes C2, the tuning MIM and the vddrf decoupling.
     - sp (``s12_db``) and sp_wide at every corner.
   * - R1
     - The drawn gate adds about 0.15 dB of loss and 0.1 dB of noise that no bench sees, so an extracted
       S21 of 11.05 dB or NF of 4.95 dB would pass rows that the drawn amplifier misses.
     - medium
     - Project rows ``s21_gate`` (11.15 dB or more) and ``nf_gate`` (4.9 dB or less) at every corner,
       and over the mismatch samples for S21.
     - sp and noise at every corner, sp over 10 mismatch samples.
   * - R2
     - Corners tie slow devices to high R and low supply. Slow devices at 85 C with low R carry about the
       ff_hot current from 1.62 V, where mirror headroom, the supply row and compression were never run.
     - medium
     - Crossed corners are run with ``make crossings`` before layout and again on the extracted core;
       a case that fails there is kept as a project row or listed.
     - ``runs/crossings.txt``: sp, sp_wide, supply, startup, wake, function, strong and strong_sleep
       at ff/85 C/1.62 V, ss/-40 C/1.98 V, ss/85 C with low R and C, and ff/-40 C with high R and C,
       with lna_core extracted. On the local rail every row holds at every crossing (see T3).
   * - W1
     - At each SLEEP release ibias rose to about 1.6 V while vcas was still charging, so MBc was off and
       the mirror slice sank nothing. M1 then drew 4.6 to 8.1 times its settled current for about 100 ns
       (28 mA at ff_cold) on the shared supply. The wake row passed because the spike was over by 1 us.
     - high
     - The ibias pull-down is driven by ``hold`` in lna_bias, so ibias stays at ground until vcas is
       up (an inverter on vcas then, a copy of the thick replica since S2). The wake time is unchanged.
     - Project row ``wake_surge``: the peak M1 current after each release over the operating point,
       1.5 or less at every corner (1.002 at worst, lna_core extracted). ``doc/wake.png``.
   * - W2
     - A release that never slept or never woke printed nothing, so the wake row was judged on the
       other release alone.
     - medium
     - Such a release prints ``id_error_pct = 100``, so both releases are always judged.
     - wake bench at every corner.
   * - W3
     - No mismatch sample ran the startup bench, though the 1:16 pair and the sense device decide
       whether the reference starts and the leg lets go.
     - medium
     - The startup and leg-off rows are also held over the ten fixed-seed samples.
     - Project rows ``startup_mismatch`` and ``leg_off_mismatch``.
   * - W4
     - vcas left M1 0.3 to 0.4 V of Vds, so M2 took the whole drain swing. At -22 dBm M2's Vds reached
       2.07 V at ff_hot, above the 1.98 V top of the supply range.
     - medium
     - vcas is a replica of M2 at its current density on an lvt diode, fed by a PMOS pair of its own,
       which holds M1's Vds at 0.50 to 0.56 V at every corner (see ``doc/failures.rst``).
     - Superseded by D1. The row then held up to -20 dBm at the fast corners, and the thin M2 saw
       up to 3.8 V at 0 dBm. M2 is now thick, and the -22 dBm rows judge every transistor against its
       own rating (``device_voltage_thin``, ``device_voltage_thick``).
   * - W5
     - A 2.2 ohm gate resistance at ss_hot costs 0.12 dB of NF and 0.14 dB of S21, more than the room
       that ``nf_gate`` kept.
     - low
     - The room is recomputed from the drawn gate (200 contacts over 100 fingers, 2.97 ohm at
       ss_hot), on the extracted core: ``s21_gate`` at 11.26 dB and ``nf_gate`` at 4.76 dB.
     - ``runs/gate_resistance.txt``, and sp and noise at every corner.
   * - W6
     - The equivalence between the S21 supply row and the -45 dBc sideband row holds only for 50 mV of
       ripple amplitude (-45.7 dBc), not 50 mV peak to peak (-51.7 dBc).
     - definition
     - The model and the ripple sweep use 50 mV amplitude.
     - model bench at every corner (``sideband`` row), and ``make ripple`` at tt and ss_cold
       (``runs/ripple.txt``, within 0.25 dB of the model).
   * - D1
     - A 0 dBm tone puts 3.38 V of Vds and 2.74 V of Vgd on the thin M2 at tt awake (3.83 V and 3.26 V
       at ff_cold) and 2.20 V of Vds asleep. The devices held 1.98 V only up to -16 dBm at tt and
       -20 dBm at the fast corners, while a Wi-Fi access point a metre or two away delivers about
       -20 dBm.
     - high
     - M2, MBc and the vcas replica are nfet_g5v0d10v5 at L = 0.5 um (M2 600 um in 6 um fingers).
       Every transistor is judged against its own oxide's rating, 1.98 V thin and 5.5 V thick.
     - Project rows ``strong_thin``, ``strong_thick``, ``strong_sleep_thin`` and
       ``strong_sleep_thick`` (150 ns of 0 dBm awake and asleep) and ``device_voltage_thin`` and
       ``device_voltage_thick`` (-22 dBm) at every corner. The planted fault
       ``tests/faults/thin_cascode.patch`` must fail ``strong_thin``. ``make strong``
       (``runs/strong.txt``) steps the input to +5 dBm awake and asleep at every corner.
   * - S1
     - The model bench found M2 only as an nfet_01v8 on vcas and typed that model into its vector
       names, so a thick M2 failed p1db, sideband and model_s21 at every corner, with M2's channel
       noise unchecked.
     - medium
     - M1, M2 and the replica are found by their nets whatever their model, and vector names come
       from the instance line. The bench fails when gamma of M1 or M2 is outside 0.3 to 3.
     - model bench at every corner (``gamma2`` in the model table), ``tests/test_model.py``.
   * - S2
     - ``hold`` released ibias at a thin inverter's trip point on vcas, while a thick MBc conducts only
       near 1.1 V, so ibias was free with the slice off (2.6 to 2.9 times the settled current on the
       schematic).
     - high
     - ``hold`` comes from a copy of the thick replica on the same stack, working against half the
       vcas source current, squared up by two thin inverters (see ``doc/failures.rst``).
     - Project rows ``wake_surge`` (both releases) and ``ramp_surge`` (1 us and 1 ms supply ramps),
       1.5 or less at every corner.
   * - S3
     - Under a 0 dBm tone M1 conducts in large signal and the 2.4 GHz current reaches the meter, so the
       wake bench's test against the tone-free operating point reads 100% whatever the circuit does.
     - medium
     - A release under the tone is judged against a run with the same tone that never sleeps, on the
       current averaged over whole periods.
     - ``make strong`` at every corner (``runs/strong.txt``), a recorded run outside CI.
   * - S4
     - With a thick M2 needing about 1.1 V of Vgs, vcas on the old stack came to 1.6 V at ss_cold,
       beyond what its source can reach at 1.595 V.
     - high
     - The replica sits on a res_high_po level, so M1's Vds follows the reference current (0.24 V at
       ss_cold, 0.50 V at ff_hot) and vcas is 1.32 to 1.48 V at VDD - 25 mV.
     - Project row ``headroom`` at every corner. ``runs/operating_points.txt`` (schematic) gives M1's
       Vds against its Vdsat. ``s21_supply``, ``compression`` and ``mirror_ratio`` at their corners.
   * - S5
     - A 0 dBm tone costs about 1 s of CPU a nanosecond on the extracted core, so a wake with
       microseconds of tone would cost hours a corner in CI.
     - medium
     - The 0 dBm rows run 150 ns from the operating point. The wake under a tone is a make target.
     - ``runs/cpu_tt.txt`` (every bench at tt) and the CPU column of ``runs/strong.txt``.
   * - R3
     - Under a 0 dBm input the die's vss rings against the board by about 0.1 V and vdd in opposite
       phase, so the bias and SLEEP devices across the supply saw 2.0 V at tt and 2.2 V at the fast
       corners.
     - medium
     - 18 pF of MIM from vdd to vss in lna_bias held tt to 1.88 V, but not the fast corners, where the
       supply is already 1.98 V. Superseded by T1.
     - ``runs/bias_rail_pad_supply.txt``, recorded before the rail.
   * - T1
     - At ff_hot the SLEEP pull-up saw 2.09 V at 0 dBm awake and 1.99 V at -22 dBm, and the vcas source
       2.05 V asleep. The bias and the SLEEP logic sat across the die's vdd and vss, which ring against
       the board under a strong input, and the pull-up's drain was the pad itself, referred to the
       board's ground through its wire.
     - high
     - The thin bias devices run from a local rail behind a 150 um thick PMOS header, decoupled by
       18 pF of MIM to the die's vss. The SLEEP input passes 2 kohm in series with 1 pF to vss, and
       its pull-up, buffers, the hold gate and both pull-downs in lna_core are thick devices on the
       pad's supply.
     - Project rows ``device_voltage_bias``, ``strong_bias`` and ``strong_sleep_bias`` at every corner
       (1.979 V awake at worst, ff_cold, on ready_b, with both leaf blocks extracted) and at every crossing
       (``runs/crossings.txt``);
       ``runs/bias_rail.txt``.
   * - T2
     - The thick cascode's tap presents about 460 ohm so that S21 stays at 15 dB at tt, and the output
       swing then sets P1dB 4 to 7 dB lower than with the thin cascode.
     - medium
     - No change here. The specification's -22 dBm holds by 7 dB, and a low-gain mode is later work.
     - ``make compression`` (``runs/compression.txt``) and the ``p1db`` row at every corner.
   * - T3
     - At ss, 85 C, low R and C and 1.62 V the vcas source kept 25.6 mV beyond its Vdsat against 50 mV,
       and a rail's drop takes more.
     - medium
     - A lower vcas level (M1 at 0.19 V of Vds at ss_cold, 0.125 V beyond Vdsat) and a header wide
       enough to drop only 28 to 45 mV at tt and the fast corners (``runs/bias_rail.txt``).
     - Project row ``headroom`` at every corner, and ``runs/crossings.txt``: 53.3 mV at that
       crossing on the drawn bias with its 16 um pmos units, set by the vcas source.
   * - T4
     - The transistors' upper 1 MHz sideband was -44.2 dBc at ss_cold under 50 mV of ripple, while the
       model's static S21 at VDD +/- 25 mV read -45.8 dBc. vdd carried mostly amplitude, vddrf mostly
       phase through the thick drain's junction, with a lag between them.
     - high
     - The amplitude path is cut at its causes: the reference's PMOS pair and output mirror are 8 um
       long and the vcas pair 2 um. The model takes each supply wire's complex path at 1 MHz. Once
       lna_bias was drawn the sideband rose to -44.2 dBc at ss_cold, and the wide side of the beta
       multiplier and the cas_sink, whose drains follow the rail, got lvt cascodes gated a resistor
       above ngate (D2).
     - The ``sideband`` row at every corner, and ``make ripple`` with both wires, vdd alone and vddrf
       alone at tt and ss_cold (``runs/ripple.txt``, both leaf blocks extracted): the larger
       sideband -45.35 dBc at ss_cold and -48.70 dBc at tt, the model within 0.25 dB.
   * - T5
     - Asleep, a resistive rail carries only leakage and sits at the full 1.98 V, with most thin bias
       devices across it.
     - high
     - The header is a thick PMOS that SLEEP turns off, with a thick NMOS that takes the rail to vss.
     - Project row ``strong_sleep_bias`` at every corner (0.065 V at worst), and the wake and
       startup rows, since the reference restarts from the rail at every release.
   * - T6
     - At ss_cold M1's current entered 5% of its settled value 937 ns after the release, which the wake
       row's 1.28% at 1 us did not show.
     - high
     - The wake bench prints the time to 5%. The vcas generator runs at the reference current, so vcas
       ramps in half the time, and the wake sense has hysteresis.
     - Project row ``wake_time``, 800 ns or less at every corner (649 ns at
       ss_cold).
   * - T7
     - The headroom figure filled a vector from its index, so a device given another model kept its
       index as its margin and dropped out of the minimum.
     - medium
     - The startup bench prints every device's operating point with ``show``, and its post step picks
       the bias devices by the nets of their gate and channel, whatever their model and however many
       units the layout draws, and fails on one that is missing.
       pfet_g5v0d10v5 is rated at 5.5 V, and the rated nodes include the rail and the SLEEP input.
     - ``tests/test_headroom.py`` and ``tests/test_ratings.py``. A scratch copy with the vcas source
       on pfet_01v8 was judged at 1451 mV for that device, not dropped (startup bench at tt, outside
       CI).
   * - T8
     - Near resonance the tank's phase moves by omega R dC whatever share of the tank is fixed, so more
       MIM would not cut the phase path, and a lower R costs gain.
     - medium
     - The tank is unchanged and the cut is taken on the amplitude path (T4).
     - ``make ripple`` with vddrf alone (``runs/ripple.txt``).
   * - D2
     - Half the macro was undrawn. lna_bias had no layout, so every row was judged with the bias
       from its schematic, and the integrator had no layout of the bias nor one macro to place.
       Once drawn, the bias's wiring slowed the start-up kick and the wake at ss_cold passed the
       wake_time row's 800 ns (804 ns), the die's drain strap added 43 fF to the tank, ready_b
       rode the vdd ring strap to 1.981 V on a thin device at ff_cold, and the 1 MHz sideband rose to
       -44.2 dBc at ss_cold through the reference current.
     - high
     - lna_bias is drawn with its matched groups, rings and dummies and has a layout key in the models
       configuration. lna_die places both blocks with straight straps and writes its LEF. The kick
       pull-up is 10 um long, the drain strap is narrowed, and the straps' wiring between die pins
       loads the top level and the model. ready_b runs under the vss sheet. The wide side and the
       cas_sink have lvt cascodes whose gate lies a resistor above ngate, after a layout-only
       attempt (bus order and a shield) left the sideband at -44.4 dBc.
     - ``signoff/lna_bias.toml`` (DRC, LVS, the ibias_ua row at three corners, the open-drain layout
       fault), ``signoff/lna_die.toml`` (DRC, LVS, LEF, the die_current row at three corners), and
       every row of ``signoff/duflna.toml`` with both leaf blocks extracted, wake_time, strong_bias,
       sideband and headroom among them.
   * - D3
     - At the crossed corner ss_hot_low_rc the wide side's cascode sat 26.9 mV inside its Vdsat at
       VDD - 25 mV: pgate was 222 mV above the tail source, against the 254 mV that the wide side and
       its cascode need with 50 mV each.
     - medium
     - The cascode's width and vb only traded the two margins, and 6 um pmos units cost about 0.8 dB
       of sideband at ss_cold. The pmos units are now 16 um wide at 8 um length, so the diode needs
       less Vsg at the same current and its output conductance is unchanged, with vb's resistor at
       3.5 um. A tap strip between the pmos and vcas rows keeps the taller units within LU.3.
     - ``runs/crossings.txt`` (the headroom row at the four crossings), the headroom row at the five
       sign-off corners, and the sideband row at every corner (``doc/failures.rst``).
   * - K1
     - At each release the start-up kick pulled pgate to 0.0 V at ff_cold (0.93 V settled) and 0.2 V
       at ss_cold (0.5 V settled), so the output mirrors ran at several times their current and ibias
       reached 0.80 V at ff_cold while hold was still high. The release was clean by timing alone.
     - medium
     - The start device is 2 um wide instead of 4 um, and the kick's pull-up 5 um long instead of
       10 um, so the kick is weaker and rises earlier without slowing the wake.
     - The wake bench prints ``ibias_hold_peak_v``, ibias's peak while hold is high after each release,
       at every corner, beside the wake, wake_surge and wake_time rows.
   * - P1
     - The self-test's supply-current sensor sits in the vddrf domain, which SLEEP never cuts, while
       the correlator it feeds is on the local rail. A thin device between the two domains would hold
       about 1.98 V asleep at the fast corners and pass it under a 0 dBm tone.
     - high
     - Every device of lna_test that spans vddrf and the rail or vss is thick oxide: the sensor pair
       (100 um2 each for matching) and the cascode that takes the pair's gate off the thin reference
       sink and turns the sensor off asleep. The other devices run on the local rail.
     - The 0 dBm rows awake and asleep (``strong`` and ``strong_sleep``), which judge every transistor
       of the netlist, lna_test's among them, and the wake rows at every corner.
   * - P3
     - A harmful fault judged on S21, S11, noise figure, compression and power at tt misses faults
       that scale a row at every corner, such as a doubled vcas MIM, which slows every wake past the
       wake_time row.
     - medium
     - A fault is harmful when it breaks any locked row or the compression row at the corners where
       the good design has that row's worst value, run with the rows' own benches. Faults that no DC
       reading can see are listed as not covered.
     - ``make selftest`` (``runs/selftest.txt``): of 82 faults on the schematics, 41 are harmful and
       the readings with the vddrf current detect 28 of them. A doubled vcas MIM (cvcas_double) is
       harmless there, since the wake row at 1 us still holds at the three corners.
   * - C1
     - In the fault campaign the good design's startup bench needs gmin stepping for its operating
       point at ff_cold on the schematics (not on the extracted blocks), and so do eight runs of
       faults on MB and MBc, so the campaign cannot judge those rows there.
     - low
     - None yet. The startup row is not judged at ff_cold in the campaign, and each affected fault
       was already harmful through an earlier row.
     - ``runs/selftest.txt`` (rows and corners, errors).
   * - C2
     - The model takes the coils' Q from the corner and not from the netlist, so a fault that halves
       one coil's Q shows only as a model error (model_s21 1.47 dB for Lg's Q halved at ss_hot).
     - low
     - None yet. In the product both coils take the corner's Q, so the model bench's figures hold.
     - ``runs/selftest.txt`` (lg_q_half, ld_q_half).
   * - P4
     - With the sensor pair's sources merged (or the sense resistor shorted) the sensor no longer
       follows the supply current, and the tone and level rows of the plan could still pass, so no
       row saw a dead sensor half.
     - medium
     - The selftest_dc bench reads the ratio of the sensor's output and reference currents at its
       operating point and compares it with exp(I_DD R / (n UT)) from the printed vddrf current and
       the sense resistor's value. The selftest_sensor row holds the deviation within -8 to +10%.
     - Project row ``selftest_sensor`` at every corner, and the planted fault
       ``sensor_sources_merged``, which that row catches.
   * - K2
     - After 240 ns asleep the reference woke weak, so M1 was 5.9% off 1 us after release (ss_hot).
     - high
     - Asleep pgate is held at the rail, ngate, the kick and ready_b at vss.
     - Rows wake_short, wake_short_time and wake_short_surge.
   * - K3
     - A SLEEP pulse of 5 to 40 ns resets the reference but not vcas, so hold fell during the
       start-up kick and M1 peaked at 2.3 to 3.0 times its current.
     - high
     - Asleep, a 10 um thick NMOS on slp empties vcas in a few ns, and ready_b is held low while
       the kick is high.
     - Rows wake_glitch and wake_glitch_surge.
   * - V1
     - At ss_cold, mismatch samples 3 and 12 of 30 leave ready between its levels; hold never
       falls and M1 stays off.
     - high
     - Two replica copies sense against half the source current: a 4:1 margin.
     - Rows startup_mismatch_cold, wake_mismatch_cold, wake_time_mismatch_cold.
