* =============================================================================
* devices_in_range.spice  Kit devices at and inside the PCell ranges
* =============================================================================
.subckt in_range a b vss vdd
* lower edges and SI suffixes
XRmin a b vss rppd w=0.5u l=0.5u m=1 b=0
XRbent a b vss rppd b=3 l=2.82e-6 w=1e-6
XCmin a b cap_cmim w=1.14u l=1.14u m=1
* 72.9 um square, 7.99 pF, just under the 8 pF of one instance
XCmax a b cap_cmim w=72.9e-6
+ l=72.9e-6 m=1
XQ1 a b vss vss npn13G2 Nx=1
XQo[12] a b vss vss npn13G2 Nx=10
XMN a b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP[3] a b vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4 m=1
XMPL a b vdd vdd sg13_lv_pmos l = 10u w = 10u
* standard cell and plain elements are left alone
X_5_ a b vdd vss sg13g2_nand2_1
Cw1 a vss 5f m=1
.ends
