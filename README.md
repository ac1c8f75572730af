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
and fast. Every figure comes from the schematic netlists (no cell is drawn
yet), from the `signoff run signoff/erraband.toml` made by `make check` on
2026-12-22. Figures of the model and of the extracted layout do not exist yet.

| Row | Limit | Worst | Corner |
|---|---|---|---|
| Gain at 28 GHz, low band | at least 12 dB | 19.0 dB | slow |
| Gain at 39 GHz, high band | at least 10 dB | 16.3 dB | slow |
| NF at 28 GHz, low band | at most 5.5 dB | 3.85 dB | slow |
| NF at 39 GHz, high band | at most 6 dB | 4.33 dB | slow |
| Highest S11, 24.25 to 29.5 GHz | at most -6 dB | -8.11 dB | fast |
| Highest S11, 37 to 43.5 GHz | at most -6 dB | -10.2 dB | slow |
| Rejection, low-band path | at least 6 dB | 8.8 dB | fast |
| Rejection, high-band path | at least 6 dB | 13.1 dB | slow |
| Lowest mu, 1 to 80 GHz, low band | above 1 | 1.0002 | fast |
| Lowest mu, 1 to 80 GHz, high band | above 1 | 1.0001 | typ |
| Supply power at typ, low band | at most 24 mW | 15.5 mW | typ |
| Supply power at typ, high band | at most 24 mW | 15.4 mW | typ |
| Transient gain margin, both modes | at least 0 dB | 6.0 dB | slow |
| Gain in 10 mismatch samples, low band | at least 12 dB | 20.2 dB | typ |
| Gain in 10 mismatch samples, high band | at least 10 dB | 17.8 dB | typ |
| Input P1dB at 28 GHz (stretch) | at least -20 dBm | -21.3 dBm, missed | slow_cold |
| Input P1dB at 39 GHz (stretch) | at least -20 dBm | -20.5 dBm, missed | slow_cold |
| Bias settling after power-up (own row) | at most 20 ns | 8.8 ns | slow_cold |
| Bias settling after a band change (own row) | at most 20 ns | 5.7 ns | slow_cold |
| Standby supply current (own row) | at most 0.15 mA | 0.084 mA | fast |
| Off-device VCE in any code (own row) | at most 1.6 V | 1.21 V | typ |
| vcc overshoot (own row) | at most 50 mV | 27 mV | fast |

The gain at typ is 21.1 dB (LB) and 18.5 dB (HB). The input P1dB at typ is
-19.5 dBm (LB) and -18.5 dBm (HB). Q1 runs at 4.36 to 5.21 mA over the
corners, and the iref pin sits at 0.81 V or less. `make check` prints these and
the other figures of the function and codes benches at every corner.
`make crossings` runs the shortest benches at four crossings of the supply,
temperature and passive corners, with the results in doc/crossings.rst.

The model rows (gain error, IIP3) are not built, and no cell is drawn yet.
Every row, cell and fault that is not met or not built yet is listed in
`signoff/pending` with its reason, which CI prints. Repairs are recorded in
doc/design_review.rst and doc/failures.rst.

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
```

`make check` is the command that CI runs, through `.ci/run`, which installs
what it uses first. `make pex` and `make model` fail with a message until the
drawn cells and the model exist.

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
