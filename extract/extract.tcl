# GARACE_CELL, GARACE_MAG_DIR and GARACE_OUT come from garace, which runs this in a scratch folder
# where Magic leaves its .ext files.

# LAYOUT
set cell $::env(GARACE_CELL)
set mag [file join $::env(GARACE_MAG_DIR) $cell.mag]
# Magic makes an empty cell for a name it cannot read, so a missing layout stops here.
if {![file exists $mag]} {
    puts stderr "garace extract: no layout $mag"
    exit 1
}
addpath $::env(GARACE_MAG_DIR)
drc off
load $cell
select top cell

# CAPACITANCE TO GROUND
# Coupling and resistance stay off, so each net carries one lumped capacitance to the
# substrate node, as the kit's C-only extraction does.
extract no all
extract do capacitance
extract do local
extract all

# NETLIST
ext2spice lvs
ext2spice cthresh 0
ext2spice -o $::env(GARACE_OUT)
quit -noprompt
