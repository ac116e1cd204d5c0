# duflna

duflna is a 2.4 GHz ISM-band low-noise amplifier, delivered as hard IP for a wireless sensor-node
chip on SKY130. It is an inductively degenerated cascode with power-constrained noise matching,
biased by a constant-gm beta-multiplier reference with a start-up leg, and it has a SLEEP pin
that cuts every current in the block. It runs from the node's shared 1.8 V supply (1.62 to
1.98 V, -40 to 85 C) and draws about 6.2 mW.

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

From `signoff run signoff/duflna.toml` on the schematic (kit transistors, lumped coils and
package, estimated wire loads) at the five locked corners, with ten mismatch samples of S21 at
tt. The core is not drawn yet, so no figure here is from an extracted layout.

| Row | Limit | tt | Worst corner | Source |
|---|---|---|---|---|
| S21 at 2.4 GHz | 11 dB or more | 16.98 dB | 15.71 dB, ss_hot | schematic |
| S21 over mismatch (10 samples) | 11 dB or more | 16.87 dB least | tt | schematic |
| Noise figure at 2.4 GHz | 5.0 dB or less | 2.30 dB | 2.92 dB, ss_hot | schematic |
| S11, 2.35 to 2.45 GHz | -8 dB or less | -22.3 dB | -21.1 dB, ss_cold | schematic |
| S21 change, VDD +/- 25 mV | 0.09 dB or less | 0.046 dB | 0.064 dB, ss_cold | schematic |
| M1 current error 1 us after wake | 5% or less | 0.0002% | 0.0008%, ss_cold | schematic |
| Power | 8 mW or less at tt | 6.18 mW | tt only | schematic |
| Rollett K, 0.1 to 10 GHz | 1 or more | 4.89 | 3.91, ff_hot | schematic |
| Start-up, current after 1 us and 1 ms ramps | 0.95 to 1.05 of the op | 1.000 | 1.000 | schematic |
| Whole circuit from a supply ramp, tone gain | 11 dB or more | 16.96 dB | 15.69 dB, ss_hot | schematic |
| Input P1dB | -22 dBm or more | not built | | model |
| Sidebands, 50 mV ripple at 1 MHz | -45 dBc or less | not built | | model |
| Model S21 against transistors | 0.7 dB or less | not built | | model |
| S21 at tt (stretch) | 15 dB or more | 16.98 dB | tt only | schematic |
| Sleep current at ff_hot (stretch) | 1 uA or less | | 0.11 uA, ff_hot | schematic |

The project's own rows hold the start-up leg below 1% of the reference, mu at 1 or more,
compression at -22 dBm at 1 dB or less, the bias devices 50 mV beyond Vdsat at VDD - 25 mV,
and S21 at 11.15 dB and NF at 4.9 dB to leave room for the drawn gate resistance that the
kit's model lacks. All are met at every corner. Everything that is not met or not built yet
stands in `signoff/pending`. The datasheet is `doc/datasheet.rst`.

## Use

```
make          # installs the Python packages in .venv and runs the sign-off
make check    # the measurement tests, then signoff run on every configuration in signoff/
```

`make runs` remakes the recorded runs under `runs/`: the short benches at crossed corners, the
src wire and Lg tuning sweeps, the noise contributions and each bench's CPU time at tt.
`make plots` redraws the datasheet's curves from the last sign-off run.

The project needs `signoff`, the sign-off command installed on the machine, together with
ngspice 45 and the SKY130 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which `make
check` prints. The configuration `signoff/duflna.toml` is of kind models and includes
`signoff/duflna.limits.toml`, an equal copy of the locked limits.

The IP has no clocked or synthesised logic. SLEEP is buffered by transistor inverters inside
lna_bias, so there is no Verilog view, no Icarus reset test and no OpenROAD flow.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one block a file: lna_core, lna_bias, lna_coils, and the duflna top level |
| bench/ | ngspice testbenches, the package model and the board around the die |
| duflna/ | Python measurement code read by the benches' post scripts |
| tests/ | pytest tests of the measurement code, their inputs in tests/cases, planted faults in tests/faults |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| runs/ | recorded runs and the scripts that made them |
| doc/ | datasheet, design review, design failures and plots |
