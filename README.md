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
Q5 = 39 (LB) or 37 (HB) steering units, each sending its share to the output or the dump node
```

Each stage returns its current to a ground pin of its own: vss_in for the
input stage and split pair, vss_lb and vss_hb for the cascodes (their
substrate ties included), and vss for the bias, band switch, decoder and the
substrate under the input cells. Each RF port is referred to the pin of
the stage it faces. vcc is split behind its pin into vcc_in, vcc_lb and
vcc_hb through rppd feeds, each rail decoupled to its own stage's pin. Every
bench models the die's ground: each pin reaches a die node through 10 pH and
0.05 Ω, and the die node reaches the reference through 10 pH.

## Gain control

The pins gain[3:0] (CMOS levels on vcc) set the gain n dB below code 0 for
codes n = 0 to 8, and codes 9 to 15 act as 8. The decoder gain_control
(SystemVerilog, mapped to the kit's standard cells and routed by the
OpenROAD flow) drives one thermometer shared by both cascodes, whose steering
arrays move groups of units from the output to a dump node. Section 5 of the
datasheet in doc/ gives every state's gain, phase and NF.

## Results

The table lists the specification's binding rows, its stretch rows and the
rows of the gain states. Each has its limit, its worst figure over the corners
and mismatch samples, where that figure was taken, the netlist it was
measured on and the commit of the run that made it. "Extracted IP" means every
drawn cell simulated from its extracted layout, with the coils lumped and the
decoder as its standard cells' transistors. Stretch rows gate nothing, and
rows that are not met stand on signoff/pending with their best figures and
the attempts made. A row that reads met is not a sign-off, because only a
last line of SIGNOFF PASS from `signoff run` is signed off. The datasheet's
summary (section 1.1) lists every row from the same run.

The table is written by `make datasheet` from the folder that `make check`
leaves (build/signoff/erraband), which it makes first with `signoff run` when
there is none, and `make datasheet RUN=FOLDER COMMIT=HASH` reads another run.
Only the text between the two markers is replaced.

<!-- results: written by make datasheet, edit benches/sheet.py rather than this table -->
No run has been written into this table yet.
<!-- end of results -->

## Use

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem,
Magic, KLayout, Yosys with read_slang, Icarus Verilog, OpenROAD with its
flow scripts under `$FLOW_HOME` and OpenSTA, Python 3 with the packages in
requirements.txt, and `signoff`, the sign-off command installed
on the design machines. Only a last line of SIGNOFF PASS from `signoff run`
is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list.

```
make typ BAND=lb        # S-parameters, NF and mu at typical, with a PNG
make corners BAND=hb    # the same at every corner
make test               # pytest on the readers and bench figures
make check              # netlists, pytest, signoff run on each configuration
make crossings          # shortest benches at the crossings, outside CI
make pex                # extracted IP against its schematic, typical corner, states 0 and 8
make model BAND=hb CORNER=slow STATE=8   # model against the transistors in one state, with a plot
make figures            # datasheet plots in doc/figures
make datasheet          # datasheet and README tables from the sign-off run
make logic              # decoder testbench on the RTL and on its gates
make flow               # decoder placed and routed by the OpenROAD flow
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
| flow | The OpenROAD flow's configuration and constraints for the decoder |
| doc | Datasheet, its generated tables, design review, crossings, failure notes, attempt records and figures |
