# Made to record signoff's present items for the verdicts tests: the corner ss_100C_1v60 has
# no lib, as a dropped corner has, and sky130_fd_sc_hd__dfrtp_2 is listed but never built.
include = "signoff/sky130.limits.toml"

[[corner]]
name = "ss_125C_1v62"
process = "ss"
vdd = 1.62
temp = 125
lib = ["build/lib/sky130/plain/ss_125C_1v62/*.lib"]

[[corner]]
name = "ss_100C_1v60"
process = "ss"
vdd = 1.6
temp = 100

[library]
cells = ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfrtp_2"]
