# =============================================================================
# kit.tcl  Magic set-up and kit PCells for the drawn cells
# =============================================================================
crashbackups stop
drc off
snap internal
units microns

set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set env(KLAYOUT_PATH) $pdk_root/ihp-sg13g2/libs.tech/klayout

# ---- rppd of one cell ----
# Written by the kit's KLayout PCell and read back with readonly set, which
# keeps the EXTBlock layer that Magic would not write.
proc rppd_cells {cell} {
    file mkdir build/pcells/$cell
    exec klayout -zz -rd cell=$cell -rd out=build/pcells/$cell/rppd.gds -r layout/rppd_pcells.py
    gds readonly true
    gds read build/pcells/$cell/rppd.gds
}
