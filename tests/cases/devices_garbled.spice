* =============================================================================
* devices_garbled.spice  Kit device with an unreadable length
* =============================================================================
.subckt garbled a b vss
XRok a b vss rppd w=1u l=1u m=1 b=0
XRbad a b vss rppd w=1u l=0.5q m=1 b=0
.ends
