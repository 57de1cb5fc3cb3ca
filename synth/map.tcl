yosys -import

if {[llength $argv] != 4} {
    error "usage: yosys -c synth/map.tcl -- LIBERTY_LIST DESIGN TOP OUTPUT_FOLDER"
}
lassign $argv libraries design top output

# SYNTHESIS
read_verilog $design
synth -top $top
tee -q -o [file join $output before.json] stat -json

# FLOP AND LATCH MAPPING
# Combinational logic stays generic: the written libraries hold flops and latches only.
# dfflibmap takes every library at once and picks among their cells. It maps latches from
# the libraries' latch groups as well, so no latch techmap file is needed.
set arguments {}
foreach liberty $libraries {
    lappend arguments -liberty $liberty
}
dfflibmap {*}$arguments
opt_clean
tee -q -o [file join $output after.json] stat -json

# NO GENERIC STORAGE LEFT
select -assert-none t:\$_DFF_* t:\$_DFFE_* t:\$_SDFF* t:\$_DFFSR* t:\$_ALDFF* t:\$_DLATCH* t:\$_SR_* t:\$_FF_ t:\$dff t:\$dffe t:\$adff t:\$adffe t:\$sdff* t:\$dffsr* t:\$aldff* t:\$dlatch* t:\$adlatch t:\$sr t:\$ff
