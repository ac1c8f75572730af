# =============================================================================
# bias_mirror.tcl  Layout of the replica bias cell
# =============================================================================
# Run from the project root by `make build/gds/bias_mirror.gds`.

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent $x $y
}

# Generate a kit MOS, turn it clockwise and put its lower-left corner at x y.
proc mos {name device turn x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args guard 0 doports 0 viasrc 0 viadrn 0
    select cell $name
    if {$turn != 0} {clockwise $turn}
    move to $x $y
    select clear
}

# ---- kit cells ----
# npn13G2 and rppd come from the kit's KLayout PCells; readonly keeps their
# EXTBlock and emitter layers, which Magic would not write back.
file mkdir build/pcells/bias_mirror
exec env KLAYOUT_PATH=$::env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
    klayout -zz -rd cell=bias_mirror -rd out=build/pcells/bias_mirror/rppd.gds -r layout/rppd_pcells.py

# A fixed seed keeps the generated cell names, and so the GDS, the same.
random seed 1
gds readonly true
gds read build/pcells/npn13G2_nx1.gds
gds read build/pcells/npn13G2_nx6.gds
gds read build/pcells/npn13G2_nx10.gds
gds read build/pcells/bias_mirror/rppd.gds

cellname create bias_mirror
load bias_mirror

# =============================================================================
# Reference: QR1, QR2 diode-connected, QM into pgate
# =============================================================================
place npn13G2_nx6  5.0 4.2
place npn13G2_nx6 22.0 4.2
place npn13G2_nx10 39.0 4.2

# iref: bases joined below, collectors tied down on the left of each QR
rect metal1  3.3 2.94 38.1 3.18
rect metal1  3.3 2.94  3.6 5.66
rect metal1  3.3 5.22  4.2 5.66
rect metal1 20.3 2.94 20.6 5.66
rect metal1 20.3 5.22 21.2 5.66

# vss: emitters joined and taken up to the vss bus
rect metal2  0.3 3.415 57.8  4.97
rect metal2  0.3 3.415  1.1  9.1
rect metal2 17.8 3.415 18.45 9.1
rect metal2 34.8 3.415 35.45 9.1
rect metal2 57.0 3.415 57.8  9.1
rect metal2  0.3 8.4   56.0  9.1

# pgate: QM collector up on metal3
rect metal1 49.3 5.22 50.7  6.6
rect metal2 49.4 5.8  50.6  6.5
rect via1   49.5 5.9  50.5  6.4
rect via2   49.5 5.9  50.5  6.4
rect metal3 49.5 5.8  50.5 32.9

# =============================================================================
# Emitter resistors RE1, RE4L, RE4H
# =============================================================================
place rppd_re1   1.0  9.2
place rppd_re4l 23.2 11.5
place rppd_re4h 44.4 11.5

# RE1: vss head on the bus, emit_q1 head under a metal2 and metal3 plate
# RE1 is only 5.4 ohm, so its head is fed over its whole width rather than
# from the QP1 end; the plate breaks where MN1's vss strap passes.
rect via1    1.2  8.82  40.8  9.02
rect metal2  1.0  9.4   41.0 10.7
rect via1    1.2  9.935 40.8 10.135
rect metal3  1.0  9.4   21.45 14.5
rect metal3 22.95 9.4   41.0 14.5
rect via2    1.1  9.5   21.35 10.6
rect via2   23.05 9.5   40.9 10.6

# RE4L: vss head round the end of RE1 down to the bus, emit_lb head strapped
rect metal2 23.2 10.95 42.6 11.45
rect metal2 41.6  8.4  42.6 11.45
rect via1   23.4 11.12 33.0 11.32
rect metal2 23.2 13.3  33.2 13.85
rect via1   23.4 13.46 33.0 13.66

# RE4H: vss head straight down to the bus
rect metal2 44.4  8.4  54.4 11.45
rect via1   44.6 11.12 54.2 11.32
rect metal2 44.4 12.68 54.4 13.2
rect via1   44.6 12.84 54.2 13.04

# =============================================================================
# Replicas QP1, QP4L, QP4H with RB, RF and the vb pads
# =============================================================================
set yq 18.0
foreach {qx rb rb_length vb emit_bottom} {
     7.0 rppd_rb1  3.225 vb1     9.4
    28.2 rppd_rb4l 2.185 vb4_lb 13.3
    49.4 rppd_rb4h 2.200 vb4_hb 12.68
} {
    place npn13G2_nx1 $qx $yq
    place $rb [expr {$qx - 4.6}] [expr {$yq - 1.0}]
    place rppd_rf [expr {$qx + 4.0}] [expr {$yq + 1.43}]

    # emitter down to its RE strap
    rect metal2 [expr {$qx - 0.925}] $emit_bottom [expr {$qx + 0.925}] [expr {$yq + 0.77}]

    # base to the lower head of RB
    rect metal1 [expr {$qx - 4.58}] [expr {$yq - 1.43}] [expr {$qx - 0.975}] [expr {$yq - 1.02}]

    # collector to the upper head of RB, to RF and up to the switch
    set head [expr {$yq - 1.0 + $rb_length + 0.13}]
    rect metal1 [expr {$qx + 0.925}] [expr {$yq + 1.01}] [expr {$qx + 4.02}] [expr {$yq + 1.25}]
    rect metal1 [expr {$qx - 3.85}]  [expr {$yq + 1.01}] [expr {$qx - 0.925}] [expr {$yq + 1.25}]
    rect metal1 [expr {$qx - 3.85}]  [expr {$yq + 1.01}] [expr {$qx - 3.59}]  [expr {$head + 0.3}]
    rect metal1 [expr {$qx - 4.58}]  $head               [expr {$qx - 3.59}]  [expr {$head + 0.3}]
    rect metal1 [expr {$qx - 0.925}] [expr {$yq + 1.01}] [expr {$qx + 0.925}] [expr {$yq + 1.95}]
    rect via1   [expr {$qx - 0.45}]  [expr {$yq + 1.45}] [expr {$qx + 0.45}]  [expr {$yq + 1.85}]
    rect metal2 [expr {$qx - 0.5}]   [expr {$yq + 1.35}] [expr {$qx + 0.5}]   25.39

    # vb: stack from the far head of RF up to TopMetal2
    set x1 [expr {$qx + 4.0}]
    set x2 [expr {$qx + 6.0}]
    rect metal1 [expr {$qx + 4.02}] 20.85 [expr {$qx + 5.98}] 22.3
    rect metal2 $x1 21.2 $x2 22.3
    rect metal3 $x1 21.2 $x2 22.3
    rect metal4 $x1 21.2 $x2 22.3
    rect metal5 $x1 20.9 $x2 22.6
    foreach via {via1 via2 via3 via4} {
        rect $via [expr {$qx + 4.2}] 21.3 [expr {$qx + 5.8}] 22.1
    }
    rect via5   [expr {$qx + 4.5}] 21.25 [expr {$qx + 5.5}] 22.25
    rect metal6 [expr {$qx + 3.5}] 20.25 [expr {$qx + 6.5}] 23.25
    rect via6   [expr {$qx + 4.05}] 20.8 [expr {$qx + 5.95}] 22.7
    rect metal7 [expr {$qx + 3.0}] 19.75 [expr {$qx + 7.0}] 23.75
    pin $vb metal7 [expr {$qx + 4.0}] 21.0 [expr {$qx + 6.0}] 22.5
}

# emit_q1 also on metal3 from QP1 down into the RE1 plate
rect metal3 6.075 14.5 7.925 18.77
rect via2   6.175 10.9 7.825 18.7

# =============================================================================
# Switches MS1, MS4L, MS4H and pull-downs MN1, MN4L, MN4H
# =============================================================================
# The switches lie on their side with the gate contact towards the pull-downs,
# so that all three NMOS stay within 20 um (LU.b) of the one substrate tap.
# Magic's generator takes w per finger.
set ys 24.8
mos ms1  sg13_lv_pmos  90 11.0 $ys w 10 l 0.13 nf 2 topc 1 botc 0 viagate 0
mos ms4l sg13_lv_pmos  90 32.2 $ys w 10 l 0.13 nf 2 topc 1 botc 0 viagate 0
mos ms4h sg13_lv_pmos 270 44.4 $ys w 10 l 0.13 nf 2 topc 1 botc 0 viagate 0

# middle strip (drain_*) on metal2, outer strips (rep_*) joined by a metal1
# bar at the far end and taken out on metal2 from the lower one
foreach {x1 x2 rep1 rep2 bar} {
    11.38 21.24  6.5   21.475 10.90
    32.58 42.44 27.7   42.625 32.10
    44.84 54.70 44.675 54.70  54.92
} {
    rect metal2 $x1 25.64 $x2 25.9
    rect via1   [expr {$x1 + 0.2}] 25.67 [expr {$x2 - 0.2}] 25.87
    rect metal2 $rep1 25.13 $rep2 25.39
    rect via1   [expr {$x1 + 0.2}] 25.16 [expr {$x2 - 0.2}] 25.36

    rect metal1 $bar 25.13 [expr {$bar + 0.26}] 26.41
    rect metal1 [expr {min($bar, $x1)}] 25.13 [expr {max($bar + 0.26, $x2)}] 25.39
    rect metal1 [expr {min($bar, $x1)}] 26.15 [expr {max($bar + 0.26, $x2)}] 26.41
}

set ym 21.425
mos mn1  sg13_lv_nmos 0 21.195 $ym w 1 l 0.13 nf 1 topc 1 botc 0 viagate 0
mos mn4l sg13_lv_nmos 0 42.345 $ym w 1 l 0.13 nf 1 topc 1 botc 0 viagate 0
mos mn4h sg13_lv_nmos 0 44.145 $ym w 1 l 0.13 nf 1 topc 1 botc 0 viagate 0

# dis_*: both switch gates straight down to the pull-down gate
foreach {x name} {21.47 dis_q1 42.62 dis_lb 44.395 dis_hb} {
    rect metal1 $x 22.745 [expr {$x + 0.26}] 26.155
    pin $name metal1 $x 23.5 [expr {$x + 0.26}] 24.5
}

# rep_*: pull-down drain up to the switch drain
foreach x {21.215 42.365 44.675} {
    rect via1   [expr {$x + 0.03}] 21.8 [expr {$x + 0.23}] 22.4
    rect metal2 $x 21.7 [expr {$x + 0.26}] 25.39
}

# vss: pull-down sources and the substrate tap down to the vss bus
foreach x {21.725 42.875 44.165} {
    rect metal2 $x 21.7 [expr {$x + 0.26}] 22.5
    rect via1   [expr {$x + 0.03}] 21.8 [expr {$x + 0.23}] 22.4
    rect via2   [expr {$x + 0.03}] 21.8 [expr {$x + 0.23}] 22.4
}
rect metal3 21.7    8.4  22.7   22.5
rect via2   21.8    8.5  22.6    9.05
rect metal2 21.3    8.4  23.2    9.1
rect metal3 42.875  8.4  44.425 22.5
rect via2   43.0    8.5  44.3    9.05

# the one substrate tap
rect psd    40.0   20.4  45.0   21.0
rect psc    40.2   20.55 44.8   20.85
rect metal1 40.0   20.4  45.0   21.0
rect metal2 42.875 20.4  44.425 21.0
rect via1   43.0   20.5  44.3   20.9
rect via2   43.0   20.5  44.3   20.9

# =============================================================================
# PMOS mirror: MP1, MPD, MP4L, MP4H on one pgate line
# =============================================================================
set yp 27.0
set mirror {w 4.8 l 0.3 topc 1 botc 0 conn_gates 1}
mos mp1  sg13_lv_pmos 0 14.5  $yp {*}$mirror nf 15 l 0.21
mos mpd  sg13_lv_pmos 0 25.62 [expr {$yp + 0.18}] w 4.62 l 0.3 nf 2 topc 1 botc 0 conn_gates 1
mos mp4l sg13_lv_pmos 0 27.9  $yp {*}$mirror nf 16
mos mp4h sg13_lv_pmos 0 39.7  $yp {*}$mirror nf 16

# strips at the fingers' pitch, drains on even ones
proc strips {x0 count parity y1 y2 {pitch 0.68}} {
    for {set i $parity} {$i < $count} {incr i 2} {
        set x [expr {$x0 + 0.36 + $pitch * $i}]
        rect via1 $x $y1 [expr {$x + 0.2}] $y2
    }
}

# vcc bus over the sources
rect metal2 14.5 30.0 51.5 31.9
strips 14.5  16 1 30.05 31.85 0.59
strips 25.62  3 1 30.05 31.85
strips 27.9  17 1 30.05 31.85
strips 39.7  17 1 30.05 31.85

# drain buses, each dropped onto its switch source
rect metal2 14.7 27.45 24.8 29.55
rect metal2 28.1 27.45 39.5 29.55
rect metal2 39.9 27.45 51.3 29.55
strips 14.5 16 0 27.5 29.5 0.59
strips 27.9 17 0 27.5 29.5
strips 39.7 17 0 27.5 29.5
rect metal2 15.0 25.64 20.5 27.55
rect metal2 28.5 25.64 39.0 27.55
rect metal2 45.0 25.64 51.0 27.55

# pgate: MPD drains to its gate bar, one metal2 bar over all gates
rect metal1 25.95 32.0   26.21 32.435
rect metal1 27.31 32.0   27.57 32.435
rect metal2 14.96 32.185 51.04 32.475
rect metal2 49.5  32.185 50.5  32.9
rect via2   49.6  32.3   50.4  32.8

# =============================================================================
# NWell and its tie to vcc
# =============================================================================
rect nwell  0.5 24.0  65.3 34.5
rect nsd    1.0 33.3  65.0 34.0
rect nsc    1.2 33.45 64.8 33.85
rect metal1 1.0 33.3  65.0 34.0
rect metal2 1.0 33.3  65.0 34.0
rect via1   1.2 33.45 64.8 33.85
foreach x {16.0 26.3 35.0 45.0} {
    rect metal3 $x 29.95 [expr {$x + 1.0}] 34.0
    rect via2 [expr {$x + 0.1}] 30.1  [expr {$x + 0.9}] 31.8
    rect via2 [expr {$x + 0.1}] 33.35 [expr {$x + 0.9}] 33.95
}

# =============================================================================
# Ports
# =============================================================================
pin iref metal1 10.0 2.94 11.0 3.18
pin vcc  metal2 30.0 30.2 31.0 31.7
pin vss  metal2 10.0 8.5  11.0 9.05

select top cell
puts "bias_mirror: [box size] um"
gds write build/gds/bias_mirror.gds
quit -noprompt
