* =============================================================================
* devices_no_length.spice  Kit device without its length
* =============================================================================
.subckt no_length a b
XCbad a b cap_cmim w=7e-6 m=1
.ends
