# Accuracy

We give here the measured error of every gate and recorded figure of the CI sample. Each figure names the run that made it. The replay, kit, path and signoff figures come from `.ci/run` in a fresh clone of commit 530ffca on two cores; the run at commit 10c9e8c gave the same figures. Other sections name their own runs.

## Replay at unseen points

Replay simulates, in fresh ngspice sessions on a netlist cut afresh from the kit, the point one third into every interval of each axis, the point two thirds into the first and last interval, and the centre of the last cell. It compares each with the table as OpenSTA interpolates it. A pulse width is the largest over its side states, and a delay or slew that of the slowest side state, as in the tables.

| Cell, corner | Points | Kind | Worst error | Limit | Where |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1, ss_125C_1v62 | 212 | constraint | 3.00 ps | 5 ps | RESET_B removal_rising at RESET_B 0.5 ns, CLK 0.0304 ns |
| | | delay | 6.87 ps | 28.9 ps | Q from CLK, cell_fall, at 0.934 ns and 0.0094 pF |
| | | slew | 0.72 ps | 2.0 ps | Q from CLK, rise_transition, at 0.0531 ns and 0.00078 pF |
| sg13g2_dfrbp_2, typ_1p20V_25C | 421 | constraint | 2.00 ps | 5 ps | RESET_B removal_rising at RESET_B 0.703 ns, CLK 0.0393 ns |
| | | delay | 8.13 ps | 36.9 ps | Q_N from RESET_B, cell_rise, at 1.678 ns and 0.078 pF |
| | | slew | 0.72 ps | 2.0 ps | Q from CLK, fall_transition, at 0.446 ns and 0.0029 pF |

The limit of a delay or slew is the larger of 5% and 2 ps of the value replayed. Every point with its error stands in `build/cell/<kit>/plain/<corner>/<cell>.replay.txt` after a run.

### Histograms

Replay writes each arc kind's errors as a share of their limit, in tenths, as a PNG beside the per-cell file and as text. These counts come from `garace replay` at commit 133ec14 on this machine; the worst errors equal the CI run's above.

| Cell | Kind | <0.1 | <0.2 | <0.3 | <0.4 | <0.5 | <0.6 | <0.7 | 0.7 to 1 | past the limit |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | constraint | 44 | 9 | 21 | 0 | 3 | 0 | 1 | 0 | 0 |
| | delay | 57 | 8 | 2 | 0 | 0 | 0 | 0 | 0 | 0 |
| | slew | 57 | 7 | 1 | 2 | 0 | 0 | 0 | 0 | 0 |
| sg13g2_dfrbp_2 | constraint | 59 | 2 | 18 | 1 | 1 | 0 | 0 | 0 | 0 |
| | delay | 155 | 13 | 2 | 0 | 0 | 0 | 0 | 0 | 0 |
| | slew | 155 | 9 | 3 | 3 | 0 | 0 | 0 | 0 | 0 |

Constraint errors come in steps of the 1 ps resolution, a fifth of their limit, which is why they gather in the first and third bins.

### Random draw

`garace replay --seed 1` on sg13g2_dfrbp_2 drew 761 points at random inside the grids, a score and no gate. The worst errors were 1.00 ps for constraints, 4.39 ps against 19.2 ps for delays and 0.93 ps against 2.0 ps for slews.

### Second simulation

A unit test reads the committed sg13g2_dfrbp_2 sample's recovery at RESET_B 0.1 ns and CLK 1.5 ns, between grid points on both axes, and simulates that point in decks of its own with no part of the bench or the search. The cell captures 2 ps past the table's value and does not capture 100 ps short of it. With the axes swapped the table gives a value more than 200 ps away, so a swapped axis fails the test.

### Base grids

On the kits' base grids, before refinement, the same replay missed. sky130_fd_sc_hd__dfrtp_1 missed by 130 ps on the CLK low pulse width and by up to 22 ps on recovery, and sg13g2_dfrbp_2 by 79 ps on the CLK low pulse and 6.8 ps on a Q_N slew against 3.2 ps (runs `garace replay` on this machine before the grids were committed). Refinement is what brings both under the gates.

## Kit tables

signoff compares our delays and slews with the kit's tables at corners the kit ships. Of the CI sample only sg13g2_dfrbp_2 at typ_1p20V_25C is such a corner.

| Figure | Value | Bound | Kind |
|---|---|---|---|
| median error of delays and slews, sg13g2_dfrbp_2, typ_1p20V_25C, plain netlist, 1904 entries | 3.39% | 25% | gate |
| median error of constraints against the kit's tables, same cell and corner | 4.34% | none | recorded figure |

sky130_fd_sc_hd__dfrtp_1 at ss_125C_1v62 is a corner the kit does not ship, so signoff judged no median there.

## Timed paths

`garace paths` times a three-flop chain of each written cell in OpenSTA and in ngspice, at a clock slew on the delay grid and one between grid points.

| Library | Paths | Worst error | Limit |
|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1, ss_125C_1v62 | 8 | 1.17% (clock 0.0268 ns to ff2/D rise) | 10% |
| sg13g2_dfrbp_2, typ_1p20V_25C | 8 | 0.54% (clock 0.1353 ns to ff1/D fall) | 10% |

## Doubled-length fault

We chose the transistor by measurement. `garace step --steps 10 --spice COPY` searched the recovery of sky130_fd_sc_hd__dfrtp_1 at ss_125C_1v62 at three grid points, each time from a copy of the kit netlist with one device at twice its length.

| Device doubled | Role | 0.01, 0.01 ns | 1.5, 1.5 ns | 0.0406, 0.0406 ns |
|---|---|---|---|---|
| none | | -154 | -2 | -155 |
| X22 | RESET_B NMOS of the slave NAND, in series with X11 | -148 | -19 | -149 |
| X26 | RESET_B PMOS of the slave NAND | -146 | 0 | -148 |
| X13 | RESET_B NMOS of the master | -154 | -2 | -155 |
| X15 | RESET_B PMOS of the master | -156 | -1 | -157 |
| X27 | master feedback NMOS above X13 | -156 | -1 | -157 |
| X11 | slave NAND input NMOS, on the clock side | -161 | -57 | -162 |

Values are recovery in ps. X22 moves the recovery furthest of the devices RESET_B drives, by 17 ps at the slow corner of the grid, so the fault doubles its length. The fault writes the damaged copy under `build/fault/`, characterises recovery again from it, and runs replay, which cuts its netlist from the kit afresh. In a copy of the project on this machine that replay failed with 11.00 ps against 5 ps at RESET_B recovery_rising (1.375 ns, 1.25 ns), while delays and slews stayed as in the clean run, and signoff's faults check in the CI run caught it the same way.

## signoff

Both CI configurations ended in SIGNOFF PASS in the same run. signoff's arcs check found every delay and slew within 5% or 2 ps of its own ngspice runs, capacitance and the three leakage states within its factor, and each cell working at its recovery, removal and pulse width and disturbed 30% short of them. Its faults check caught all four planted faults.

| Fault | Caught by |
|---|---|
| recovery and removal swapped, sky130_fd_sc_hd__dfrtp_1 | signoff's arcs check on removal: the table gave -234 ps, where the cell still fails at -222 ps |
| pulse-width reduction taking the smallest value | `cargo test --release --locked pulse_reduce`, which printed `test result: FAILED` |
| X22 at twice its length, sky130_fd_sc_hd__dfrtp_1 | `garace replay`, which failed and named RESET_B recovery_rising |
| clock sense flipped, sg13g2_dfrbp_2 | signoff's liberty check, the arcs' edge against the function |
