# Erraband

Erraband is a band-switched low-noise amplifier IP for one receive element of a
28/39 GHz phased-array radio on IHP SG13G2. One 50 Ω input feeds an
emitter-degenerated common-emitter stage (Q1), whose collector current is
steered by a common-base pair (Q2 for the low band, Q3 for the high band) into
one of two cascode stages. Each band has its own magnetic-capacitive coupled
interstage network, whose negative coupling and coupling capacitor place the
passband in its band and a transmission zero in the other band. Every gain
device is an npn13G2, and each stack of two HBTs runs from 1.5 V. A 4-bit gain
code steps the gain down in 1 dB states for array tapering, by steering part
of the active cascode's current away from its output, so the input match and
the phase stay put.

```
            ladder L1 C1 L2 Lsh             LB: Lp|Ls, Cp, k<0
rfin --Cdc--L1--+--L2--+--[Q1]--split--+--[Q2 CB]--Lp|Ls--[Q4]-[Q5]--Lo--Co-- rfout_lb
                C1    Lsh   |          |
                      vb1   Le         +--[Q3 CB]--Lp|Ls--[Q4]-[Q5]--Lo--Co-- rfout_hb
                                                   HB: Lp|Ls, Cp, k<0
band_lb, band_hb, gain[3:0] --[gain_control]--> band lines, steer[7:0]
band lines --[band_switch]--> en_lb, en_hb, replica sources on and off
iref --[bias_mirror]--> vb1, vb4_lb, vb4_hb
Q5 of each band = 32 steering units, each sending its share to the output or the dump node
```

Each stage returns its current to a ground pin of its own: vss_in for the
input stage and split pair, vss_lb and vss_hb for the cascodes, and vss for
the bias, band switch and substrate. Each RF port is referred to the pin of
the stage it faces. vcc is split behind its pin into vcc_in, vcc_lb and
vcc_hb through rppd feeds, each rail decoupled to its own stage's pin. Every
bench models the die's ground: each pin reaches a die node through 10 pH and
0.05 Ω, and the die node reaches the reference through 10 pH.

## Gain control

The pins gain[3:0] (CMOS levels on vcc) set the gain n dB below code 0 for
codes n = 0 to 8, and codes 9 to 15 act as 8. The decoder gain_control
(SystemVerilog, mapped to the kit's standard cells) drives one thermometer
shared by both cascodes, whose steering arrays move groups of units from the
output to a dump node. The states' figures at typical are given below, from
the steps benches of the CI run named under Results, with the drawn core
extracted.

| State | LB gain at 28 GHz | LB phase | LB NF | HB gain at 39 GHz | HB phase | HB NF |
|---|---|---|---|---|---|---|
| 0 | 19.24 dB | 0.00 deg | 2.85 dB | 18.79 dB | 0.00 deg | 3.04 dB |
| 1 | 18.29 dB | +0.06 deg | 2.93 dB | 17.84 dB | -0.23 deg | 3.12 dB |
| 2 | 17.26 dB | +0.19 deg | 3.03 dB | 16.82 dB | -0.36 deg | 3.21 dB |
| 3 | 16.53 dB | +0.31 deg | 3.11 dB | 16.08 dB | -0.41 deg | 3.29 dB |
| 4 | 15.34 dB | +0.54 deg | 3.25 dB | 14.89 dB | -0.39 deg | 3.42 dB |
| 5 | 14.46 dB | +0.74 deg | 3.37 dB | 14.01 dB | -0.34 deg | 3.53 dB |
| 6 | 13.50 dB | +0.97 deg | 3.51 dB | 13.05 dB | -0.26 deg | 3.66 dB |
| 7 | 12.42 dB | +1.23 deg | 3.69 dB | 11.98 dB | -0.17 deg | 3.82 dB |
| 8 | 11.21 dB | +1.53 deg | 3.91 dB | 10.79 dB | -0.03 deg | 4.02 dB |

Phase is S21's at band centre against state 0. S11 stays within 0.3 dB of
its state 0 value in every state. doc/datasheet.rst section 5 gives the
slow corner, the worst, and the rows on the states.

## Results

The table below summarises doc/datasheet.rst. Each figure is the worst over
the corners typ, slow, slow_cold and fast at gain state 0, from `bash .ci/run`
on a clean clone of commit 76cd054 on 2026-12-23 (`signoff run
signoff/erraband.toml` in `make check`), with the die's ground network in
every bench. "Extracted core" means the four drawn cells simulated from their
extracted layouts, with the cascodes (steering arrays included), the coils
and the decoder's standard cells from their netlists. "Model" is the command
bench `model` in the same run. The P1dB figures marked with an asterisk come
from single `signoff sim` runs on commit b78061b, since those runs of the CI
run ran out of time.

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| Gain at 28 GHz, low band | at least 12 dB | 15.7 dB | slow | extracted core |
| Gain at 39 GHz, high band | at least 10 dB | 15.6 dB | slow | extracted core |
| NF at 28 GHz, low band | at most 5.5 dB | 3.95 dB | slow | extracted core |
| NF at 39 GHz, high band | at most 6 dB | 4.51 dB | slow | extracted core |
| Highest S11, 24.25 to 29.5 GHz | at most -6 dB | -10.0 dB | fast | extracted core |
| Highest S11, 37 to 43.5 GHz | at most -6 dB | -11.6 dB | slow | extracted core |
| Rejection, low-band path | at least 6 dB | 13.8 dB | fast | extracted core |
| Rejection, high-band path | at least 6 dB | 15.4 dB | slow | extracted core |
| Lowest mu, 1 to 80 GHz, both modes | above 1 | 1.0001 | every corner, 1 GHz | extracted core |
| Lowest mu', both modes (figure) | | 1.12 at 70 GHz | fast, HB | extracted core |
| Supply power at typ, LB / HB | at most 24 mW | 16.2 / 18.1 mW | typ | extracted core |
| Transient gain margin, both modes | at least 0 dB | 3.27 dB | slow | extracted core |
| Gain in 10 mismatch samples, LB / HB | at least 12 / 10 dB | 17.9 / 17.9 dB | typ | extracted core |
| S11 in 10 mismatch samples, LB / HB (own) | at most -6 dB | -7.54 / -11.4 dB | fast / typ | extracted core |
| Model gain error, LB / HB | at most 1 dB | 0.33 / 0.31 dB | slow_cold / slow | model |
| Input P1dB at 28 GHz (stretch, own row) | at least -20 dBm | -20.5 dBm\*, missed | fast | extracted core |
| Input P1dB at 39 GHz (stretch, own row) | at least -20 dBm | -21.3 dBm\*, missed | fast | extracted core |
| IIP3 at 28 / 39 GHz (stretch) | at least -10 dBm | -8.7 / -8.5 dBm | fast | model |
| Settling after power-up / band change (own) | at most 20 ns | 16.2 / 6.3 ns | typ / slow_cold | extracted core |
| Standby supply current (own) | at most 0.15 mA | 0.084 mA | fast | extracted core |
| Off-device VCE in any code and state (own) | at most 1.6 V | 1.21 V | typ | extracted core |
| Reverse VEB of any HBT (own) | at most 1.0 V | 0.74 V | fast | extracted core |
| vcc overshoot (own) | at most 50 mV | 34 mV | fast | extracted core |
| Gain-state error, LB / HB (own) | at most 0.5 dB | 0.36 / 0.37 dB | slow | extracted core |
| Gain-state error in mismatch, LB / HB (own) | at most 0.5 dB | 0.43 / 0.37 dB | typ | extracted core |
| Phase spread over the states, LB / HB (own) | at most 5 deg | 2.25 / 2.91 deg | slow / fast | extracted core |
| NF in any state, LB / HB (own) | at most 5.5 / 6 dB | 5.37 / 5.83 dB | slow | extracted core |
| Settling after a gain change, LB / HB (own) | at most 20 ns | 5.1 / 6.7 ns | slow / fast | extracted core |
| Decoder testbench failures (own) | 0 | 0 | no corner | RTL and gates |

Every binding row of the specification is met at every corner. The input
P1dB misses its stretch limit in both bands and stands, with its attempts,
as rows of the project's own on `signoff/pending`. The pending list also
holds the decoder's OpenROAD flow, which is not built yet, and the drawn
bias mirror's three switches, wider per finger than the kit's PCell draws.

## Use

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem,
Magic, KLayout, Yosys with read_slang, Icarus Verilog, Python 3 with the
packages in requirements.txt, and `signoff`, the sign-off command installed
on the design machines. Only a last line of SIGNOFF PASS from `signoff run`
is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list.

```
make typ BAND=lb        # S-parameters, NF and mu at typical, with a PNG
make corners BAND=hb    # the same at every corner
make test               # pytest on the readers and bench figures
make check              # netlists, pytest, signoff run on each configuration
make crossings          # shortest benches at the crossings, outside CI
make pex                # extracted core against the schematic, typical corner
make model BAND=lb CORNER=slow   # model against the transistors, with a plot
make figures            # datasheet plots in doc/figures
make logic              # decoder testbench on the RTL and on its gates
```

`make check` is the command that CI runs, through `.ci/run`, which installs
what it uses first.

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
| model | Behavioural model: stage admittances, coupled-coil equations, Friis and IIP3 |
| rtl | The gain decoder in SystemVerilog and its testbench |
| doc | Datasheet, design review, crossings, failure notes and figures |
