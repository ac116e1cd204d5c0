# duflna

duflna is a 2.4 GHz ISM-band low-noise amplifier, delivered as hard IP for a wireless sensor-node
chip on SKY130. It is an inductively degenerated cascode with power-constrained noise matching,
biased by a constant-gm beta-multiplier reference with a start-up leg, and it has a SLEEP pin
that cuts every current in the block. A production self-test reads the correlation of the output
voltage and the supply current as a DC current on a test pin, so a tester with a tone source and
a DC meter can screen each die. The cascode device is thick oxide, and the bias runs from a
local rail behind a thick header that SLEEP cuts, so a continuous 0 dBm neighbour in the band
leaves every transistor within its rating, awake and asleep. It runs from the node's shared 1.8 V
supply (1.62 to 1.98 V, -40 to 85 C) and draws about 6.0 mW.

```
 50 ohm          package            die (duflna)
 source --[bw_in]-- rfin --[Lg coil]--[Cb]--+-- M1 gate      tank: Ld from the tank node to the M2 drain,
                                            |                tuning MIM, C1/C2 tap to rfout
                  lna_bias --MB--[R_iso]----+               M2 drain --C1-- rfout --[bw_out]-- 50 ohm load
                  (header and local rail,                    |                 |
                   beta multiplier,         M2 gate -- vcas  Ld               C2
                   start-up, SLEEP, vcas)   M1 source -- src --[bw_ls]-- package ground
                        | rail, ngate                        | tank            |
                  lna_test: detector on rfout, sensor on [R_sense] from vddrf to tank,
                  correlator --> test --[bw_test]-- tester (forces 0.5 V, reads the current)
```

## Results

From `signoff run signoff/duflna.toml` at the five locked corners, with ten mismatch samples of
S21 and start-up at tt and 30 of start-up and wake at ss_cold, run on a clean clone of the final
design. lna_core and lna_bias are simulated
from their Magic extractions (every transistor finger and unit, and their wiring capacitance), the
straps of the die macro load the top level, and lna_test, the coils and the package stay schematic.

| Row | Limit | tt | Worst corner | Source |
|---|---|---|---|---|
| S21 at 2.4 GHz | 11 dB or more | 15.96 dB | 14.78 dB, ss_hot | lna_core and lna_bias extracted |
| S21 over mismatch (10 samples) | 11 dB or more |  | 15.65 dB, tt sample 2 | lna_core and lna_bias extracted |
| Noise figure at 2.4 GHz | 5.0 dB or less | 2.39 dB | 3.09 dB, ss_hot | lna_core and lna_bias extracted |
| S11, 2.35 to 2.45 GHz | -8 dB or less | -18.5 dB | -14.5 dB, ff_cold | lna_core and lna_bias extracted |
| S21 change, VDD +/- 25 mV | 0.09 dB or less | 0.020 dB | 0.037 dB, ss_hot | lna_core and lna_bias extracted |
| M1 current error 1 us after wake | 5% or less | 0.53% | 0.66%, ss_cold | lna_core and lna_bias extracted |
| Wake time to 5% | 800 ns or less | 580 ns | 617 ns, ss_cold | lna_core and lna_bias extracted |
| Peak M1 current after wake, over settled | 1.5 or less | 1.063 | 1.133, ff_cold | lna_core and lna_bias extracted |
| M1 current error 1 us after 50 ns to 1 us asleep | 5% or less | 0.54% | 0.67%, ss_cold | lna_core and lna_bias extracted |
| Wake time to 5% after 50 ns to 1 us asleep | 800 ns or less | 588 ns | 588 ns, tt | lna_core and lna_bias extracted |
| Peak M1 current after 50 ns to 1 us asleep, over settled | 1.5 or less | 1.075 | 1.146, ff_cold | lna_core and lna_bias extracted |
| M1 current error 1 us after SLEEP pulses of 5 to 40 ns | 5% or less | 0.52% | 1.27%, ss_hot | lna_core and lna_bias extracted |
| Peak M1 current after SLEEP pulses of 5 to 40 ns, over settled | 1.5 or less | 1.075 | 1.148, ff_cold | lna_core and lna_bias extracted |
| M1 current after supply ramps over mismatch, ss_cold (30 samples) | 0.95 to 1.05 |  | 1.000, ss_cold sample 1 | lna_core and lna_bias extracted |
| M1 current error 1 us after wake over mismatch, ss_cold (30 samples) | 5% or less |  | 0.75%, ss_cold sample 2 | lna_core and lna_bias extracted |
| Wake time to 5% over mismatch, ss_cold (30 samples) | 800 ns or less |  | 631 ns, ss_cold sample 20 | lna_core and lna_bias extracted |
| Peak M1 current during supply ramps, over settled | 1.5 or less | 1.007 | 1.026, ff_cold | lna_core and lna_bias extracted |
| Power | 8 mW or less at tt | 5.98 mW | 5.98 mW, tt | lna_core and lna_bias extracted |
| Rollett K, 0.1 to 10 GHz | 1 or more | 3.99 | 3.25, ff_cold | lna_core and lna_bias extracted |
| Least mu, 0.1 to 10 GHz | 1 or more | 1.004 | 1.003, ss_hot | lna_core and lna_bias extracted |
| Tone gain from a supply ramp | 11 dB or more | 15.94 dB | 14.75 dB, ss_hot | lna_core and lna_bias extracted |
| Compression at -22 dBm | 1 dB or less | 0.14 dB | 0.25 dB, ss_cold | lna_core and lna_bias extracted |
| Bias headroom at VDD - 25 mV | 50 mV or more | 91 mV | 74 mV, ss_hot | lna_core and lna_bias extracted |
| Thin RF transistors at -22 dBm | 1.98 V or less | 0.83 V | 0.89 V, ss_cold | lna_core and lna_bias extracted |
| Thick transistors at -22 dBm | 5.5 V or less | 1.88 V | 2.15 V, ff_cold | lna_core and lna_bias extracted |
| Thin bias, SLEEP and self-test devices at -22 dBm | 1.98 V or less | 1.778 V | 1.966 V, ff_cold | lna_core and lna_bias extracted |
| Thin RF transistors at 0 dBm, awake | 1.98 V or less | 1.65 V | 1.71 V, ss_cold | lna_core and lna_bias extracted |
| Thick transistors at 0 dBm, awake | 5.5 V or less | 3.00 V | 3.41 V, ff_cold | lna_core and lna_bias extracted |
| Thin bias, SLEEP and self-test devices at 0 dBm, awake | 1.98 V or less | 1.788 V | 1.979 V, ff_cold | lna_core and lna_bias extracted |
| Thin RF transistors at 0 dBm, asleep | 1.98 V or less | 1.06 V | 1.08 V, ss_cold | lna_core and lna_bias extracted |
| Thick transistors at 0 dBm, asleep | 5.5 V or less | 2.18 V | 2.38 V, ff_cold | lna_core and lna_bias extracted |
| Thin bias, SLEEP and self-test devices at 0 dBm, asleep | 1.98 V or less | 0.562 V | 0.570 V, ff_hot | lna_core and lna_bias extracted |
| Sleep current at ff_hot (goal) | 1 uA or less |  | 0.0035 uA, ff_hot | lna_core and lna_bias extracted |
| Input P1dB (model) | -22 dBm or more | -15.6 dBm | -17.0 dBm, ss_cold | model, lna_core and lna_bias extracted |
| Sidebands, 50 mV ripple at 1 MHz (model) | -45 dBc or less | -48.46 dBc | -45.25 dBc, ss_cold | model, lna_core and lna_bias extracted |
| Model S21 against the transistors | 0.7 dB or less | 0.092 dB | 0.125 dB, ff_hot | model, lna_core and lna_bias extracted |
| S21 at tt (stretch) | 15 dB or more | 15.96 dB | 15.96 dB, tt | lna_core and lna_bias extracted |
| Self-test reading, -25 dBm over no tone | 1.2 or more | 1.472 | 1.332, ss_hot | lna_core and lna_bias extracted |
| Self-test reading, -25 dBm over -26 dBm | 1.03 or more | 1.052 | 1.046, ss_hot | lna_core and lna_bias extracted |
| Self-test sensor against exp(I_DD R / (n UT)) | -8% to +10% | +2.1% | +7.5%, ff_hot | lna_core and lna_bias extracted |
| Self-test block power | 10 uW or less at tt | 6.3 uW | 6.3 uW, tt | lna_core and lna_bias extracted |

Every row, locked and the project's own, is met at every corner with both leaf blocks extracted
and lna_test from its schematic. `signoff run signoff/duflna.toml` checks every row,
`signoff/lna_core.toml` and `signoff/lna_bias.toml` check each drawn block alone (DRC, LVS,
extraction and a row of its own), and `signoff/lna_die.toml` checks the die macro lna_die (DRC,
LVS against both blocks, its LEF and its drain current). `signoff/pending` lists `layout_lna_test`: the self-test block is not drawn yet, so lna_die has no
test pad and every configuration simulates lna_test from its schematic beside the die. It also
lists the planted start-up fault, whose operating point at ff_cold falls back to gmin stepping
since the vcas reset went in, so the sign-off does not count it as caught there. The
datasheet is `doc/datasheet.rst`, with the die's pin map, its coil keep-outs and the bonding
plan, the production test, and absolute maximum ratings that name the runs that show them.

The bias runs from a local rail: a thick PMOS header from the vdd pad and 18 pF of MIM to the
die's vss, so the ringing of the die's supply under a strong input stays off the thin devices,
and SLEEP cuts the rail. The SLEEP input, its logic and the two pull-downs are thick devices on the
pad's supply. Three recorded runs outside CI check what no row catches. `make ripple` puts the
larger 1 MHz sideband at -45.35 dBc at ss_cold and -48.70 dBc at tt, against the
specification's -45 dBc, with the model within 0.25 dB of it (both leaf blocks extracted, recorded
before the wake sense's second copy, the kick's NMOS and the vcas reset; the model's sideband row
in the sign-off reads -45.25 dBc with them). `make crossings`, rerun with both leaf blocks
extracted, meets every row that it measured at the four crossed corners (112 row checks); its four
wake_short runs timed out at 30 minutes while the machine was shared with the sign-off, so that
bench is not measured there. At ss_hot_low_rc, where the low resistors raise the reference
current, the headroom row reads 53.3 mV, set by the vcas source, since the reference's 16 um pmos
units leave room under pgate for the wide side and its cascode (review case D3).

Asleep, five thick devices hold the reference and the wake sense in one state (pgate at the rail,
ngate, the start-up kick, ready_b and vcas at vss), so a release after any time asleep starts the
reference from the same point, whatever charge the rail still holds, and hold waits for the
start-up kick to end. The wake bench releases SLEEP after 2 us asleep, the wake_short bench after
50 ns to 1 us and the wake_glitch bench after pulses of 5 to 40 ns, and all three hold the wake
rows at every corner. The wake sense compares two copies of the thick vcas replica with half the
vcas source current, a 4:1 margin over the mismatch of thick devices in weak inversion at ss_cold,
where 30 fixed-seed mismatch samples of the startup and wake benches hold the startup, wake and
wake-time limits (review case V1).

The self-test is read at the test pin as a current into a tester that forces 0.5 V: with no
tone, and with -26 dBm and -25 dBm at 2.4 GHz, each level 200 ns from the operating point.
`make selftest` runs the fault campaign of the production test on the schematics
(`runs/selftest.txt`): of 82 faults, 41 break a locked row or the compression row, and the readings
with the vddrf current detect 28 of those (68%, against the 30 of 37 of Low-Power In-Circuit
Testing of a LNA), with none of 30 good mismatch samples rejected.

The model rows come from `duflna/model.py`, a two-port of the amplifier that the model bench
builds at each corner from that corner's transistor simulations (operating point, S-parameters at
VDD +/- 25 mV, and five short tone segments). Its P1dB is within 0.75 dB of the transistor sweep of
`make compression` at tt, ss_cold and ff_hot. Three planted circuit faults, each drawn in the
schematic and the layout together, must fail the sign-off's rows: a start-up sense device on the
wrong gate (leg_off), the reference's PMOS drawn short (sideband, a figure of the model) and M2
drawn as a thin device again (the 0 dBm row on the RF transistors). Two planted faults of lna_test
must fail the self-test's rows: the detector's MIM on gndrf instead of rfout (the tone row) and
the sensor pair's sources merged (the sensor row). Two layout faults must fail
the blocks' own rows: a strip of each M1 segment left without its via (the core's mirror ratio)
and two output-mirror units of the bias left without their drain via (the bias's ibias current).

## Use

```
make          # installs the Python packages in .venv and runs the sign-off
make check    # the measurement tests, then signoff run on every configuration in signoff/
```

`make layout` draws lna_core and lna_bias from `layout/lna_core.tcl` and `layout/lna_bias.tcl`,
and assembles lna_die with its LEF from `layout/lna_die.tcl`, with Magic into `build/layout/`, and
`make check` and `make` call it first. `make runs` remakes the recorded runs under `runs/`: the
short benches at crossed corners, the src wire and Lg tuning sweeps, the gate resistance of the
drawn core, the noise contributions and each bench's CPU time at tt. Five longer runs have
targets of their own and stay out of `make runs`: `make compression` steps a 2.4 GHz tone from
-30 to 0 dBm at tt, ss_cold and ff_hot and sets the transistor P1dB beside the model's
(`runs/compression.txt`), `make strong` steps the input from -22 to +5 dBm awake and asleep at
every corner and releases SLEEP under a 0 dBm tone (`runs/strong.txt`), `make ripple` fits the
1 MHz sidebands under 50 mV of supply ripple at tt and ss_cold (`runs/ripple.txt`), `make
nf-band` sweeps the noise figure from 2.3 to 2.5 GHz (`runs/nf_band.txt`), and `make selftest`
runs the self-test's fault campaign (`runs/selftest.txt` and `runs/selftest.csv`). `make plots` redraws
the datasheet's curves and its tables by corner from the last sign-off run and these records, and
`make layout-png` the pictures of the two blocks and the die.

The project needs `signoff`, the sign-off command installed on the machine, together with
ngspice 45, Magic and the SKY130 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which `make
check` prints. The configuration `signoff/duflna.toml` is of kind models and includes
`signoff/duflna.limits.toml`, an equal copy of the locked limits. It lists only the two leaf
blocks and simulates each from the extraction of its layout. `signoff/lna_core.toml`,
`signoff/lna_bias.toml` and `signoff/lna_die.toml` are of kind analog and hold each drawn block,
and the die macro, to DRC, LVS and one row of its own.

The IP has no clocked or synthesised logic. SLEEP is buffered by transistor inverters inside
lna_bias, so there is no Verilog view, no Icarus reset test and no OpenROAD flow.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one block a file: lna_core, lna_bias, lna_coils, the die macro lna_die and the duflna top level |
| layout/ | the Magic Tcl scripts that draw lna_core and lna_bias from the kit's device generators and assemble lna_die |
| bench/ | ngspice testbenches, the package model and the board around the die |
| duflna/ | Python measurement code read by the benches' post scripts, the model and its bench |
| tests/ | pytest tests of the measurement code and the model, their inputs in tests/cases, planted faults in tests/faults |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| runs/ | recorded runs and the scripts that made them |
| doc/ | datasheet, design review, design failures, plots, the generated tables by corner and their scripts |
