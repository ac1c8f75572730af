# =============================================================================
# band_switch.tcl  Band decode and standby NOR, drawn
# =============================================================================
units microns
cellname create band_switch
load band_switch

# ---- drawing helpers ----
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc hwire {layer x1 x2 y} {rect $layer $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]}
proc vwire {layer x y1 y2} {rect $layer [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2}

# Each via brings its own end caps, so it may sit at the end of a wire.
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}]  [expr {$y - 0.145}] [expr {$x + 0.13}]  [expr {$y + 0.145}]
    rect metal2 [expr {$x - 0.145}] [expr {$y - 0.13}]  [expr {$x + 0.145}] [expr {$y + 0.13}]
    rect via1   [expr {$x - 0.1}]   [expr {$y - 0.1}]   [expr {$x + 0.1}]   [expr {$y + 0.1}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.15}]  [expr {$y - 0.145}] [expr {$x + 0.15}]  [expr {$y + 0.145}]
    rect metal3 [expr {$x - 0.145}] [expr {$y - 0.15}]  [expr {$x + 0.145}] [expr {$y + 0.15}]
    rect via2   [expr {$x - 0.1}]   [expr {$y - 0.1}]   [expr {$x + 0.1}]   [expr {$y + 0.1}]
}

proc pin {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# ---- floorplan ----
# PMOS diffusions hang from p_top, NMOS diffusions stand on n_bottom.
set width      21.0
set p_top      14.8
set n_bottom    1.2
set vcc_rail   15.6
set vss_rail    0.3
set p_strap    10.8
set n_out       2.65
set n_stack     1.75

set track_band_lb 4.2
set track_band_hb 5.0
set track_dis     5.8

set inv_lb    1.2
set nand_elb  3.9
set nand_olb  7.2
set nor_1     9.6
set nor_2    11.4
set nand_ohb 13.8
set nand_ehb 17.1
set inv_hb   19.8

# ---- kit devices ----
# The generator draws the gate contact on the channel side, with no vias,
# ports or guard ring; the one tap of each kind is drawn below.
proc variant {name type w nf} {
    if {$type eq "sg13_lv_pmos"} {set top 0; set bottom 1} else {set top 1; set bottom 0}
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$type probe w $w l 0.13 nf $nf m 1 guard 0 \
        topc $top botc $bottom conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 0
    set def [instance list celldef probe]
    select cell probe
    delete
    cellname rename $def band_switch_$name
    return band_switch_$name
}

proc place_pmos {def w x} {getcell $def child 0 0 parent ${x}um [expr {$::p_top - $w / 2.0 - 0.095}]um}
proc place_nmos {def w x} {getcell $def child 0 0 parent ${x}um [expr {$::n_bottom + $w / 2.0 + 0.095}]um}

set pmos_4   [variant pmos_4x1 sg13_lv_pmos 4 1]
set pmos_6   [variant pmos_6x1 sg13_lv_pmos 6 1]
set pmos_8x4 [variant pmos_8x4 sg13_lv_pmos 8 4]
set nmos_1   [variant nmos_1x1 sg13_lv_nmos 1 1]
set nmos_2   [variant nmos_2x1 sg13_lv_nmos 2 1]
set nmos_2x4 [variant nmos_2x4 sg13_lv_nmos 2 4]

place_pmos $pmos_4   4 $inv_lb
place_nmos $nmos_2   2 $inv_lb
place_pmos $pmos_8x4 8 $nand_elb
place_nmos $nmos_2x4 2 $nand_elb
place_pmos $pmos_8x4 8 $nand_olb
place_nmos $nmos_2x4 2 $nand_olb
place_pmos $pmos_6   6 $nor_1
place_nmos $nmos_1   1 $nor_1
place_pmos $pmos_6   6 $nor_2
place_nmos $nmos_1   1 $nor_2
place_pmos $pmos_8x4 8 $nand_ohb
place_nmos $nmos_2x4 2 $nand_ohb
place_pmos $pmos_8x4 8 $nand_ehb
place_nmos $nmos_2x4 2 $nand_ehb
place_pmos $pmos_4   4 $inv_hb
place_nmos $nmos_2   2 $inv_hb
select clear

# ---- wiring helpers ----
# A gate via sits on its own Metal1 widening, away from the strip ends, and
# a stub joins the PMOS and NMOS gates of one column.
proc gate_stub {x x1 x2 w_p w_n} {
    set y_p [expr {$::p_top - $w_p - 0.30}]
    set y_n [expr {$::n_bottom + $w_n + 0.30}]
    rect metal1 $x1 [expr {$y_p - 0.16}] $x2 [expr {$y_p + 0.16}]
    rect metal1 $x1 [expr {$y_n - 0.16}] $x2 [expr {$y_n + 0.16}]
    via1 $x $y_p
    via1 $x $y_n
    vwire metal2 $x [expr {$y_n - 0.145}] [expr {$y_p + 0.145}]
}

proc to_vcc {x} {rect metal1 [expr {$x - 0.13}] [expr {$::p_top - 0.2}] [expr {$x + 0.13}] $::vcc_rail}
proc to_vss {x} {rect metal1 [expr {$x - 0.13}] $::vss_rail [expr {$x + 0.13}] [expr {$::n_bottom + 0.2}]}

# ---- rails, well and taps ----
rect  metal1 0 [expr {$vss_rail - 0.3}] $width [expr {$vss_rail + 0.3}]
rect  metal1 0 [expr {$vcc_rail - 0.3}] $width [expr {$vcc_rail + 0.3}]
rect  nwell  0 6.2 $width 16.3

# The substrate is tapped once, at mid width, so vss is the only net on it.
rect nsd 0.43  [expr {$vcc_rail - 0.15}] 20.57 [expr {$vcc_rail + 0.15}]
rect nsc 0.5   [expr {$vcc_rail - 0.08}] 20.5  [expr {$vcc_rail + 0.08}]
rect psd 10.13 [expr {$vss_rail - 0.15}] 10.87 [expr {$vss_rail + 0.15}]
rect psc 10.2  [expr {$vss_rail - 0.08}] 10.8  [expr {$vss_rail + 0.08}]

# ---- low-band inverter: dis_lb = not band_lb ----
to_vcc [expr {$inv_lb + 0.255}]
to_vss [expr {$inv_lb + 0.255}]
gate_stub [expr {$inv_lb + 0.45}] [expr {$inv_lb + 0.2}] [expr {$inv_lb + 0.6}] 4 2
via2 [expr {$inv_lb + 0.45}] $track_band_lb

set x [expr {$inv_lb - 0.255}]
via1 $x 12.8
via1 $x 2.2
vwire metal2 $x 2.05 12.95
via2 $x $track_dis

# ---- low-band NAND: en_lb = nand (dis_lb, band_hb) ----
foreach column [list $nand_elb $nand_olb] {
    foreach offset {-1.02 0 1.02} {to_vcc [expr {$column + $offset}]}
    foreach offset {-0.51 0.51}   {via1 [expr {$column + $offset}] $p_strap}
}
hwire metal2 [expr {$nand_elb - 0.71}] [expr {$nand_olb + 0.71}] $p_strap

foreach offset {-0.51 0.51}   {via1 [expr {$nand_elb + $offset}] $n_out}
foreach offset {-1.02 0 1.02} {via1 [expr {$nand_elb + $offset}] $n_stack}
foreach offset {-0.51 0.51}   {via1 [expr {$nand_olb + $offset}] $n_stack}
foreach offset {-1.02 0 1.02} {to_vss [expr {$nand_olb + $offset}]}
hwire metal2 [expr {$nand_elb - 0.71}] [expr {$nand_elb + 0.71}] $n_out
hwire metal2 [expr {$nand_elb - 1.22}] [expr {$nand_olb + 0.71}] $n_stack

set x [expr {$nand_elb + 0.6}]
vwire metal2 $x [expr {$n_out - 0.15}] [expr {$p_strap + 0.15}]

set x [expr {$nand_elb - 0.6}]
gate_stub $x [expr {$x - 0.15}] [expr {$x + 0.15}] 8 2
via2 $x $track_dis
hwire metal3 [expr {$inv_lb - 0.455}] [expr {$x + 0.2}] $track_dis

set x [expr {$nand_olb - 0.6}]
gate_stub $x [expr {$x - 0.15}] [expr {$x + 0.15}] 8 2
via2 $x $track_band_hb

# ---- standby NOR: dis_q1 = nor (band_lb, band_hb) ----
to_vcc [expr {$nor_1 - 0.255}]
via1   [expr {$nor_1 + 0.255}] 12.0
via1   [expr {$nor_2 - 0.255}] 12.0
hwire metal2 [expr {$nor_1 + 0.055}] [expr {$nor_2 - 0.055}] 12.0

to_vss [expr {$nor_1 - 0.255}]
to_vss [expr {$nor_2 + 0.255}]
via1   [expr {$nor_2 + 0.255}] 11.0
via1   [expr {$nor_1 + 0.255}] 1.7
via1   [expr {$nor_2 - 0.255}] 1.7
hwire metal2 [expr {$nor_1 + 0.055}] [expr {$nor_2 + 0.405}] 1.7
vwire metal2 [expr {$nor_2 + 0.255}] 1.55 11.15

gate_stub $nor_1 [expr {$nor_1 - 0.15}] [expr {$nor_1 + 0.15}] 6 1
via2 $nor_1 $track_band_lb
gate_stub [expr {$nor_2 - 0.45}] [expr {$nor_2 - 0.6}] [expr {$nor_2 - 0.2}] 6 1
via2 [expr {$nor_2 - 0.45}] $track_band_hb

# ---- high-band NAND: en_hb = nand (dis_hb, band_lb) ----
foreach column [list $nand_ohb $nand_ehb] {
    foreach offset {-1.02 0 1.02} {to_vcc [expr {$column + $offset}]}
    foreach offset {-0.51 0.51}   {via1 [expr {$column + $offset}] $p_strap}
}
hwire metal2 [expr {$nand_ohb - 0.71}] [expr {$nand_ehb + 0.71}] $p_strap

foreach offset {-0.51 0.51}   {via1 [expr {$nand_ehb + $offset}] $n_out}
foreach offset {-1.02 0 1.02} {via1 [expr {$nand_ehb + $offset}] $n_stack}
foreach offset {-0.51 0.51}   {via1 [expr {$nand_ohb + $offset}] $n_stack}
foreach offset {-1.02 0 1.02} {to_vss [expr {$nand_ohb + $offset}]}
hwire metal2 [expr {$nand_ehb - 0.71}] [expr {$nand_ehb + 0.71}] $n_out
hwire metal2 [expr {$nand_ohb - 0.71}] [expr {$nand_ehb + 1.22}] $n_stack

set x [expr {$nand_ehb - 0.6}]
vwire metal2 $x [expr {$n_out - 0.15}] [expr {$p_strap + 0.15}]

set x [expr {$nand_ehb + 0.6}]
gate_stub $x [expr {$x - 0.15}] [expr {$x + 0.15}] 8 2
via2 $x $track_dis
hwire metal3 [expr {$x - 0.2}] [expr {$inv_hb + 0.455}] $track_dis

set x [expr {$nand_ohb + 0.6}]
gate_stub $x [expr {$x - 0.15}] [expr {$x + 0.15}] 8 2
via2 $x $track_band_lb

# ---- high-band inverter: dis_hb = not band_hb ----
to_vcc [expr {$inv_hb - 0.255}]
to_vss [expr {$inv_hb - 0.255}]
gate_stub [expr {$inv_hb - 0.45}] [expr {$inv_hb - 0.6}] [expr {$inv_hb - 0.2}] 4 2
via2 [expr {$inv_hb - 0.45}] $track_band_hb

set x [expr {$inv_hb + 0.255}]
via1 $x 12.8
via1 $x 2.2
vwire metal2 $x 2.05 12.95
via2 $x $track_dis

# ---- band tracks ----
hwire metal3 [expr {$inv_lb + 0.25}]   [expr {$nand_ohb + 0.8}] $track_band_lb
hwire metal3 [expr {$nand_olb - 0.8}]  [expr {$inv_hb - 0.25}]  $track_band_hb

# ---- ports, in the schematic's order ----
pin band_lb metal3 [expr {$inv_lb + 0.3}]    4.1  [expr {$inv_lb + 0.6}]    4.3  1
pin band_hb metal3 [expr {$inv_hb - 0.6}]    4.9  [expr {$inv_hb - 0.3}]    5.1  2
pin en_lb   metal2 [expr {$nand_elb + 0.45}] 8.0  [expr {$nand_elb + 0.75}] 8.3  3
pin en_hb   metal2 [expr {$nand_ehb - 0.75}] 8.0  [expr {$nand_ehb - 0.45}] 8.3  4
pin dis_q1  metal2 [expr {$nor_2 + 0.105}]   7.0  [expr {$nor_2 + 0.405}]   7.3  5
pin dis_lb  metal3 [expr {$inv_lb - 0.3}]    5.7  [expr {$inv_lb + 0.3}]    5.9  6
pin dis_hb  metal3 [expr {$inv_hb - 0.3}]    5.7  [expr {$inv_hb + 0.3}]    5.9  7
pin vcc     metal1 0.2 15.5 1.0 15.7 8
pin vss     metal1 0.2 0.2  1.0 0.4  9

# ---- output ----
select top cell
gds write build/gds/band_switch.gds
quit -noprompt
