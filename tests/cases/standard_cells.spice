* =============================================================================
* standard_cells.spice  Standard-cell instances only
* =============================================================================
.subckt logic band_lb gain[0] line[0] vdd vss
X_1_ band_lb gain[0] line[0] vdd vss sg13g2_nand2_1
X_2_ line[0] net3 vdd vss sg13g2_inv_1
.ends
