* =============================================================================
* devices_out_of_range.spice  Kit devices outside the PCell ranges
* =============================================================================
.subckt out_of_range a b vss vdd
XRfin vdd a vss rppd w=40e-6 l=0.475e-6 m=1 b=0
XRthin vdd a vss rppd w=0.4u l=2u m=1 b=0
XCdamp a vss cap_cmim w=134e-6 l=134e-6 m=1
XCsmall a vss cap_cmim w=1.1u l=5u m=1
XCtwo a vss cap_cmim w=7e-6 l=7e-6 m=2
XQbig a b vss vss npn13G2 Nx=11
XQo[0] a b vss vss npn13G2 Nx=0
XMwide a b vdd vdd sg13_lv_pmos w=32u l=0.13u ng=1 m=1
XMshort a b vss vss sg13_lv_nmos w=1u l=0.1u ng=1 m=1
XRok vdd a vss rppd w=1u l=1u m=1 b=0
.ends
