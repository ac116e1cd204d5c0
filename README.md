# duflna

duflna is a 2.4 GHz ISM-band low-noise amplifier, delivered as hard IP for a wireless sensor-node
chip on SKY130. It is an inductively degenerated cascode with power-constrained noise matching,
biased by a constant-gm beta-multiplier reference with a start-up leg, and it has a SLEEP pin
that cuts every current in the block. Its cascode device is thick oxide, so a continuous 0 dBm
neighbour in the band leaves the RF transistors within their ratings, awake and asleep. It runs
from the node's shared 1.8 V supply (1.62 to 1.98 V, -40 to 85 C) and draws about 6.2 mW.

```
 50 ohm          package            die (duflna)
 source --[bw_in]-- rfin --[Lg coil]--[Cb]--+-- M1 gate      tank: Ld from vddrf to the M2 drain,
                                            |                tuning MIM, C1/C2 tap to rfout
                  lna_bias --MB--[R_iso]----+               M2 drain --C1-- rfout --[bw_out]-- 50 ohm load
                  (beta multiplier,                          |                 |
                   start-up, SLEEP,         M2 gate -- vcas  Ld               C2
                   vcas)                    M1 source -- src --[bw_ls]-- package ground
```

## Results

From `signoff run signoff/duflna.toml` at the five locked corners, with ten mismatch samples of
S21 and start-up at tt, run by `.ci/run` on a clean clone. lna_core is simulated from its Magic
extraction (every transistor finger and 1.62 pF of wiring capacitance), while lna_bias, the coils
and the package stay schematic. The sign-off marks its rows "met on the schematic" because
lna_bias has no layout.

| Row | Limit | tt | Worst corner | Source |
|---|---|---|---|---|
| S21 at 2.4 GHz | 11 dB or more | 15.69 dB | 14.67 dB, ss_hot | lna_core extracted |
| S21 over mismatch (10 samples) | 11 dB or more | 15.56 dB least | tt | lna_core extracted |
| Noise figure at 2.4 GHz | 5.0 dB or less | 2.32 dB | 3.02 dB, ss_hot | lna_core extracted |
| S11, 2.35 to 2.45 GHz | -8 dB or less | -18.4 dB | -14.5 dB, ff_cold | lna_core extracted |
| S21 change, VDD +/- 25 mV | 0.09 dB or less | 0.039 dB | 0.065 dB, ss_cold | lna_core extracted |
| M1 current error 1 us after wake | 5% or less | 0.007% | 1.28%, ss_cold | lna_core extracted |
| Power | 8 mW or less at tt | 6.15 mW | tt only | lna_core extracted |
| Rollett K, 0.1 to 10 GHz | 1 or more | 3.32 | 2.73, ff_cold | lna_core extracted |
| Start-up, current after 1 us and 1 ms ramps | 0.95 to 1.05 of the op | 1.000 | 1.000 | lna_core extracted |
| Whole circuit from a supply ramp, tone gain | 11 dB or more | 15.68 dB | 14.66 dB, ss_hot | lna_core extracted |
| Input P1dB | -22 dBm or more | -13.0 dBm | -14.2 dBm, ss_cold | model, lna_core extracted |
| Sidebands, 50 mV ripple at 1 MHz | -45 dBc or less | -49.4 dBc | -45.8 dBc, ss_cold | model, lna_core extracted |
| Model S21 against transistors | 0.7 dB or less | 0.30 dB | 0.32 dB, ff_cold | model, lna_core extracted |
| S21 at tt (stretch) | 15 dB or more | 15.69 dB | tt only | lna_core extracted |
| Sleep current at ff_hot (stretch) | 1 uA or less | | 0.17 uA, ff_hot | lna_core extracted |
| RF transistors at 0 dBm, awake (thin / thick) | 1.98 V / 5.5 V or less | 1.64 / 3.19 V | 1.71 V, ss_cold / 3.66 V, ff_cold | lna_core extracted |
| RF transistors at 0 dBm, asleep (thin / thick) | 1.98 V / 5.5 V or less | 1.05 / 2.21 V | 1.07 V, ff_hot / 2.41 V, ff_cold | lna_core extracted |
| Bias and SLEEP devices at 0 dBm, awake | 1.98 V or less | 1.88 V | 2.09 V, ff_hot (unmet) | lna_core extracted |

Every locked row is met at every corner. Of the project's own rows, three stay unmet and are
listed in `signoff/pending`: the thin bias and SLEEP devices that sit across the die's supply at
-22 dBm, and at 0 dBm awake and asleep, at ff_cold and ff_hot. The supply there is already
1.98 V, the thin-oxide rating itself, and a strong input rings the die's supply, so these devices
see 1.99 V at -22 dBm and up to 2.09 V at 0 dBm. Three changes to the die's supply in
`runs/bias_rail.txt` do not reach 1.98 V. Every other project row is met at every corner: the
RF transistors against their own ratings at -22 dBm and during 150 ns of 0 dBm awake and asleep,
the peak M1 current after each wake and during both supply ramps at 1.5 times its settled value
or less (1.006), start-up and the leg's turn-off over the mismatch samples, the start-up leg
below 1% of the reference, mu at 1 or more, compression at -22 dBm at 1 dB or less (0.12 dB),
the bias devices 50 mV beyond Vdsat at VDD - 25 mV (88 mV), and S21 at 11.26 dB and NF at
4.76 dB to leave room for the drawn gate resistance that the kit's model lacks. `signoff run
signoff/lna_core.toml` checks the drawn core alone (DRC, LVS, extraction and its mirror ratio)
and ends SIGNOFF PASS. `signoff run signoff/duflna.toml` ends SIGNOFF OPEN, with only the three
rows above open. The datasheet is `doc/datasheet.rst`, and its absolute maximum ratings name
the runs that show them.

The wake time row came after that run and is open as well. `signoff sim signoff/duflna.toml wake
--corner ss_cold --samples 0` (lna_core extracted) has M1's current enter and stay within 5% of
its settled value 937 ns after the first release and 932 ns after the second, against 800 ns,
because vcas ramps for about 580 ns before hold frees ibias. At tt it takes 572 ns. The row
stands in `signoff/pending` until the vcas level is lowered.

Two recorded runs outside CI show cases that no row catches, and both stand in `signoff/pending`.
`make ripple` puts the transistors' upper sideband at -44.2 dBc at ss_cold, 0.8 dB above the
specification's -45 dBc, while the model's sideband row reads -45.8 dBc there. `make crossings`
leaves the vcas source 25.6 mV beyond Vdsat at ss, 85 C with low R and C, against the 50 mV of
the headroom row.

The model rows come from `duflna/model.py`, a two-port of the amplifier that the model bench
builds at each corner from that corner's transistor simulations (operating point, S-parameters at
VDD +/- 25 mV, and five short tone segments). Its P1dB is within 0.75 dB of the transistor sweep of
`make compression` at tt, ss_cold and ff_hot. Three planted circuit faults must fail the
sign-off's rows: a start-up sense device on the wrong gate (leg_off), the reference's PMOS drawn
short (sideband, a figure of the model) and M2 drawn as a thin device again, in the schematic and
the layout together (the 0 dBm row on the RF transistors).

## Use

```
make          # installs the Python packages in .venv and runs the sign-off
make check    # the measurement tests, then signoff run on every configuration in signoff/
```

`make layout` draws lna_core from `layout/lna_core.tcl` with Magic into `build/layout/`, and
`make check` and `make` call it first. `make runs` remakes the recorded runs under `runs/`: the
short benches at crossed corners, the src wire and Lg tuning sweeps, the gate resistance of the
drawn core, the noise contributions and each bench's CPU time at tt. Four longer runs have
targets of their own and stay out of `make runs`: `make compression` steps a 2.4 GHz tone from
-30 to 0 dBm at tt, ss_cold and ff_hot and sets the transistor P1dB beside the model's
(`runs/compression.txt`), `make strong` steps the input from -22 to +5 dBm awake and asleep at
every corner and releases SLEEP under a 0 dBm tone (`runs/strong.txt`), `make ripple` fits the
1 MHz sidebands under 50 mV of supply ripple at tt and ss_cold (`runs/ripple.txt`), and `make
nf-band` sweeps the noise figure from 2.3 to 2.5 GHz (`runs/nf_band.txt`). `make plots` redraws
the datasheet's curves and its tables by corner from the last sign-off run and these records, and
`make layout-png` the picture of the layout.

The project needs `signoff`, the sign-off command installed on the machine, together with
ngspice 45, Magic and the SKY130 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which `make
check` prints. The configuration `signoff/duflna.toml` is of kind models and includes
`signoff/duflna.limits.toml`, an equal copy of the locked limits. It simulates lna_core from the
extraction of its layout. `signoff/lna_core.toml` is of kind analog and holds the drawn core to
DRC, LVS and one row of its own.

The IP has no clocked or synthesised logic. SLEEP is buffered by transistor inverters inside
lna_bias, so there is no Verilog view, no Icarus reset test and no OpenROAD flow.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one block a file: lna_core, lna_bias, lna_coils, and the duflna top level |
| layout/ | the Magic Tcl script that draws lna_core from the kit's device generators |
| bench/ | ngspice testbenches, the package model and the board around the die |
| duflna/ | Python measurement code read by the benches' post scripts, the model and its bench |
| tests/ | pytest tests of the measurement code and the model, their inputs in tests/cases, planted faults in tests/faults |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| runs/ | recorded runs and the scripts that made them |
| doc/ | datasheet, design review, design failures, plots, the generated tables by corner and their scripts |
