# INPUTS
foreach name {liberty verilog top gate_port data_port held_ports data_slew period output_port endpoints out} {
    if {![info exists $name]} {
        error "latch_path.tcl: variable $name is not set"
    }
}

# DESIGN
read_liberty $liberty
read_verilog $verilog
link_design $top

# OPEN LATCHES
# GATE and the asynchronous pins are held at 1 by case analysis, as the bench holds them.
# OpenSTA then reads each latch as always open and times its D-to-Q arc like a combinational
# arc, from D's own arrival. A clock on GATE would instead make each D a latch endpoint and
# pass data to Q only by borrowing within the open window of each enable edge, which is not
# the bench. OpenSTA still takes the slew at each Q from the GATE-to-Q tables at GATE's zero
# slew, not from D to Q; on the sky130 latch both give the output stage's slew.
set_case_analysis 1 [get_ports $gate_port]
foreach port $held_ports {
    set_case_analysis 1 [get_ports $port]
}

# LAUNCH
# An input port without an input delay has no arrival, so D is launched by a virtual clock
# at zero with the bench's slew.
create_clock -name data -period $period
set_input_delay 0 -clock data [get_ports $data_port]
set_input_transition $data_slew [get_ports $data_port]
set_load 0 [get_ports $output_port]

# ARRIVALS
foreach endpoint $endpoints {
    set pin [get_pins $endpoint]
    if {[llength $pin] != 1} {
        error "latch_path.tcl: no pin $endpoint in $top"
    }
    foreach edge {rise fall} {
        set file [file join $out "[string map {/ _} $endpoint]_$edge.json"]
        report_checks -unconstrained -path_delay max -from [get_ports $data_port] -${edge}_to $pin -format json > $file
    }
}
