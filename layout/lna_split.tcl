# =============================================================================
# lna_split.tcl  Common-base band-split pair, Q2 and Q3 about split
# =============================================================================
source layout/kit.tcl

# ---- kit devices ----
gds readonly true
gds read build/pcells/npn13G2_nx6.gds
rppd_cells lna_split

load lna_split -silent

# ---- drawing helpers ----
source layout/draw.tcl
# Q2 sits at the origin, emitters along x, and Q3 is its mirror about
# x = axis. pair and stack paint a low-band shape and its mirror image.
set axis 13.1

proc pair {layer x1 y1 x2 y2} {
    global axis
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {2 * $axis - $x2}] $y1 [expr {2 * $axis - $x1}] $y2
}

proc stack {layers x1 y1 x2 y2} {
    foreach layer $layers {
        pair $layer $x1 $y1 $x2 $y2
    }
}

proc mirror {x} {
    global axis
    return [expr {2 * $axis - $x}]
}

# ---- transistors and base stoppers ----
box values 0 0 0 0
getcell npn13G2_nx6    child 0 0 parent 0                  0
getcell npn13G2_nx6  h child 0 0 parent [mirror 0]         0
getcell rppd_w1_l0p5   child 0 0 parent 3.0                -7.0
getcell rppd_w1_l0p5 h child 0 0 parent [mirror 3.0]       -7.0

# ---- bypass capacitors ----
# The kit generator stops at 30 um a side, below the 36.5 um that the
# schematic asks; the deck allows 75 um, so its limits are lifted. Each cap
# is placed by the lower-left corner of its 37.7 um Metal5 plate, 2 um off
# the transistor's implant.
foreach {name x} [list clb -43.05 chb [expr {[mirror 0] + 3.35 + 2.0}]] {
    box values $x -31.7 $x -31.7
    magic::gencell sg13g2::cap_cmim $name w 36.5 l 36.5 wmax 75 lmax 75
}

# ---- emitters and split ----
# Metal3 and Metal4 over each emitter strip carry the 5 mA to the junction
# between the two devices, where split rises to its pin.
stack {m2 m3 m4}                         -0.925  -0.785  10.175  0.77
stack {via2 via3}                        -0.8    -0.66   10.05   0.645
foreach layer {m2 m3 m4}           {rect $layer 10.175 -0.785 16.025 0.77}
foreach layer {via2 via3}          {rect $layer 10.3   -0.66  15.9   0.645}
foreach layer {m2 m3 m4 m5 m6}     {rect $layer 11.75  -3.0   14.45  0.77}
foreach layer {via2 via3 via4}     {rect $layer 11.85  -2.9   14.35  0.67}
rect via5                                 12.2   -2.55   14.0    0.32
rect via6                                 11.75  -3.0    14.45   0.77
pin split m7                              11.75  -3.0    14.45   0.77

# ---- collectors to the coil pins ----
# The stacks keep to the outer end of each collector strip: 6 um apart,
# their side walls coupled the two outputs to -30 dB at 39 GHz.
stack {m1}                               -0.925   1.02   10.175  6.0
stack {m2 m3 m4 m5 m6}                   -0.8     2.3     6.5    6.0
stack {via1 via2 via3 via4}              -0.7     2.4     6.4    5.9
stack {via5}                             -0.45    2.65    6.15   5.65
stack {via6}                             -0.8     2.3     6.5    6.0
pin out_lb m7                            -0.8     2.3     6.5    6.0
pin out_hb m7                   [mirror 6.5]     2.3  [mirror -0.8] 6.0

# ---- bases to the bypass capacitors ----
stack {m1}                               -0.975  -4.6    10.225 -1.02
stack {m2 m3 m4 m5}                      -0.8    -4.6    10.05  -2.8
stack {via1 via2 via3 via4}              -0.7    -4.5     9.95  -2.9
stack {via5}                             -0.45   -4.15    9.7   -3.25
stack {m6}                               -6.5    -4.6    10.05  -2.8
stack {m1}                                3.02   -6.37    3.98  -4.6

# ---- band pins through the stoppers ----
stack {m1}                                3.02   -9.5     3.98  -7.13
pin en_lb m1                              2.5   -10.5     4.5   -9.5
pin en_hb m1                    [mirror 4.5]   -10.5  [mirror 2.5] -9.5

# ---- stage ground: capacitor plates ----
rect m5                                  -5.55  -14.0    31.75 -12.0
box values                               -5.55  -14.0    31.75 -12.0
label vss_in c m5
port make

# ---- substrate tap ----
# On Metal1 only, off vss_in: the substrate belongs to vss.
box values                               12.1   -13.5    14.1  -12.5
sg13g2::subconn_draw
pin vss m1                               11.9   -13.7    14.3  -12.3

# ---- output ----
select top cell
puts "lna_split: [box values]"
gds write build/gds/lna_split.gds
quit -noprompt
