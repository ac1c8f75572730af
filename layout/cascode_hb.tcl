# =============================================================================
# cascode_hb.tcl  High-band cascode with its common-centroid steering array
# =============================================================================
source layout/kit.tcl

# ---- kit devices ----
gds readonly true
gds read build/pcells/npn13G2_nx1.gds
gds read build/pcells/npn13G2_nx10.gds
rppd_cells cascode_hb

cellname create cascode_hb
load cascode_hb -silent
source layout/draw.tcl

# Each generated device becomes a named cell, so the GDS does not depend on
# the generator's random suffixes.
proc variant {name device args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device probe {*}$args
    set def [instance list celldef probe]
    select cell probe
    delete
    cellname rename $def $name
    return $name
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent $x $y
}

# Metals lo to hi over one box, with the cuts of every via between them.
proc stack {lo hi x1 y1 x2 y2} {
    for {set level $lo} {$level <= $hi} {incr level} {
        rect metal$level $x1 $y1 $x2 $y2
    }
    for {set level $lo} {$level < $hi} {incr level} {
        set inset [lindex {0 0.1 0.1 0.1 0.1 0.35 0} $level]
        rect via$level [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
                       [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

set mos {l 0.13 m 1 guard 0 topc 0 botc 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 0}
set mim {wmax 75 lmax 75}
variant hb_switch_w4 sg13_lv_pmos w 4   nf 1 {*}$mos
variant hb_switch_w3 sg13_lv_pmos w 3   nf 1 {*}$mos
variant hb_switch_w2 sg13_lv_pmos w 2   nf 1 {*}$mos
variant hb_pfix      sg13_lv_pmos w 7.5 nf 2 {*}$mos
variant hb_phold     sg13_lv_pmos w 10  nf 2 {*}$mos
variant hb_nfoot     sg13_lv_nmos w 8   nf 1 {*}$mos
variant hb_cap14     cap_cmim w 14   l 14   {*}$mim
variant hb_cap4      cap_cmim w 4.14 l 4.14 {*}$mim
variant hb_cap6      cap_cmim w 6.25 l 6.25 {*}$mim
variant hb_cap36     cap_cmim w 36   l 36   {*}$mim
variant hb_cap55     cap_cmim w 55   l 55   {*}$mim
variant hb_cap67     cap_cmim w 67   l 67   {*}$mim
variant hb_cap72     cap_cmim w 72   l 72   {*}$mim

# =============================================================================
# Steering array: 59 units on one row, Q4 at its centre
# =============================================================================
# Slots -31..-3 and 3..32 at a 6.7 um pitch, where the units' pSD rings abut,
# and Q4 fills the gap. Every output-side set (b_f and each b_oN) sums to slot
# zero, so the conducting output area of every state is centred on Q4. The
# row has one slot more on the right, which the dump sets take up.
set pitch 6.7
set row {
    o2 f  d7 o7 f  d2 f  o3 o4 d1 o0 o6 d0 d3 o5 o0 f  d4 d3 d0 f  f  o1 f  o1 o4 d5 d6 f
    d4 o2 d2 d6 d1 f  o3 f  d5 f  o0 d4 o3 o1 o5 d1 f  o6 d0 d2 f  o0 f  d0 o2 o7 o4 d7 d3 f
}
set slots {}
for {set k -31} {$k <= -3} {incr k} {lappend slots $k}
for {set k 3}   {$k <= 32} {incr k} {lappend slots $k}

# Base line tracks on Metal3 below the bypass tiers: b_f, b_o0, b_d0, ...
proc track {line} {
    if {$line eq "f"} {set index 0} else {
        set index [expr {1 + 2 * [string index $line 1] + ([string index $line 0] eq "d")}]
    }
    return [expr {-40.0 - 0.8 * $index}]
}

# Bypass tiers, by |slot| mod 4: B1 and B2 below the row, A1 and A2 above.
#            cap centre y   plate edge facing the row
set tiers {
    0       {-11.9          -5.1}
    2       {-27.3         -20.5}
    1       { 17.8          11.0}
    3       { 33.2          26.4}
}

foreach k $slots line $row {
    set x [expr {$k * $pitch}]
    place npn13G2_nx1 $x 0

    # emitter down into the mid bus
    rect via2 [expr {$x - 0.8}] -0.66 [expr {$x + 0.8}] 0.1
    rect via3 [expr {$x - 0.8}] -0.66 [expr {$x + 0.8}] 0.1

    # collector up to its bus: dump at 4.0..5.5, coll at 8.0..9.5
    if {[string index $line 0] eq "d"} {set bus 4.0} else {set bus 8.0}
    rect metal1 [expr {$x - 0.3}] 1.01 [expr {$x + 0.3}] [expr {$bus + 1.5}]
    stack 1 4 [expr {$x - 0.925}] $bus [expr {$x + 0.925}] [expr {$bus + 1.5}]

    # base: stack to TopMetal1 just under the device, line down to its track
    rect metal1 [expr {$x - 0.975}] -3.2 [expr {$x + 0.975}] -1.02
    stack 1 6 [expr {$x - 0.9}] -3.2 [expr {$x + 0.9}] -1.4
    set y [track $line]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] -3.1
    rect via2   [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]

    # bypass in its tier, joined to the base by a TopMetal1 tab
    lassign [dict get $tiers [expr {abs($k) % 4}]] centre edge
    place hb_cap14 $x $centre
    if {$centre < 0} {
        rect metal6 [expr {$x - 1.0}] [expr {$edge - 0.5}] [expr {$x + 1.0}] -1.4
    } else {
        rect metal6 [expr {$x - 1.0}] -3.2 [expr {$x + 1.0}] [expr {$edge + 0.5}]
    }
}

# ---- buses along the row ----
set row_left  [expr {[lindex $slots 0] * $pitch - 0.925}]
set row_right [expr {[lindex $slots end] * $pitch + 0.925}]
# Each fF between coll and mid, a path round the steering, moves state 8 by
# about 0.05 dB. The mid bus therefore keeps 0.8 um below the collector strips,
# and the dump bus runs between mid and coll.
foreach layer {metal3 metal4} {
    rect $layer $row_left -1.1   -12.0      0.2
    rect $layer -12.0     -0.785  12.0      0.2
    rect $layer  12.0     -1.1   $row_right 0.2
    rect $layer $row_left  4.0   $row_right 5.5
    rect $layer $row_left  8.0   $row_right 9.5
}

# ---- base line tracks ----
for {set index 0} {$index < 17} {incr index} {
    set y [expr {-40.0 - 0.8 * $index}]
    rect metal3 -219.8 [expr {$y - 0.2}] 226.8 [expr {$y + 0.2}]
}

# ---- bypass return: Metal5 sheets of the tiers ----
rect metal5 -226.6 -34.9 -13.4 -4.0
rect metal5   13.4 -34.9 231.8 -4.0
rect metal5 -226.6  10.2 -27.4 40.8
rect metal5 -27.4   25.4 -13.4 40.8
rect metal5   27.4  10.2 231.8 40.8
rect metal5   13.4  25.4  27.4 40.8

# ---- substrate ties along the row ----
# One strip each side of Q4, tied to the B sheet between every two units.
foreach {x1 x2} {-219.8 -14.0 14.0 226.8} {
    rect psd    $x1 -4.37 $x2 -3.93
    rect psc    [expr {$x1 + 0.07}] -4.3 [expr {$x2 - 0.07}] -4.0
    rect metal1 $x1 -4.35 $x2 -3.95
}
foreach k [concat $slots [expr {[lindex $slots end] + 1}]] {
    set x [expr {($k - 0.5) * $pitch}]
    stack 1 5 [expr {$x - 0.5}] -4.4 [expr {$x + 0.5}] -3.9
}

# =============================================================================
# Q4 and the centre column
# =============================================================================
place npn13G2_nx10 -8.325 -2.0

# mid: collector strip into the mid bus
rect metal2 -9.25 -0.98 9.25 0.77
rect via1   -9.15 -0.93 9.15 -0.59
rect via2   -9.15 -0.7  9.15 0.1

# emit: emitter strip up to its TopMetal2 pin
rect metal3 -9.25 -2.785 9.25 -1.23
rect metal4 -9.25 -2.785 9.25 -1.23
rect via2   -9.15 -2.685 9.15 -1.33
rect via3   -9.15 -2.685 9.15 -1.33
rect metal5 -9.25 -5.4   9.25 -1.23
rect via4   -9.15 -2.685 9.15 -1.33
stack 5 7   -8.5  -5.4   8.5  -1.23
pin emit metal7 -8.5 -5.4 8.5 -1.23

# sec: base strip down to its pin and Cp's lower plate
rect metal1 -9.3 -5.5 9.3 -3.02
rect metal1 -4.0 -9.5 4.0 -5.5
stack 1 7   -4.0 -9.5 4.0 -7.5
pin sec metal7 -4.0 -9.5 4.0 -7.5
rect metal5 -2.67 -12.0 2.67 -9.5
place hb_cap4 0 -14.17

# pri: Cp's upper plate, pin and Rpri
rect metal6 -1.87 -26.0 1.87 -15.5
stack 6 7   -1.87 -24.0 1.87 -19.0
pin pri metal7 -1.87 -24.0 1.87 -19.0
place rppd_rpri -1.0 -32.0
rect metal1 -1.0 -27.37 1.0 -24.0
stack 1 6   -1.0 -26.0 1.0 -24.0

# vcc_in: Rpri's lower end, pin, and the line out to Rfin and Cdp
rect metal1 -0.98 -33.5 0.98 -32.13
stack 1 7   -2.0 -36.0 2.0 -33.0
pin vcc_in metal7 -2.0 -36.0 2.0 -33.0
rect metal6 -67.0 -37.8 2.0 -35.8
rect metal6 -67.0 -64.5 -64.0 -35.8

# ---- coll: pad, Co, Rsh ----
rect metal3 -4.0 7.5 4.0 10.0
stack 4 7   -4.0 7.5 4.0 10.0
pin coll metal7 -4.0 7.5 4.0 10.0
place hb_cap6 0 15.725
rect metal6 -2.925 9.5 2.925 13.5
pin rfout metal5 -3.725 19.45 3.725 21.0

place rppd_rsh 7.5 11.2
rect metal1 7.52 8.0 8.48 11.07
stack 1 3   7.52 8.0 8.48 9.5
rect metal1 7.52 12.53 12.5 13.63

# ---- dump: Rdump from vcc_hb, and the two bypasses at the row ends ----
place rppd_rdump 14.0 11.0
foreach x {17.5 24.5 31.5} {
    rect via1   [expr {$x - 0.1}] 10.62 [expr {$x + 0.1}] 10.82
    rect metal2 [expr {$x - 0.2}] 4.0   [expr {$x + 0.2}] 10.87
    rect via2   [expr {$x - 0.1}] 4.2   [expr {$x + 0.1}] 5.3
}
rect metal1 10.5 11.63 14.5 13.63
stack 1 7   10.5 11.63 12.5 13.63

place hb_cap55 -254.7 0.1
place hb_cap55  259.9 0.1
foreach {x1 x2 plate} {-224.8 -219.8 -228.3 219.8 224.8 233.3} {
    rect metal3 [expr {min($x1, $row_left)}] 4.0 [expr {max($x2, $row_right)}] 5.5
    rect metal4 [expr {min($x1, $row_left)}] 4.0 [expr {max($x2, $row_right)}] 5.5
    stack 3 6 $x1 3.5 $x2 6.0
    rect metal6 [expr {min($x1, $plate)}] 3.5 [expr {max($x2, $plate)}] 6.0
}

# ---- supply spines on TopMetal2 ----
# vcc on the left of Q4, vcc_hb on the right; both pass over the row.
rect metal7 -12.5 -106.5 -10.5 43.87
rect metal7  10.5  -64.5  12.5 47.0
pin vcc    metal7 -12.5 30.0 -10.5 35.0
pin vcc_hb metal7  10.5 30.0  12.5 35.0

# =============================================================================
# Supply feeds and decoupling above the array
# =============================================================================
# vcc: spine to Rfo and Rdamp, whose lower terminals share one strip
place rppd_rfo   -42.1 44.0
place rppd_rdamp -72.0 44.0
rect metal1 -71.98 43.57 42.08 43.87
rect metal1 -12.5  41.5 -10.5 43.87
stack 1 7   -12.5  41.5 -10.5 43.87

# vcc_hb: Rfo's upper terminal to Cdo and the spine
place hb_cap36 0 70.6
rect metal1 10.5 44.63 12.5 47.0
stack 1 7   10.5 44.63 12.5 47.0
rect metal6 10.5 44.63 12.5 53.5

# damp: Rdamp to Cdamp2, and a TopMetal1 bar over the four plates
foreach x {-66.0 -58.0 -50.0} {
    rect metal1 $x 45.03 [expr {$x + 2.0}] 47.5
    stack 1 6   $x 45.03 [expr {$x + 2.0}] 47.5
    rect metal6 $x 45.03 [expr {$x + 2.0}] 53.5
}
foreach x {-124.9 -54.7 54.7 124.9} {
    place hb_cap67 $x 86.1
    rect metal6 [expr {$x - 4.0}] 118.7 [expr {$x + 4.0}] 122.0
}
rect metal6 -159.0 121.9 159.0 124.5

# Metal5: the plates joined, and tied to the A sheet outside the feed strip
rect metal5 -90.8  52.0 -88.8 120.2
rect metal5 -20.6  52.0 -18.6  89.2
rect metal5  18.6  52.0  20.6  89.2
rect metal5  88.8  52.0  90.8 120.2
rect metal5 -199.8 40.6 -80.0  52.0
rect metal5  50.0  40.6 205.0  52.0

# =============================================================================
# Switches, off level and band control below the array
# =============================================================================
set ys -59.0
set on_rail  {-64.5 -63.9}
set off_rail {-65.7 -65.1}
set vss_rail {-67.5 -66.9}

# strip ends and gate pad centre of each switch, from the generator
proc switch_geometry {width} {
    if {$width == 4} {return {2.025 -1.835 -2.125}}
    if {$width == 3} {return {1.525 -1.335 -1.625}}
    return {1.025 -0.835 -1.125}
}

# Drain (right strip) up to its track on Metal4; source (left strip) down to
# its rail on Metal2.
proc drain {x top line} {
    rect metal2 [expr {$x + 0.055}] [expr {$top - 0.5}] [expr {$x + 0.455}] $top
    rect metal3 [expr {$x + 0.055}] [expr {$top - 0.5}] [expr {$x + 0.455}] $top
    foreach via {via1 via2 via3} {
        rect $via [expr {$x + 0.155}] [expr {$top - 0.4}] [expr {$x + 0.355}] [expr {$top - 0.1}]
    }
    set y [track $line]
    rect metal4 [expr {$x + 0.155}] [expr {$top - 0.5}] [expr {$x + 0.355}] [expr {$y + 0.2}]
    rect via3   [expr {$x + 0.155}] [expr {$y - 0.1}]  [expr {$x + 0.355}] [expr {$y + 0.1}]
}

proc source {x bottom rail} {
    lassign $rail y1 y2
    rect via1   [expr {$x - 0.355}] [expr {$bottom + 0.1}] [expr {$x - 0.155}] [expr {$bottom + 0.4}]
    rect metal2 [expr {$x - 0.355}] $y1 [expr {$x - 0.155}] [expr {$bottom + 0.5}]
    rect via2   [expr {$x - 0.355}] [expr {$y1 + 0.1}] [expr {$x - 0.155}] [expr {$y2 - 0.1}]
}

# Two switches that share a gate line, 2 um apart, and the line's pin.
proc pair {x width gate first second} {
    global ys on_rail off_rail
    lassign [switch_geometry $width] top bottom pad
    set top    [expr {$ys + $top}]
    set bottom [expr {$ys + $bottom}]
    set pad    [expr {$ys + $pad}]
    foreach offset {0 2.0} spec [list $first $second] {
        lassign $spec side line
        set xs [expr {$x + $offset}]
        place hb_switch_w$width $xs $ys
        drain $xs $top $line
        source $xs $bottom [expr {$side eq "on" ? $on_rail : $off_rail}]
    }
    set xc [expr {$x + 1.0}]
    rect metal1 [expr {$x - 0.255}] [expr {$pad - 0.08}] [expr {$x + 2.255}] [expr {$pad + 0.08}]
    rect metal1 [expr {$xc - 0.2}] [expr {$pad - 0.2}] [expr {$xc + 0.2}] [expr {$pad + 0.2}]
    rect via1   [expr {$xc - 0.1}] [expr {$pad - 0.1}] [expr {$xc + 0.1}] [expr {$pad + 0.1}]
    rect metal2 [expr {$xc - 0.1}] -70.5 [expr {$xc + 0.1}] [expr {$pad + 0.2}]
    pin $gate metal2 [expr {$xc - 0.1}] -70.5 [expr {$xc + 0.1}] -69.5
}

# ---- thermometer groups ----
# Switch width follows the group's unit count in the row (4, 3 or 2 pairs).
foreach group {0 1 2 3 4 5 6 7} {
    set width [llength [lsearch -all -exact $row o$group]]
    set x [expr {-38.0 + 9.5 * $group}]
    pair $x $width steer$group [list on o$group] [list off d$group]
    pair [expr {$x + 4.5}] $width steer_n$group [list off o$group] [list on d$group]
}

# ---- Pfix: b_f held at the on level, gate on vss_hb ----
set x -43.0
place hb_pfix $x $ys
drain [expr {$x - 0.255}] [expr {$ys + 3.775}] f
foreach offset {-0.255 0.765} {
    source [expr {$x + $offset}] [expr {$ys - 3.585}] $on_rail
}
rect metal1 [expr {$x - 0.2}] [expr {$ys - 4.5}] [expr {$x + 0.2}] [expr {$ys - 3.795}]
rect via1   [expr {$x - 0.1}] [expr {$ys - 4.4}]  [expr {$x + 0.1}] [expr {$ys - 4.2}]
rect metal2 [expr {$x - 0.1}] [lindex $vss_rail 0] [expr {$x + 0.1}] [expr {$ys - 4.1}]
rect via2   [expr {$x - 0.1}] [expr {[lindex $vss_rail 0] + 0.1}] [expr {$x + 0.1}] [expr {[lindex $vss_rail 1] - 0.1}]

# ---- rails ----
rect metal3 -46.0 [lindex $on_rail 0]  54.45 [lindex $on_rail 1]
rect metal3 -46.0 [lindex $off_rail 0] 58.0  [lindex $off_rail 1]
rect metal3 -46.0 [lindex $vss_rail 0] 60.4  [lindex $vss_rail 1]

# ---- NWell, tied to vcc_hb at its top ----
rect nwell  -46.5 -65.0  43.5 -53.0
rect nsd    -46.0 -54.05 43.0 -53.55
rect nsc    -45.9 -53.95 42.9 -53.65
rect metal1 -46.0 -54.0  43.0 -53.6
rect via1   -45.55 -53.95 -45.25 -53.65
rect metal2 -45.6 [lindex $on_rail 0] -45.2 -53.6
rect via2   -45.55 [expr {[lindex $on_rail 0] + 0.1}] -45.25 [expr {[lindex $on_rail 1] - 0.1}]

# vcc_hb spine onto the on rail, clear of the drain lines
rect metal7 10.5 -64.5 46.0 -62.5
stack 3 7   44.0 -64.5 46.0 -62.5

# ---- Phold: off lifted to the on level when band is low ----
set xh 40.0
set yh -59.5
place hb_phold $xh $yh
foreach offset {-0.51 0.51} {
    set xs [expr {$xh + $offset}]
    rect via1 [expr {$xs - 0.1}] [expr {$yh - 4.78}] [expr {$xs + 0.1}] [expr {$yh - 4.5}]
    rect metal2 [expr {$xs - 0.12}] [expr {[lindex $on_rail 0] - 0.05}] [expr {$xs + 0.12}] [expr {$yh - 4.35}]
    rect via2 [expr {$xs - 0.1}] [expr {$yh - 4.78}] [expr {$xs + 0.1}] [expr {$yh - 4.5}]
}
rect via1   [expr {$xh - 0.1}] [expr {$yh - 4.78}] [expr {$xh + 0.1}] [expr {$yh - 4.5}]
rect metal2 [expr {$xh - 0.1}] [lindex $off_rail 0] [expr {$xh + 0.1}] [expr {$yh - 4.4}]
rect via2   [expr {$xh - 0.1}] [expr {[lindex $off_rail 0] + 0.1}] [expr {$xh + 0.1}] [expr {[lindex $off_rail 1] - 0.1}]

# band: Phold's gate and Nfoot's gate on one Metal2 line
rect metal1 [expr {$xh + 0.51}] [expr {$yh - 5.205}] 41.5 [expr {$yh - 5.045}]
rect metal1 41.1 [expr {$yh - 5.4}] 41.5 [expr {$yh - 5.0}]
rect via1   41.2 [expr {$yh - 5.3}] 41.4 [expr {$yh - 5.1}]
rect metal2 41.2 -70.5 41.4 -62.9
pin band metal2 41.2 -70.5 41.4 -69.5

# ---- Nfoot, its tie, and the divider Roff_t, Roff_b ----
set xn 48.0
place hb_nfoot $xn $ys
rect metal1 41.1 [expr {$ys - 4.4}] $xn [expr {$ys - 4.045}]
rect metal1 41.1 [expr {$ys - 4.4}] 41.5 [expr {$ys - 4.0}]
rect via1   41.2 [expr {$ys - 4.3}] 41.4 [expr {$ys - 4.1}]

rect via1   [expr {$xn - 0.355}] -57.3 [expr {$xn - 0.155}] -56.9
rect metal2 [expr {$xn - 1.6}]   -57.4 [expr {$xn - 0.155}] -56.8
pin vss metal2 [expr {$xn - 1.6}] -57.4 [expr {$xn - 0.8}] -56.8

rect psd    46.43 -66.37 49.57 -65.83
rect psc    46.5  -66.3  49.5  -65.9
rect metal1 46.5  -66.3  49.5  -65.9
rect via1   47.9  -66.25 48.1  -65.95
rect metal2 47.8  -67.5  48.2  -65.9
rect via2   47.9  -67.4  48.1  -67.0

place rppd_roff_b 52.0 -62.0
place rppd_roff_t 54.0 -62.0
rect metal1 [expr {$xn + 0.125}] -57.07 52.48 -56.77
rect metal1 52.02 -62.43 54.48 -62.13
rect metal1 52.02 -65.7  52.48 -62.13
rect via1   52.05 -65.6  52.45 -65.2
rect via2   52.05 -65.6  52.45 -65.2
rect via1   54.15 -60.62 54.35 -60.42
rect metal2 54.05 [lindex $on_rail 0] 54.45 -60.37
rect via2   54.15 [expr {[lindex $on_rail 0] + 0.1}] 54.35 [expr {[lindex $on_rail 1] - 0.1}]

# ---- Coff on the off rail ----
place hb_cap72 96.6 -93.4
stack 3 6   56.0 -66.0 58.0 -64.0
rect metal6 56.0 -66.0 62.0 -64.0
stack 3 5   58.6 -69.0 60.4 -67.0
rect metal5 100.0 -56.8 130.0 -34.4

# ---- Rfin, Cdp and Cvb ----
place hb_cap36 -81.4 -81.4
pin vss_in metal5 -102.0 -90.0 -100.0 -80.0
rect metal5 -102.0 -90.0 -99.0 -80.0
place rppd_rfin -104.9 -104.5
foreach x {-97.0 -84.0 -70.0} {
    rect metal1 $x -103.87 [expr {$x + 2.0}] -101.5
    stack 1 6   $x -103.87 [expr {$x + 2.0}] -101.5
    rect metal6 $x -103.87 [expr {$x + 2.0}] -98.5
}
rect metal1 -104.88 -104.93 -10.5 -104.63
stack 1 7   -12.5 -106.5 -10.5 -104.5

place hb_cap36 -126.4 -81.4
rect metal6 -128.0 -64.3 -124.0 -58.0
stack 6 7   -128.0 -62.0 -124.0 -58.0
pin vb4 metal7 -128.0 -62.0 -124.0 -58.0
rect metal5 -145.0 -62.8 -135.0 -34.4

# =============================================================================
# Rmid1 and Rmid2, from the common node to the B sheet
# =============================================================================
# Rmid1 lies just past the row's east end, between the mid bus and the tap
# strip, so that Rmid2's capacitance sits behind it and off the common node.
# Rmid2 lies in the gap between the B2 plates and the base tracks, under the
# base lines, reached on Metal2 across the tap strip. Both are turned a
# quarter.
box values 0 0 0 0
getcell rppd_rmid1 90 child 0 0 parent 219.0 -2.25
rect  metal1 216.4 -3.31 219.0 0.2
stack 1 3    216.5 -1.0 218.3 0.1
rect  metal3 215.0 -1.1 218.4 0.2

rect  metal1 224.0 -3.31 226.3 -1.69
stack 1 2    224.6 -3.2 226.2 -1.8
rect  metal2 225.0 -37.5 225.8 -1.8

box values 0 0 0 0
getcell rppd_rmid2 90 child 0 0 parent 39.5 -37.0
rect  metal1 224.5 -38.31 226.8 -36.19
stack 1 2    224.9 -38.2 226.6 -36.3

rect  metal1 36.9 -38.31 39.5 -36.19
stack 1 5    36.9 -38.25 38.9 -36.25
rect  metal5 36.9 -38.25 38.9 -34.0

# ---- ground pin ----
pin vss_hb metal5 -226.6 -20.0 -224.6 -10.0

# ---- output ----
select top cell
puts "cascode_hb: [box values]"
gds write build/gds/cascode_hb.gds
quit -noprompt
