# Performance

We record what the CI sample costs against the specification's 60 minutes on two cores, and what each cell-corner costs in ngspice, so that the release build can be planned.

## CI time

The CI trial run of this landing is `.ci/run` in a fresh clone of commit 19985d6, with an empty HOME and the process held to two cores (`taskset -c 0,1`, so `nproc` gave 2 and every garace command ran with `--jobs 2`). Release parts and refinements ran on the other six cores at the same time. It stopped at the sg13g2 CI configuration, whose rebuilt check compared the fresh file with the sample before it; that file is the committed sample now.

| Stage | Seconds |
|---|---|
| unit: release build and unit tests, crates fetched afresh | 227 |
| sample: both cells characterised on their new grids, replayed and merged | 2,395 |
| second: one recovery point of the sg13g2 file just built in decks of its own | 4 |
| installs before the stages, and signoff on both CI configurations with the faults | 521 |
| whole run up to the stop | 3,147 |

The samples configurations, the mapping, the paths and the pending stages did not run in that trial. Run alone afterwards in the same clone on two cores, `make map paths` took under 90 s. The whole-run time of the landing's final CI run is in its closing note, not here, because this file is part of the commit it tests.

The sample stage grew from 1,686 s to 2,395 s. The sg13g2 characterisation took 2,944 transients and 2,734 s of ngspice CPU against 3,292 and 1,791 s on the earlier grid, and the sky130 one 3,172 and 1,016 s against 4,249 and 792 s. Fewer transients cost more, because the new grids hold more points at large slews, where windows are longer, and each constraint point now has its own wide-margin reference transient. We have not separated those two causes, nor the contention of the six other busy cores.

## Cost per cell-corner

garace prints the transients its ngspice sessions ran and the CPU time of the ngspice processes it reaped, once per command. The figures below are those lines. The machine had eight cores and ran 8 to 16 ngspice processes at once, so the CPU times carry some contention.

### On the grids of the six-round rule

These runs use the push-out reference per point (commit 6c2517d on) and refine to the specification's six rounds with the judging round. Each refinement starts from the kit's base grid.

| Cell-corner | Netlist | Refine | Characterise | Replay | Run |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1, tt_025C_1v80 | extracted | 9,007 transients, 2,651 s, `--jobs 3` | 3,172, 910 s | 818, 276 s | grid at 6c2517d, sample at b0bbc70 with `--jobs 2`, run twice with equal files |
| sky130_fd_sc_hd__dfrtp_1, ss_125C_1v62 | plain | 11,196, 2,886 s, `--jobs 3` | 3,740, 922 s | 859, 273 s | grid at 6c2517d, release part at 83c172d with `--jobs 3` |
| sky130_fd_sc_hd__dfrtp_1, tt_025C_1v80 | extracted | | 3,172, 1,016 s | 818, 206 s | CI trial run at 19985d6 |
| sky130_fd_sc_hd__dfrtp_1, tt_025C_1v80 | plain | 16,444, 5,573 s, `--jobs 2` | 5,151, 1,586 s | 861, 251 s | grid at 6c2517d, release part at 3c0f462 |
| sky130_fd_sc_hd__dfrtp_1, ss_100C_1v60 | extracted | 7,849, 2,310 s, `--jobs 2` | 2,761, 844 s | 863, 331 s | grid at 6c2517d, release part at 3c0f462 |
| sky130_fd_sc_hd__dfrtp_1, ss_100C_1v60 | plain | 8,406, 2,526 s, `--jobs 2` | 2,968, 783 s | 843, 249 s | grid at 6c2517d, release part at 5ba6840 |
| sky130_fd_sc_hd__dfrtp_1, ff_n40C_1v95 | extracted | 8,596, 3,231 s, `--jobs 2` | 2,882, 972 s | 714, 233 s | grid at 6c2517d, release part at 5ba6840 |
| sky130_fd_sc_hd__dfrtp_1, ss_125C_1v62 | extracted | 7,522, 1,936 s, `--jobs 2` | | | grid at 6c2517d |
| sg13g2_dfrbp_2, typ_1p20V_25C | plain | delays and pulses 3,504, 6,473 s, `--jobs 5` | 2,944, 2,734 s | 698, 549 s | grid at 6c2517d, CI trial run at 19985d6 |

The sg13g2 refinement ran in two commands. The first refined recovery and removal with `--jobs 2` and was stopped in the delay tables, so its cost line was never printed. The second refined the delay and pulse tables with `--only delay --only pulse` and five jobs. The plain grid at tt_025C_1v80 is the largest, 45 CLK slews on its CLK-to-Q table, because its delay midpoints kept passing the 0.6 ps split that 30% of the 2 ps floor gives.

A first refinement of the CI sample's grid, with the reference shared by every release slew of one clock slew, asked 1,371 points in one round of the recovery table alone and was stopped. With a reference per point the same table met the split after three rounds and 275 points.

### With the shared push-out reference

These runs came before commit 6c2517d, with three rounds of refinement, and their grids are withdrawn. Every characterisation ran on the committed refined grid with `--jobs 2`, except the CI sample's release part, which ran with `--jobs 4`. The machine had eight cores and ran 10 to 14 ngspice processes at once, so the CPU times carry some contention.

| Cell-corner | Netlist | Characterise | Replay | Refine | Run |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1, tt_025C_1v80 | extracted | 4,249 transients, 822 s | 880, 197 s | 1,801 s, not counted | release part |
| sky130_fd_sc_hd__dfrtp_1, tt_025C_1v80 | extracted | 4,249 transients, 792 s | 878, 192 s | | CI run, two cores |
| sky130_fd_sc_hd__dfrtp_1, tt_025C_1v80 | plain | 4,596, 880 s | 883, 180 s | 1,974 s, not counted | release part |
| sky130_fd_sc_hd__dfrtp_1, ss_100C_1v60 | extracted | 4,679, 801 s | 1,021, 245 s | 11,533, 2,007 s | release part |
| sky130_fd_sc_hd__dfrtp_1, ss_100C_1v60 | plain | 4,308, 750 s | 933, 201 s | 1,826 s, not counted | release part |
| sky130_fd_sc_hd__dfrtp_1, ff_n40C_1v95 | extracted | 3,792, 725 s | 779, 164 s | 8,113, 1,600 s | release part |
| sky130_fd_sc_hd__dfrtp_1, ff_n40C_1v95 | plain | 4,317, 960 s | 746, 146 s | 2,194 s, not counted | release part |
| sky130_fd_sc_hd__dfrtp_1, ss_125C_1v62 | extracted | 4,212, 781 s | 941, 217 s | 10,366, 1,860 s | release part |
| sky130_fd_sc_hd__dfrtp_1, ss_125C_1v62 | plain | 3,402, 626 s | 843, 198 s | committed grid | release part |
| sky130_fd_sc_hd__dfrtp_1, ss_n40C_1v62 | extracted | 4,395, 840 s | 1,040, 251 s | 10,803, 2,008 s | release part |
| sky130_fd_sc_hd__dfrtp_1, tt_085C_1v80 | extracted | 3,618, 678 s | 875, 195 s | 7,958, 1,529 s | release part |
| sky130_fd_sc_hd__dfrtp_1, tt_085C_1v80 | plain | 3,434, 700 s | 795, 178 s | 7,003, 1,497 s | release part |
| sky130_fd_sc_hd__dfrtp_1, ff_125C_1v98 | extracted | 3,638, 685 s | 726, 162 s | 7,869, 1,480 s | release part |
| sky130_fd_sc_hd__dfrtp_1, ff_125C_1v98 | plain | 3,582, 823 s | 717, 150 s | 7,771, 1,815 s | release part |
| sky130_fd_sc_hd__dfrtp_1, ss_n40C_1v62 | plain | 4,535, 855 s | 1,000, 235 s | 10,609, 1,923 s | release part |
| sg13g2_dfrbp_2, typ_1p20V_25C | plain | 3,292, 1,791 s | 737, 449 s | committed grid | CI run, two cores |

The four refinements marked "not counted" ran before garace counted transients. Their figure is the CPU time of the whole `garace refine` process from `/usr/bin/time`, ngspice included.

A release part of one sky130 cell on one netlist at one corner costs 0.7 to 0.9 CPU-hours of ngspice, of which refinement is about two thirds, and signoff's own runs come on top. The sky130 parts took 25 to 40 minutes of wall time each, four to six at a time on eight cores.

## Transient step

The print step of every transient caps ngspice's own time step. `garace step` searched the recovery at three points of each committed grid, one ngspice session, one thread, with the code of commit b1da2bb on this machine.

| Kit, cell, corner | Point (constrained, related ns) | 1 ps | 2 ps | 5 ps | 10 ps | 20 ps | 50 ps |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1, ss_125C_1v62 | 0.01, 0.01 | -153 | -153 | -154 | -154 | | |
| | 1.5, 1.5 | -1 | -1 | -2 | -2 | | |
| | 0.0406, 0.0406 | -155 | -155 | -155 | -155 | | |
| sg13g2_dfrbp_2, typ_1p20V_25C | 0.0186, 0.0186 | 126 | | | 126 | 126 | 131 |
| | 2.5074, 2.5074 | 394 | | | 393 | 393 | 392 |
| | 0.0497, 0.0497 | 125 | | | 125 | 126 | 123 |

Values are recovery in ps on the plain netlist. Both kits keep a 10 ps step, which stays within the 1 ps resolution of the 1 ps step. The architecture asks for less than 0.25 ps of movement, which a 1 ps bisection cannot resolve, so that figure is not measured.

On the extracted netlist we characterised sky130_fd_sc_hd__dfrtp_1 at tt_025C_1v80 on a small grid of its own, CLK 0.19375 to 0.255 ns in five steps by RESET_B 0.875, 1.0 and 1.125 ns, once with the 10 ps step and once with 1 ps (`garace characterise ... --jobs 2` with the code of commit 5113398 and the kit file's step edited, in scratch copies). With the 1 ps step 14 of the 15 recovery values came out 1 ps larger and one 2 ps larger, so the 10 ps step sits on the optimistic side by about one resolution step there. The 1 ps run cost 769 s of ngspice CPU against 132 s for the same 339 transients. Both tables were smooth, within 0.5 ps of a straight line along each axis.

## Refinement

Refinement is the release build's cost and does not run in CI. Its figures stand in the table of cost per cell-corner above. On the grids of the six-round rule it cost 1,900 to 5,600 s of ngspice CPU per sky130 cell-corner, two to four times a characterisation, and the judging round found no point past the gate on any of the eight grids derived.
