# =============================================================================
# cascode_lb.tcl  Low-band cascode, Q4 and its steering array
# =============================================================================
source layout/kit.tcl

# ---- kit devices ----
# A fixed seed keeps the generated cell names, and so the GDS, the same.
random seed 1
gds readonly true
gds read build/pcells/npn13G2_nx1.gds
gds read build/pcells/npn13G2_nx6.gds
rppd_cells cascode_lb

cellname create cascode_lb
load cascode_lb -silent
source layout/draw.tcl

# =============================================================================
# Helpers
# =============================================================================
proc place {cell x y {turn ""}} {
    box values 0 0 0 0
    if {$turn eq ""} {
        getcell $cell child 0 0 parent $x $y
    } else {
        getcell $cell $turn child 0 0 parent $x $y
    }
}

# Kit PCells from Magic's generator, one definition for each size, placed by
# the lower-left corner of their bounding box.
proc variant {key device args} {
    global variants
    if {![info exists variants($key)]} {
        box values 0 0 0 0
        magic::gencell sg13g2::$device probe {*}$args
        set def [instance list celldef probe]
        select cell probe
        delete
        cellname rename $def cascode_lb_$key
        set variants($key) cascode_lb_$key
    }
    return $variants($key)
}

proc corner {def x y} {
    box values 0 0 0 0
    getcell $def child ll parent $x $y
}

# A MIM capacitor of side a centred on x y; its Metal5 plate is a + 1.2 wide.
proc cap {side x y} {
    set def [variant cap[string map {. p} $side] cap_cmim w $side l $side wmax 75 lmax 75]
    set half [expr {$side / 2.0 + 0.6}]
    corner $def [expr {$x - $half}] [expr {$y - $half}]
}

proc pmos {w nf x y} {
    set def [variant pmos[string map {. p} $w]x$nf sg13_lv_pmos w $w l 0.13 nf $nf guard 0 \
        doports 0 viasrc 0 viadrn 0 viagate 0 topc 1 botc 0 conn_gates 1]
    corner $def $x $y
}

proc nmos {w x y} {
    set def [variant nmos[string map {. p} $w] sg13_lv_nmos w $w l 0.13 nf 1 guard 0 \
        doports 0 viasrc 0 viadrn 0 viagate 0 topc 1 botc 0]
    corner $def $x $y
}

# Metals low to high over one region, with the cuts between them. The thin
# metals get the via end caps, TopMetal1 the TopVia1 enclosure; TopVia2
# keeps its own border inside the region.
proc stack {x1 y1 x2 y2 low high} {
    for {set m $low} {$m <= $high} {incr m} {
        set grow [expr {$m == 6 && $low <= 5 ? 0.35 : ($m <= 5 ? 0.06 : 0.0)}]
        rect m$m [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
    for {set m $low} {$m < $high} {incr m} {
        rect via$m $x1 $y1 $x2 $y2
    }
}

# A resistor head taken up to metal `high` on a pad 0.6 um beyond it, dir 1
# above the head and -1 below. The pad is at least 2 um wide for TopVia2.
proc head {x1 x2 edge dir high} {
    set width [expr {max($x2 - $x1 - 0.2, 2.0)}]
    set xc    [expr {($x1 + $x2) / 2.0}]
    set near  [expr {$edge + 0.6 * $dir}]
    set far   [expr {$edge + 2.6 * $dir}]
    set ya    [expr {min($near, $far)}]
    set yb    [expr {max($near, $far)}]
    rect m1 [expr {$xc - $width / 2 - 0.06}] [expr {min($edge, $ya)}] \
            [expr {$xc + $width / 2 + 0.06}] [expr {max($edge, $yb)}]
    stack [expr {$xc - $width / 2}] $ya [expr {$xc + $width / 2}] $yb 1 $high
    return [list [expr {$xc - $width / 2}] $ya [expr {$xc + $width / 2}] $yb]
}

# A TopVia2 landing on a TopMetal1 plate, with its TopMetal2
proc land {x1 y1 x2 y2} {
    rect m7   $x1 $y1 $x2 $y2
    rect via6 $x1 $y1 $x2 $y2
}

proc ptap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect m1  $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

# =============================================================================
# Steering array: one row of 62 npn13G2 of Nx=1
# =============================================================================
# Slots are numbered from the row centre, 1 to 31 each side. Slot zero stays
# empty, as no other gap in a row of 62 lets every line's slots sum to zero.
# The units that conduct in any state, output and dump side alike, are then
# centred on the row, and each group's output and dump units alternate.
#  line   collector  slots
set lines {
    b_f    coll  {-2 2 -6 6 -10 10 -14 14 -18 18 -22 22 -26 26 -30 30}
    b_o0   coll  {-20 20 -29 29}
    b_d0   dump  {-23 23 -31 31}
    b_o1   coll  {-24 11 13}
    b_d1   dump  {24 -11 -13}
    b_o2   coll  {-16 16 -25 25}
    b_d2   dump  {-19 19 -27 27}
    b_o3   coll  {-28 7 21}
    b_d3   dump  {28 -7 -21}
    b_o4   coll  {-17 17}
    b_d4   dump  {-15 15}
    b_o5   coll  {-12 3 9}
    b_d5   dump  {12 -3 -9}
    b_o6   coll  {-8 8}
    b_d6   dump  {-5 5}
    b_o7   coll  {-4 4}
    b_d7   dump  {-1 1}
}
set row_end 0
foreach {line collector slots} $lines {
    foreach slot $slots {set row_end [expr {max($row_end, abs($slot))}]}
}

#  name        value
set pitch      5.8
set unit_side  14
set y_below   -15.0
set y_far     -31.0
set y_above    14.4
set y_track   -9.8
set track_step 0.8

# Buses along the row: lower edge and width, and the part of the output
# bus that the dump shield runs under
set y_mid     -3.4
set y_dump     1.4
set w_dump     0.8
set y_coll     3.0
set w_coll     0.9
set w_shield   0.45

# Three tiers of bypass capacitors, on a pitch of three units: tier A just
# below the row and tier B above it share the units' grid, tier C under
# tier A sits half a unit off it. Q4 takes the centre of tier B.
proc tier {slot} {
    set m [expr {$::row_end - abs($slot)}]
    set out [expr {$slot < 0 ? -1 : 1}]
    switch [expr {$m % 3}] {
        0 {return [list C [expr {0.5 * $out}]]}
        1 {return [list B 0.0]}
        2 {return [list A [expr {1.0 * $out}]]}
    }
}

set track 0
foreach {line collector slots} $lines {
    set y_line [expr {$y_track - $track_step * $track}]
    set line_y($line) $y_line
    set line_east($line) -1000
    foreach slot $slots {
        set x [expr {$slot * $pitch}]
        place npn13G2_nx1 $x 0
        set line_east($line) [expr {max($line_east($line), $x + 0.3)}]

        # emitter to the common node
        rect via2 [expr {$x - 0.3}] -0.7 [expr {$x + 0.3}] -0.1
        rect m3   [expr {$x - 0.3}] [expr {$y_mid + 0.9}] [expr {$x + 0.3}] -0.1

        # Collector up to its bus on a narrow Metal1 stub. An output-side
        # stub passes under the dump bus on Metal1 alone.
        if {$collector eq "coll"} {
            lassign [list $y_coll $w_coll] bus width
            lappend coll_x $x
        } else {
            lassign [list $y_dump $w_dump] bus width
        }
        set top [expr {$bus + $width}]
        rect  m1 [expr {$x - 0.3}] 1.01 [expr {$x + 0.3}] $top
        stack [expr {$x - 0.3}] [expr {$bus + 0.1}] [expr {$x + 0.3}] [expr {$top - 0.1}] 1 4

        # base down to its stack, its switch line and its bypass
        rect m1 [expr {$x - 0.975}] -5.0 [expr {$x + 0.975}] -1.02
        stack [expr {$x - 1.0}] -6.0 [expr {$x + 1.0}] -4.0 1 7
        rect m1   [expr {$x - 0.15}] [expr {$y_line - 0.2}] [expr {$x + 0.15}] -5.9
        rect via1 [expr {$x - 0.1}]  [expr {$y_line - 0.1}] [expr {$x + 0.1}] [expr {$y_line + 0.1}]

        lassign [tier $slot] level shift
        set xc [expr {($slot + $shift) * $pitch}]
        switch $level {
            A {cap $unit_side $xc $y_below
               land [expr {$x - 1.0}] -10.5 [expr {$x + 1.0}] -8.5
               rect m7 [expr {$x - 1.0}] -10.5 [expr {$x + 1.0}] -4.0}
            B {cap $unit_side $xc $y_above
               land [expr {$x - 1.0}] 8.1 [expr {$x + 1.0}] 10.1
               rect m7 [expr {$x - 1.0}] -6.0 [expr {$x + 1.0}] 10.1}
            C {cap $unit_side $xc $y_far
               land [expr {$x - 1.0}] -26.5 [expr {$x + 1.0}] -24.5
               rect m7 [expr {$x - 1.0}] -26.5 [expr {$x + 1.0}] -4.0}
        }
    }
    incr track
}

# ---- common emitter node and the collector buses ----
# Each fF from coll to mid deepens state 8 by about 0.05 dB and feeds a
# negative output conductance near 75 GHz. The mid bus therefore runs below
# the emitters, and the output bus keeps to Metal4 above the dump bus, whose
# Metal3 reaches half under it between the output stubs. That shield turns
# the output's coupling to the row into capacitance to dump, which is held by
# Cdump. A TopMetal1 output bus coupled to the emitters and the tier B plates.
set reach [expr {$row_end * $pitch}]
set dump_east -1000
foreach {line collector slots} $lines {
    if {$collector eq "dump"} {set dump_east [expr {max($dump_east, $line_east($line))}]}
}

rect m3   [expr {-$reach - 1.0}] $y_mid [expr {$reach + 1.0}] [expr {$y_mid + 1.0}]
rect m4   [expr {-$reach - 1.0}] $y_mid [expr {$reach + 1.0}] [expr {$y_mid + 1.0}]
rect via3 [expr {-$reach - 0.9}] [expr {$y_mid + 0.1}] [expr {$reach + 0.9}] [expr {$y_mid + 0.9}]

rect m3 -195.4 $y_dump 192.8 [expr {$y_coll - 0.2}]
rect m4 -195.4 $y_dump [expr {$dump_east + 0.6}] [expr {$y_dump + $w_dump}]
set edge [expr {-$reach - 1.6}]
foreach x [lsort -real $coll_x] {
    rect m3 $edge [expr {$y_coll - 0.2}] [expr {$x - 0.6}] [expr {$y_coll + $w_shield}]
    set edge [expr {$x + 0.6}]
}
rect m3 $edge [expr {$y_coll - 0.2}] 192.8 [expr {$y_coll + $w_shield}]
rect m4 [expr {-$reach - 1.0}] $y_coll 196.3 [expr {$y_coll + $w_coll}]
stack 193.3 [expr {$y_coll + 0.1}] 196.3 [expr {$y_coll + $w_coll - 0.1}] 4 6

# ---- ground planes and substrate taps ----
# The tiers' Metal5 plates join into one vss_lb plane, closed round the row
# ends; the row's own rings carry no contacts, so the taps sit at its ends.
# Slot zero splits the rings in two, and each half has its own tap.
set plane [expr {$reach + 10.5}]
rect m5 -$plane -38.6   $plane -7.4
rect m5 -$plane   6.8   -9.8   22.0
rect m5    9.8    6.8   $plane 22.0
rect m5 -$plane  -7.4 [expr {-$plane + 6.0}] 6.8
rect m5 [expr {$plane - 6.0}] -7.4 $plane 6.8
foreach x [list [expr {-$plane + 2.5}] [expr {$plane - 5.5}]] {
    ptap $x -6.5 [expr {$x + 3.0}] -4.0
    stack [expr {$x + 0.2}] -6.3 [expr {$x + 2.8}] -4.2 1 5
}
box values [expr {$plane - 6.0}] -7.4 $plane 5.0
label vss_lb c m5
port make

# =============================================================================
# Q4, its collector straight down onto the common node
# =============================================================================
# Mirrored, so that its collector faces the row. Its emitter rises to the
# emit pin, its base to the sec pin.
place npn13G2_nx6 -4.625 8.78 v

# Two Metal2 legs take the collector down either side of the empty centre slot.
stack -5.4 7.39 5.4 7.69 1 2
foreach {x1 x2} {-4.5 -2.5 2.5 4.5} {
    rect m2   $x1 $y_mid $x2 7.75
    rect via2 [expr {$x1 + 0.1}] [expr {$y_mid + 0.1}] [expr {$x2 - 0.1}] [expr {$y_mid + 0.9}]
}

stack -5.3 8.07 5.3 9.5 2 6
rect  m6   -5.65 7.6  5.65 10.0
land       -5.65 7.6  5.65 10.0
pin emit m7 -5.65 7.6 5.65 10.0

rect  m1   -5.6  9.8  5.6 12.46
stack -5.4 12.4 5.4 14.4 1 7
pin sec m7 -5.4 12.4 5.4 14.4

# ---- interstage capacitors ----
# Cp hangs on a Metal5 tab of the sec stack, Csec's plate is reached on
# TopMetal2 and its bottom plate joins the tier B plane.
rect m5 -1.0 14.4 1.0 17.2
cap 3.52 0.0 19.36
cap 4.42 6.5 18.5
rect m5 9.31 15.0 9.9 20.0
rect m7 3.4 12.4 8.5 20.35
land 4.6 16.7 8.4 20.3
land -1.0 18.2 1.0 20.5

cap 5.11 0.0 31.155
land -1.0 29.0 1.0 33.3
pin pri m7 -1.0 18.2 1.0 38.97

# Rpri from vcc_in down to pri
place rppd_rpri -12.0 40.0
head -12.0 -10.0 39.57 -1 7
rect m7 -12.0 36.97 1.0 38.97
head -12.0 -10.0 42.492 1 7
rect m7 -12.0 43.09 -10.0 67.5

# =============================================================================
# Supply network
# =============================================================================
# ---- vcc_lb rail, TopMetal1 across the cell ----
rect m6 -290.8 23.0 210.8 26.0

# ---- vcc rail and its three feeds ----
rect m7 -195.0 150.0 124.2 154.0
pin vcc m7 -60.0 150.0 -50.0 154.0

place rppd_rfin -195.0 70.0
head -195.0 -152.9 69.57 -1 7
head -195.0 -152.9 70.93  1 7
rect m7 -195.0 71.53 -185.0 150.0

place rppd_rdamp -14.0 144.0
head -14.0 14.0 143.57 -1 7
head -14.0 14.0 145.33  1 7
rect m7 -13.0 136.0 13.0 141.0
rect m7 -13.0 147.0 13.0 150.0

place rppd_rfo 40.0 144.0
head 40.0 124.2 143.57 -1 7
head 40.0 124.2 144.93  1 7
rect m7 40.0 140.97 150.0 142.97
rect m7 100.0 145.5 124.2 150.0

# ---- damping capacitors beside the feed ----
foreach x {-105.9 -35.9 34.1 104.1} {
    cap 67 $x 104.1
    land [expr {$x - 20.0}] 132.0 [expr {$x + 20.0}] 136.0
}
rect m7 -125.9 132.0 124.1 136.0
rect m5 -140.0  75.0 138.2  80.0

# ---- vcc_in: Cdp, Rfin and the feed of Rpri ----
cap 36 -176.4 46.6
land -192.0 58.0 -162.0 63.0
rect m7 -192.0 58.0 -162.0 69.0
rect m7 -192.0 65.5 -10.0 67.5
pin vcc_in m7 -192.0 58.0 -162.0 63.0

# vss_in joins Cdp and Cpri on Metal4 under Cvb
rect  m5 -157.8 28.0 -150.0 30.0
rect  m5   -8.0 28.0  -3.155 30.0
stack -155.0 28.3 -151.0 29.7 4 5
stack   -7.5 28.3   -4.0 29.7 4 5
rect  m4 -155.06 28.24 -4.0 29.76
box values -157.8 28.0 -150.0 30.0
label vss_in c m5
port make

# ---- vb4: Cvb ----
cap 36 -89.4 46.6
land -94.0 42.0 -85.0 51.0
pin vb4 m7 -94.0 42.0 -85.0 51.0
rect m5 -100.0 20.2 -80.0 28.0
rect m5 -100.0 65.2 -80.0 70.0

# ---- vcc_lb: Rfo down the right side, Cdo ----
rect m7 146.0 23.0 150.0 142.97
rect via6 146.0 23.3 150.0 25.7
cap 36 170.6 46.6
land 160.0 40.0 170.0 44.0
rect m7 146.0 40.0 170.0 44.0
pin vcc_lb m7 146.0 60.0 150.0 70.0
rect m5 152.0 20.2 155.5 28.0

# =============================================================================
# Output: coll pin, Rsh and Co
# =============================================================================
rect m6 192.8 -2.0 202.8 4.1
land     192.8 -2.0 202.8 2.3
pin coll m7 192.8 -2.0 202.8 2.3

place rppd_rsh 206.8 6.0
head 206.8 207.8 5.57 -1 7
head 206.8 207.8 10.43 1 7
rect m7 192.8 2.0 208.3 4.97
rect m7 206.3 11.03 208.3 25.7
rect m6 206.3 23.0 210.8 26.0
rect via6 206.3 23.3 208.3 25.7

cap 7 214.4 -8.4
land 213.4 -9.4 215.4 -7.4
rect m7 192.8 -9.4 215.4 -2.0
rect m5 218.0 -12.0 220.8 -9.0
box values 218.0 -12.0 220.8 -9.0
label rfout c m5
port make

# =============================================================================
# Steering switches
# =============================================================================
# PMOS with their gate contacts on one line; each group's four switches sit
# side by side, drains of a line joined on Metal2 and dropped on Metal3 to
# that line's track. Sources reach the off and on rails on Metal1.
#  name      value
set gate_y     6.5
set steer_y    {7.3 7.7}
set steer_n_y  {8.1 8.5}
set off_rail   {-5.2 -4.4}
set on_rail    {-6.6 -5.8}
set switch_x  -270.8

proc source {x rail} {
    lassign $rail y1 y2
    rect m1   $x $y1 [expr {$x + 0.26}] [expr {$::gate_y - 1.0}]
    rect via1 [expr {$x + 0.03}] [expr {$y1 + 0.1}] [expr {$x + 0.23}] [expr {$y2 - 0.1}]
}

proc gate {x level} {
    lassign $level y1 y2
    rect m1   $x $::gate_y [expr {$x + 0.26}] $y2
    rect via1 [expr {$x + 0.03}] [expr {$y1 + 0.1}] [expr {$x + 0.23}] [expr {$y2 - 0.1}]
}

# drain strips x1 and x2 joined, then down to the line's track
proc drain {x1 x2 line} {
    set y [expr {$::gate_y - 1.1}]
    foreach x [list $x1 $x2] {
        rect via1 [expr {$x + 0.03}] [expr {$y - 0.4}] [expr {$x + 0.23}] [expr {$y + 0.4}]
    }
    rect m2 [expr {$x1 - 0.3}] [expr {$y - 0.46}] [expr {$x2 + 0.56}] [expr {$y + 0.46}]
    set xm [expr {($x1 + $x2 + 0.26) / 2.0}]
    set yt $::line_y($line)
    rect via2 [expr {$xm - 0.2}] [expr {$y - 0.4}] [expr {$xm + 0.2}] [expr {$y + 0.4}]
    rect m3   [expr {$xm - 0.26}] [expr {$yt - 0.2}] [expr {$xm + 0.26}] [expr {$y + 0.46}]
    rect via2 [expr {$xm - 0.2}] [expr {$yt - 0.1}] [expr {$xm + 0.2}] [expr {$yt + 0.1}]
    rect m2   [expr {$xm - 0.3}] [expr {$yt - 0.2}] $::line_east($line) [expr {$yt + 0.2}]
}

# Switch width follows the line's unit count in the row, 1 um a unit.
foreach {line collector slots} $lines {
    set units($line) [llength $slots]
}
foreach group {0 1 2 3 4 5 6 7} {
    set size $units(b_o$group)
    set x0 [expr {$switch_x + 8.0 * $group}]
    set y0 [expr {$gate_y - $size - 0.45}]
    pmos $size 1 $x0               $y0
    pmos $size 1 [expr {$x0 + 2}]  $y0
    pmos $size 1 [expr {$x0 + 4}]  $y0
    pmos $size 1 [expr {$x0 + 6}]  $y0

    # Pon_o, Poff_o, Poff_d, Pon_d
    source [expr {$x0 + 0.33}] $on_rail
    source [expr {$x0 + 2.84}] $off_rail
    source [expr {$x0 + 4.33}] $off_rail
    source [expr {$x0 + 6.84}] $on_rail
    drain  [expr {$x0 + 0.84}] [expr {$x0 + 2.33}] b_o$group
    drain  [expr {$x0 + 4.84}] [expr {$x0 + 6.33}] b_d$group

    gate [expr {$x0 + 0.585}] $steer_y
    gate [expr {$x0 + 4.585}] $steer_y
    gate [expr {$x0 + 2.585}] $steer_n_y
    gate [expr {$x0 + 6.585}] $steer_n_y
    pin steer$group   m2 [expr {$x0 + 0.5}] [lindex $steer_y 0]   [expr {$x0 + 4.95}] [lindex $steer_y 1]
    pin steer_n$group m2 [expr {$x0 + 2.5}] [lindex $steer_n_y 0] [expr {$x0 + 6.95}] [lindex $steer_n_y 1]
}

# ---- Pfix, gate on the substrate tap above the block ----
set x0 -205.3
set finger [expr {$units(b_f) / 2.0}]
pmos $finger 2 $x0 [expr {$gate_y - $finger - 0.45}]
source [expr {$x0 + 0.33}] $on_rail
source [expr {$x0 + 1.35}] $on_rail
drain  [expr {$x0 + 0.84}] [expr {$x0 + 0.84}] b_f
rect m1 [expr {$x0 + 0.84}] $gate_y [expr {$x0 + 1.1}] 9.3
ptap -205.6 9.2 -202.8 10.2

# ---- rails, well and its tie ----
rect m2 -282.8 [lindex $off_rail 0] -197.8 [lindex $off_rail 1]
rect m2 -290.8 [lindex $on_rail 0]  -201.3 [lindex $on_rail 1]
rect nwell -277.3 -7.2 -200.6 6.9
rect nsd   -274.8 -6.7 -201.8 -5.7
rect m1    -274.8 -6.7 -201.8 -5.7
rect nsc   -274.6 -6.5 -202.0 -5.9
rect via1  -274.6 -6.5 -202.0 -5.9

# ---- off level: Roff_t, Roff_b, Nfoot, Phold ----
nmos 8 -284.8 [expr {$gate_y - 8.32}]
ptap -287.8 -1.5 -286.3 4.0
place rppd_roffb -282.3 -3.0
place rppd_rofft -279.8 -3.0
pmos 10 2 -276.8 [expr {$gate_y - 10.45}]

rect m1 -282.28 -5.2 -281.82 -3.13
rect via1 -282.15 -5.1 -281.95 -4.5
rect m1 -279.78 -5.2 -279.32 -3.13
rect via1 -279.65 -5.1 -279.45 -4.5
rect via1 -279.65 -1.62 -279.45 -1.42
rect m2   -279.8 -1.7 -279.3 -1.3
rect via2 -279.65 -1.62 -279.45 -1.42
rect m3   -279.81 -6.6 -279.29 -1.3
rect via2 -279.65 -6.5 -279.45 -5.9

# foot: Roff_b to the Nfoot drain; vss on the Nfoot source
rect m1 -284.27 1.93 -281.82 2.23
rect m1 -284.78 -3.0 -284.52 0.5
pin vss m1 -285.1 -3.0 -284.3 -2.0

# Phold: outer strips on vcc_lb, centre strip on the off rail
source -276.47 $on_rail
source -275.45 $on_rail
rect m1   -275.96 [lindex $off_rail 0] -275.70 [expr {$gate_y - 1.0}]
rect via1 -275.93 -5.1 -275.73 -4.5

# band: Nfoot and Phold gates
rect m1 -284.525 $gate_y -284.265 [lindex $steer_y 1]
rect via1 -284.495 7.4 -284.295 7.6
rect m1 -275.8 $gate_y -275.54 [lindex $steer_y 1]
rect via1 -275.77 7.4 -275.57 7.6
pin band m2 -284.6 [lindex $steer_y 0] -275.4 [lindex $steer_y 1]

# vcc_lb from the rail down the west edge to the on rail and to Rdump
rect m7 -290.8 -170.0 -286.8 26.0
rect via6 -290.8 23.3 -286.8 25.7
stack -290.6 -7.0 -287.0 -5.0 2 7

# ---- off: Coff ----
stack -199.8 -5.6 -197.8 -3.6 2 7
rect m7 -199.8 -30.0 -197.8 -3.6
rect m7 -244.8 -30.0 -197.8 -28.0
cap 72 -248.2 -63.4
land -244.8 -30.0 -224.8 -28.0

# ---- dump: Cdump1, Cdump2 and Rdump ----
stack -195.3 1.3 -193.3 3.3 3 7
rect m7 -195.3 -108.0 -193.3 3.3
cap 55 -256.7 -131.9
cap 55 -196.7 -131.9
land -274.8 -108.0 -234.8 -106.0
land -214.8 -108.0 -174.8 -106.0
rect m7 -284.7 -108.0 -174.8 -106.0
rect m5 -284.8 -103.8 -211.6 -100.0
rect m5 -211.6 -38.6 -190.3 -30.0

place rppd_rdump -284.8 -166.5
head -284.8 -264.8 -165.57  1 7
head -284.8 -264.8 -166.93 -1 7
rect m7 -284.7 -164.97 -282.7 -106.0
rect m7 -290.8 -169.53 -264.9 -167.53

# =============================================================================
# Rmid1 and Rmid2, from the common node to the plane under the row
# =============================================================================
# Rmid1 hangs from the mid bus in the empty centre slot, so that Rmid2's
# capacitance sits behind it and off the common node. Rmid2 runs east below
# the tier C plates, turned a quarter, and climbs to the plane at its end.
place rppd_rmid1 -0.25 -19.03
rect  m1 -1.0 -5.03 1.0 -2.44
stack -0.9 -3.3 0.9 -2.5 1 3
rect  m1 -0.4 -44.19 0.4 -19.03

place rppd_rmid2 0.5 -45.0 90
rect  m1 -2.1 -46.31 0.5 -44.19

rect  m1 176.5 -46.31 179.1 -44.19
stack 177.1 -46.25 179.1 -44.25 1 5
rect  m5 177.1 -46.25 179.1 -38.0

select top cell
puts "cascode_lb: [box values]"
gds write build/gds/cascode_lb.gds
quit -noprompt
