* =============================================================================
* erraband.spice  Top level: cells joined by the coils
* =============================================================================
.include spice/coils.spice

.subckt erraband rfin rfout_lb rfout_hb band_lb band_hb gain0 gain1 gain2 gain3 iref vcc vss_in vss_lb vss_hb vss

* ---- gain and band decoder ----
xlogic  band_lb band_hb gain0 gain1 gain2 gain3
+ steer0 steer1 steer2 steer3 steer4 steer5 steer6 steer7
+ steer_n0 steer_n1 steer_n2 steer_n3 steer_n4 steer_n5 steer_n6 steer_n7
+ band_lb_line band_hb_line vcc vss gain_control

* ---- bias and band control ----
xbias   iref vb1 vb4_lb vb4_hb dis_q1 dis_lb dis_hb vcc vss bias_mirror
xswitch band_lb_line band_hb_line en_lb en_hb dis_q1 dis_lb dis_hb vcc vss band_switch

* ---- input stage and ladder ----
* Lsh grew from 1 to 1.3 nH with the drawn input stage, whose base carries
* more capacitance than estimated, to bring the fast corner's match back into
* the low band. The replica's base resistor still tracks 1 nH, which leaves
* under 0.1 mV of base drop untracked.
xinput rfin l1a c1n base1 vb1 emit1 split vss_in vss lna_input
xl1    l1a  c1n   coil l=285p fc=33g
xl2    c1n  base1 coil l=370p fc=33g
xlsh   vb1  base1 coil l=1.3n fc=33g
xle1   emit1 vss_in coil l=32p  fc=33g

* ---- band-split pair ----
xsplit split pri_lb pri_hb en_lb en_hb vss_in vss lna_split

* ---- low band ----
* Lo resonates the output node: the array's 39 output-side collectors and the
* drawn output bus along the array row, about 120 fF of the cell's extraction.
xnet_lb  vcc_in pri_lb sec_lb vb4_lb coupled_coils lp=380p ls=380p k=-0.41 fc=28g
xcas_lb  pri_lb sec_lb vb4_lb emit4_lb coll_lb rfout_lb vcc vss_lb vss_in vss vcc_in vcc_lb
+ steer0 steer1 steer2 steer3 steer4 steer5 steer6 steer7
+ steer_n0 steer_n1 steer_n2 steer_n3 steer_n4 steer_n5 steer_n6 steer_n7
+ band_lb_line cascode_lb
xle4_lb  emit4_lb vss_lb coil l=400p fc=28g
xlo_lb   vcc_lb coll_lb  coil l=133p fc=28g

* ---- high band ----
xnet_hb  vcc_in pri_hb sec_hb vb4_hb coupled_coils lp=400p ls=330p k=-0.3 fc=39g
xcas_hb  pri_hb sec_hb vb4_hb emit4_hb coll_hb rfout_hb vcc vss_hb vss_in vss vcc_in vcc_hb
+ steer0 steer1 steer2 steer3 steer4 steer5 steer6 steer7
+ steer_n0 steer_n1 steer_n2 steer_n3 steer_n4 steer_n5 steer_n6 steer_n7
+ band_hb_line cascode_hb
xle4_hb  emit4_hb vss_hb coil l=250p fc=39g
xlo_hb   vcc_hb coll_hb  coil l=65p fc=39g

.ends erraband
