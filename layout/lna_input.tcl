# =============================================================================
# lna_input.tcl  Input transistor Q1 with its ladder capacitors
# =============================================================================
crashbackups stop
drc off
snap internal
units microns

gds readonly true
gds read build/pcells/npn13G2_nx8.gds

load lna_input -silent

# ---- drawing helpers ----
source layout/draw.tcl

proc stack {layers x1 y1 x2 y2} {
    foreach layer $layers {
        rect $layer $x1 $y1 $x2 $y2
    }
}

# ---- transistor ----
# Q1 sits at the origin: collector strip on top, emitter strip (Metal2) in
# the middle, base strip below, emitters along x from 0 to 12.95 um.
box values 0 0 0 0
getcell npn13G2_nx8 child 0 0 parent 0 0

# ---- capacitors ----
# The kit generator stops at 30 um a side, below what Cdc and Cvb need; the
# deck allows 75 um, so its limits are lifted. Each cap is placed by the
# lower-left corner of its Metal5 plate.
foreach {name side x y} {
    cvb  36.5  -12.35  -44.7
    c1    6.3  -12.85   -3.75
    cdc  32    -48.05  -26.6
} {
    box values $x $y $x $y
    magic::gencell sg13g2::cap_cmim $name w $side l $side wmax 75 lmax 75
}

# ---- emitter to the coil pin ----
# A Metal2 to TopMetal2 stack over the whole strip, and the pin straight
# below the middle of the device, keep the 5 mA path short, since its
# inductance adds to the 32 pH emitter coil.
stack {m3 m4 m5}                 -0.925  -0.785  13.875   0.77
stack {via2 via3 via4}           -0.8    -0.66   13.75    0.645
rect via5                        -0.5    -0.685  13.45    0.67
stack {m6 m7 via6}               -0.925  -1.0    13.875   1.0
stack {m6 m7 via6}                2.5    -6.0    10.5    -1.0
pin emit m7                       2.5    -6.0    10.5    -1.0

# ---- base to the coil pin ----
# Four Metal1 straps and a thin Metal2 bar feed the base strip, and the stack
# to TopMetal2 stands only under the pin. A stack along the whole device put
# 10 fF on the base and cost 17% of h21 at 28 GHz.
foreach x {0.925 4.625 8.325 12.025} {
    rect m1   [expr {$x - 0.25}] -2.7 [expr {$x + 0.25}] -1.02
    rect via1 [expr {$x - 0.2}]  -2.6 [expr {$x + 0.2}]  -2.1
}
rect m2                          -0.8    -2.7    13.75   -2.0
stack {m2 m3 m4 m5}              12.6    -5.6    16.6    -2.0
stack {via2 via3 via4}           12.7    -5.5    16.5    -2.1
rect m6                          12.6    -5.6    16.6    -2.8
rect via5                        13.05   -5.15   16.15   -3.25
rect via6                        12.6    -5.6    16.6    -3.1
pin base m7                      12.6    -5.6    16.6    -3.1

# ---- collector to split ----
rect m1                          -0.925   1.02   13.875   5.6
stack {m2 m3 m4 m5}              -0.8     3.0    13.75    5.6
stack {via1 via2 via3 via4}      -0.7     3.1    13.65    5.5
rect m6                          -0.8     3.3    13.75    5.6
rect via5                        -0.45    3.75   13.4     5.15
rect via6                        -0.8     3.6    13.75    5.6
pin split m7                     -0.8     3.6    13.75    5.6

# ---- input DC block ----
rect m6                         -52.0   -12.0   -47.0    -8.0
rect via6                       -52.0   -12.0   -49.5    -8.0
pin rfin m7                     -52.0   -12.0   -49.5    -8.0
rect m5                         -25.0     6.6   -20.0    10.5
rect via5                       -24.6     7.95  -20.4    10.15
rect m6                         -25.0     7.6   -20.0    10.5
rect via6                       -25.0     7.6   -20.0    10.5
pin l1a m7                      -25.0     7.6   -20.0    10.5

# ---- ladder shunt ----
rect m6                         -11.0     2.5    -7.2     9.0
rect via6                       -11.0     5.5    -7.2     9.0
pin c1n m7                      -11.0     5.5    -7.2     9.0

# ---- base coil bypass ----
rect m6                          24.0   -20.0    29.0   -16.0
rect via6                        26.5   -20.0    29.0   -16.0
pin vb1 m7                       26.5   -20.0    29.0   -16.0

# ---- stage ground: capacitor plates ----
rect m5                         -12.35   -7.2    -7.0    -3.55
box values                      -12.35   -7.2    -7.0    -3.55
label vss_in c m5
port make

# ---- substrate tap ----
# The tap stays on Metal1 under the plates, off vss_in, because the
# substrate belongs to vss and two grounds on one substrate would short.
box values                      -11.2    -6.0    -8.2    -5.0
sg13g2::subconn_draw
pin vss m1                      -11.4    -6.2    -8.0    -4.8

# ---- output ----
select top cell
puts "lna_input: [box values]"
gds write build/gds/lna_input.gds
quit -noprompt
