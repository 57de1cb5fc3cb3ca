# RESET_B low pulse with CLK high and Q loaded
# At 0.05 pF on Q the slave's storage node is still high when RESET_B releases, and Q's fall
# stalls.
[[pulse]]
kit = "sky130"
netlist = "extracted"
corner = "tt_025C_1v80"
cell = "sky130_fd_sc_hd__dfrtp_1"
pulse = "RESET_B low"
stored = true
clock = true
data = true
slew_ns = 0.0214
load_pf = 0.05

[[pulse]]
kit = "sky130"
netlist = "plain"
corner = "ss_125C_1v62"
cell = "sky130_fd_sc_hd__dfrtp_1"
pulse = "RESET_B low"
stored = true
clock = true
data = true
slew_ns = 0.0214
load_pf = 0.05
