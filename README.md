# Erraband

Erraband is a band-switched low-noise amplifier IP for one receive element of a
28/39 GHz phased-array radio on IHP SG13G2. One 50 Ω input feeds an
emitter-degenerated common-emitter stage (Q1), whose collector current is
steered by a common-base pair (Q2 for the low band, Q3 for the high band) into
one of two cascode stages. Each band has its own magnetic-capacitive coupled
interstage network, whose negative coupling and coupling capacitor place the
passband in its band and a transmission zero in the other band. Every gain
device is an npn13G2, and each stack of two HBTs runs from 1.5 V.

```
            ladder L1 C1 L2 Lsh             LB: Lp|Ls, Cp, k<0
rfin --Cdc--L1--+--L2--+--[Q1]--split--+--[Q2 CB]--Lp|Ls--[Q4]-[Q5]--Lo--Co-- rfout_lb
                C1    Lsh   |          |
                      vb1   Le         +--[Q3 CB]--Lp|Ls--[Q4]-[Q5]--Lo--Co-- rfout_hb
                                                   HB: Lp|Ls, Cp, k<0
band_lb, band_hb --[band_switch]--> en_lb, en_hb, replica sources on and off
iref --[bias_mirror]--> vb1, vb4_lb, vb4_hb
```

## Results

The table below gives the worst figure over the corners typ, slow, slow_cold
and fast, from the `signoff run signoff/erraband.toml` made by `make check` on
2026-12-22. The four drawn cells (lna_input, lna_split, band_switch,
bias_mirror) are simulated from their extracted layouts. The two cascode cells
and the coils stay schematic, as planned, so signoff labels each figure as met
on the schematic. Figures of the model do not exist yet.

| Row | Limit | Worst | Corner |
|---|---|---|---|
| Gain at 28 GHz, low band | at least 12 dB | 18.6 dB | slow |
| Gain at 39 GHz, high band | at least 10 dB | 15.5 dB | slow |
| NF at 28 GHz, low band | at most 5.5 dB | 3.86 dB | slow |
| NF at 39 GHz, high band | at most 6 dB | 4.49 dB | slow |
| Highest S11, 24.25 to 29.5 GHz | at most -6 dB | -9.16 dB | fast |
| Highest S11, 37 to 43.5 GHz | at most -6 dB | -10.3 dB | slow |
| Rejection, low-band path | at least 6 dB | 10.7 dB | fast |
| Rejection, high-band path | at least 6 dB | 11.3 dB | slow |
| Lowest mu, 1 to 80 GHz, low band | above 1 | 1.0002 | fast |
| Lowest mu, 1 to 80 GHz, high band | above 1 | 1.0001 | typ |
| Supply power at typ, low band | at most 24 mW | 15.4 mW | typ |
| Supply power at typ, high band | at most 24 mW | 15.4 mW | typ |
| Transient gain margin, both modes | at least 0 dB | 5.2 dB | slow |
| Gain in 10 mismatch samples, low band | at least 12 dB | 20.3 dB | typ |
| Gain in 10 mismatch samples, high band | at least 10 dB | 16.6 dB | typ |
| Input P1dB at 28 GHz (stretch) | at least -20 dBm | -20.9 dBm, missed | slow_cold |
| Input P1dB at 39 GHz (stretch) | at least -20 dBm | -20.0 dBm | slow_cold |
| Bias settling after power-up (own row) | at most 20 ns | 8.7 ns | slow_cold |
| Bias settling after a band change (own row) | at most 20 ns | 5.6 ns | slow_cold |
| Standby supply current (own row) | at most 0.15 mA | 0.084 mA | fast |
| Off-device VCE in any code (own row) | at most 1.6 V | 1.21 V | typ |
| vcc overshoot (own row) | at most 50 mV | 27 mV | fast |

The gain at typ is 21.3 dB (LB) and 17.9 dB (HB). Q1 runs at 4.35 to
5.30 mA over the corners, and the iref pin sits at 0.81 V or less. `make check`
prints these and the other figures of the function and codes benches at every
corner. Each drawn cell also passes DRC and LVS and meets a row of its own in
signoff/CELL.toml. `make pex` prints the typical sp figures of the extracted
core beside the schematic's. `make crossings` runs the shortest benches at
four crossings of the supply, temperature and passive corners, with the
results in doc/crossings.rst.

The model rows (gain error, IIP3) and the fault that moves a model figure are
not built. Every row and fault that is not met or not built yet is listed in
`signoff/pending` with its reason, which CI prints. Repairs are recorded in
doc/design_review.rst and doc/failures.rst.

## Drawn cells

Each drawn cell is built by its Magic Tcl script in layout/, with npn13G2
taken from the kit's KLayout PCell, and is judged in its own configuration of
kind analog. The figures below come from the extracted cells, in the
`signoff run` of each configuration on 2026-12-22, all ending SIGNOFF PASS.

| Cell | Size | Own row | Limit | Worst | Corner |
|---|---|---|---|---|---|
| lna_input | 81.0 x 55.2 um | Q1's current gain at 28 GHz | at least 6 | 6.50 | slow |
| lna_split | 112.3 x 37.7 um | Off-path output at 39 GHz | at most -35 dB | -42.8 dB | slow |
| band_switch | 21.0 x 16.3 um | Enable drop at 50 uA | at most 5 mV | 1.93 mV | slow |
| bias_mirror | 65.0 x 33.6 um | iref pin voltage at 100 uA | at most 0.95 V | 0.81 V | slow_cold |

Plots of the layouts are in doc/figures. band_switch carries the planted
layout fault, an enable wire that shorts to the gate beside it, which LVS
catches.

## Use

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem,
Python 3 with the packages in requirements.txt, and `signoff`, the sign-off
command installed on the design machines. Only a last line of SIGNOFF PASS
from `signoff run` is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list.

```
make typ BAND=lb        # S-parameters, NF and mu at typical, with a PNG
make corners BAND=hb    # the same at every corner
make test               # pytest on the readers and bench figures
make check              # netlists, pytest, signoff run on each configuration
make crossings          # shortest benches at the crossings, outside CI
make pex                # extracted core against the schematic, typical corner
```

`make check` is the command that CI runs, through `.ci/run`, which installs
what it uses first. `make model` fails with a message until the model exists.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | Leaf cells and the xschemrc that points at the kit |
| spice | Top level and the coil subcircuits |
| layout | Magic Tcl scripts of the drawn cells and the KLayout helpers they use |
| benches | ngspice decks and the scripts that turn their output into figures |
| rf | S-parameter, noise-figure and tone readers |
| tests | pytest tests, their generated cases and the planted faults |
| signoff | Configuration, locked limits and the pending list |
| crossings | Configuration of the crossings, which CI does not run |
| doc | Design review, crossings and failure notes |
