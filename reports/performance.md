# Performance

We record what the CI sample costs against the specification's 60 minutes on two cores, and what each cell-corner costs in ngspice, so that the release build can be planned.

## CI time

CI characterises the sky130 sample whole at its 4 ps step, with recovery and removal over both clock histories, and the pulse widths, clock-to-output delays, capacitance and leakage of the sg13g2 sample at its 2 ps step, both under the time-step scheme. With both cuts of this landing and the last the whole sg13g2 cell took 3,539 transients and 6,636 s of ngspice CPU and its replay 1,096 and 1,775 s (commit 99d16b8, three workers), against the 4,600 s that the architecture leaves both CI cells together, of which the sky130 cell takes about 1,600 s. Its recovery, removal and clear arcs therefore stay in the release build. The pending list holds this as `garace:ci:sg13g2_sample`.

The CI trial run of this landing is `.ci/run` in a fresh clone of commit 37a534e, with an empty HOME, `CI=true` and the process held to two cores (`taskset -c 0,1`, so `nproc` gave 2 and every garace command ran with `--jobs 2`), with the rest of the machine idle. It passed, in 5,084 s of `make test`, 85 minutes, past the specification's 60. The sky130 cell's 3,743 transients cost 2,078 s of ngspice CPU and the sg13g2 cell's 641 cost 2,894 s, against 1,754 s and 2,617 s in the previous landing's trial, which shared the machine for its first 40 minutes. This machine (eight cores of a 2.0 GHz Xeon) runs every transient at 1.6 to 1.8 times the CPU of the machine two landings ago (1,144 s for the same sky130 transients). The pending list holds the two-core time as `garace:ci:two_core_time`. The whole-run time of the final run is in the landing's closing note, not here, because this file is part of the commit it tests.

| Stage | This landing's trial, seconds | Previous landing's trial |
|---|---|---|
| unit: release build and unit tests, crates fetched afresh | 256 | 219 |
| sample: both cells characterised on their committed grids, replayed and merged | 3,496 | 3,161 |
| second: four recovery points in decks of their own at 1 ps, and the dfstp_2 and dlrtp_1 netlists | 122 | 87 |
| signoff on the five configurations, with the four faults | 963, of which the sky130 faults 776 and the sg13g2 fault 80 | 917, of which the sky130 faults 747 and the sg13g2 fault 66 |
| map | 2 | 2 |
| paths: the CI cell, the two set-pin samples and the latch sample | 245 | 198 |
| pending | 0 | 0 |

- In the sample stage the sky130 cell cost 3,743 transients and 2,078 s of ngspice CPU and its replay 1,387 and 738 s, and the sg13g2 cell 641 and 2,894 s and its replay 300 and 899 s. The transients equal the previous trial's, and both files equal their committed copies within signoff's rebuilt bound.
- The latch sample's second-simulation point took 34 s of this trial. Its path run took 39 s on two workers at commit 256c7d2, and its signoff items are not timed apart from the other extracted samples'.
- With the pulse widths searched at the pulse loads, `.ci/run` in a fresh clone of commit e1ab3be passed in 3,026 s on eight cores, which it shared with up to twelve other ngspice processes: unit 55 s, sample 2,375 s, second 55 s, signoff 449 s, map 0 s and paths 83 s. The sample stage cost 7,700 s of ngspice CPU (the sky130 cell 1,267 s and its replay 821 s, the narrowed sg13g2 cell 2,794 s and its replay 2,818 s), so on two cores it alone needs at least 64 minutes. The same run in a fresh clone of commit 205c880, held to two cores with `taskset -c 0,1` while the rest of the machine stood idle, passed in 4,469 s, 74 minutes, past the specification's 60: unit 140 s, sample 3,753 s, second 55 s, signoff 410 s, map 1 s and paths 107 s. Its sample stage cost 1,155 s of ngspice CPU for the sky130 cell and 829 s for its replay, and 2,766 s and 2,592 s for the narrowed sg13g2 cell and its replay.

## Profile

We profiled both CI cells before cutting anything, so each cut can be measured against the same figures. The search and the bench are those of this landing, with both clock histories.

### Cost by family

Each worker books the ngspice CPU and the transients of its session to the family of the task it runs. A session restart inside a task counts in that task's family, and each session's first load is a line of its own. The sky130 cell ran at commit e950005 with two workers, characterisation and replay, in a build folder of its own while a refinement used the other cores. Its file equals the committed CI sample less the run line. The sg13g2 cell is the whole committed sample of this landing, characterised and replayed at commit 7b774dd with eight workers while up to eight other ngspice processes ran.

| Family | sky130 points | Transients a point | ngspice CPU | Share | sg13g2 points | Transients a point | ngspice CPU | Share |
|---|---|---|---|---|---|---|---|---|
| recovery, clock at rest | 117 | 11.03 | 409 s | 13% | 132 | 9.12 | 2,211 s | 13% |
| recovery, clock pulse | 117 | 10.79 | 552 s | 17% | 132 | 9.08 | 2,684 s | 16% |
| removal, clock at rest | 144 | 9.24 | 409 s | 13% | 120 | 7.87 | 1,728 s | 10% |
| removal, clock pulse | 144 | 8.69 | 479 s | 15% | 120 | 7.86 | 1,971 s | 12% |
| pulse | 68 | 5.56 | 195 s | 6% | 54 | 4.59 | 687 s | 4% |
| delay | 716 | 1.00 | 570 s | 18% | 830 | 1.04 | 5,010 s | 30% |
| capacitance and leakage | 10 | 1.00 | 1 s | 0% | 10 | 1.00 | 6 s | 0% |
| session start |  |  | 15 s | 0% |  |  | 2 s | 0% |
| replay, recovery, clock at rest | 25 | 7.76 | 45 s | 1% | 26 | 6.96 | 293 s | 2% |
| replay, recovery, clock pulse | 25 | 7.00 | 57 s | 2% | 26 | 7.00 | 378 s | 2% |
| replay, removal, clock at rest | 27 | 6.00 | 42 s | 1% | 25 | 6.00 | 182 s | 1% |
| replay, removal, clock pulse | 27 | 11.44 | 112 s | 4% | 25 | 6.00 | 226 s | 1% |
| replay, pulse | 76 | 5.03 | 183 s | 6% | 62 | 4.00 | 508 s | 3% |
| replay, delay | 131 | 1.00 | 88 s | 3% | 139 | 1.02 | 989 s | 6% |
| replay, session start |  |  | 19 s | 1% |  |  | 2 s | 0% |

- The families sum to 3,176 s on sky130 and 16,877 s on sg13g2. The run lines, which count every process the commands reaped, gave 3,218 s (2,664 and 554) and 16,913 s (14,328 and 2,585). The 36 to 42 s between them are booked to no task, such as the Magic extraction on sky130.
- Recovery and removal over both histories are 58% of the sky130 cost and 51% of the sg13g2 cost, at 7.9 to 11.0 transients a point. Delay is one transient a point but the largest single family on sg13g2, 30%, at 5.8 s a transient, because its windows run 14 to 17 ns at the 2 ps cap (below).
- Replay is 17% and 15%. Its constraint points cost 6 to 11 transients each, since each starts from the table's value with the 16 ps bracket.

### One transient of each family

`garace profile` runs one typical transient of each family in one session at the middle of the grid, recovery and removal near their boundary in both clock histories, and writes Q at every time point ngspice accepted. It splits the window into the lead-in (from the operating point to the start of the first measured edge, the history pulse included), the edges and Q's transition (to the later of the last measured ramp's end and Q's last entry into 10% of its final rail), and the settle tail (to the window's end). The runs below used the code of commit 4a08dec, the sky130 cell on its extracted netlist and the sg13g2 cell on the kit's base grid, since its committed grid then held no recovery or removal vectors. Each span is given as simulated ns and time steps.

| Kit | Step | Lead-in | Edges and Q | Settle tail | CPU |
|---|---|---|---|---|---|
| sky130 | recovery, clock at rest, -199 ps | 0.917 ns, 235 | 0.930 ns, 241 | 2.000 ns, 504 | 0.29 s |
| | recovery, clock pulse, -191 ps | 2.450 ns, 631 | 0.922 ns, 238 | 2.000 ns, 504 | 0.32 s |
| | removal, clock at rest, 505 ps | 0.917 ns, 235 | 1.338 ns, 344 | 2.000 ns, 503 | 0.32 s |
| | removal, clock pulse, 423 ps | 2.450 ns, 631 | 1.256 ns, 324 | 2.000 ns, 503 | 0.38 s |
| | pulse, CLK high, 127.7 ps | 6.564 ns, 1,672 | 0.385 ns, 104 | 1.870 ns, 469 | 0.64 s |
| | delay, CLK to Q, a 1 then a 0 | 4.537 ns, 1,152 | 9.843 ns, 2,480 | 2.070 ns, 522 | 1.22 s |
| | delay, RESET_B to Q | 7.250 ns, 1,843 | 0.580 ns, 150 | 2.019 ns, 506 | 0.81 s |
| | capacitance, CLK | 2.083 ns, 534 | 1.333 ns, 342 | 1.000 ns, 254 | 0.37 s |
| sg13g2 | recovery, clock at rest, 283 ps | 1.552 ns, 783 | 2.388 ns, 1,202 | 2.000 ns, 1,003 | 1.76 s |
| | recovery, clock pulse, 283 ps | 3.115 ns, 1,575 | 2.388 ns, 1,202 | 2.000 ns, 1,003 | 2.50 s |
| | removal, clock at rest, -270 ps | 1.552 ns, 783 | 2.375 ns, 1,196 | 2.000 ns, 1,003 | 2.10 s |
| | removal, clock pulse, -270 ps | 3.115 ns, 1,575 | 2.375 ns, 1,193 | 2.000 ns, 1,000 | 2.02 s |
| | pulse, CLK high, 501.8 ps | 6.751 ns, 3,407 | 1.004 ns, 508 | 2.000 ns, 1,003 | 3.48 s |
| | delay, CLK to Q, a 1 then a 0 | 5.020 ns, 2,529 | 9.416 ns, 4,730 | 2.364 ns, 1,185 | 5.62 s |
| | delay, RESET_B to Q | 10.648 ns, 5,355 | 0.935 ns, 473 | 2.810 ns, 1,406 | 5.03 s |
| | capacitance, CLK | 2.083 ns, 1,055 | 1.333 ns, 674 | 1.000 ns, 504 | 1.54 s |

- ngspice ran every span at its cap, a mean step of 3.86 to 3.99 ps on sky130 and 1.97 to 2.00 ps on sg13g2, so the time steps follow the simulated time. The quiet spans pay as much a ns as the edges.
- The lead-in and the settle tail hold 75% of a sky130 recovery transient's time steps with the clock at rest and 83% with the clock pulse, and 60% and 68% on sg13g2. In the pulse-width and delay transients the side state's preamble is most of the lead-in (6.6 to 10.6 ns).
- The clock-to-Q delay step's middle span holds both captures and the settle between them.
- The leakage step takes 85 to 87 time steps over 1 ms, at 0.04 and 0.15 s, and is left out of the table.
- Both pulse steps sat at the pulse floor, the full ramp, at the middle slew, so they show a floor step rather than a race.
- The step CPU is one reading each, in 10 ms ticks, with seven other ngspice processes on the machine. Two runs of the profile gave the same time steps and CPU up to 40% apart.

### The latch

sky130_fd_sc_hd__dlrtp_1 at tt_025C_1v80 on the extracted netlist, its grid refined from the kit's base grid with the code of commit a9bd134 and six workers in 14 minutes, and the sample characterised and replayed at commit 2169a3a with six workers. Two to four other runs shared the eight cores throughout.

| Family | Refine | Characterise | Replay |
|---|---|---|---|
| recovery, clock at rest | 1,721 transients, 645 s, 4.82 a point | 518, 185 s, 5.23 a point | 105, 39 s, 4.57 a point |
| recovery, clock pulse | 1,718, 686 s, 4.81 | 519, 202 s, 5.24 | 96, 38 s, 4.17 |
| removal, clock at rest | 1,401, 437 s, 3.92 | 397, 112 s, 4.01 | 76, 23 s, 3.30 |
| removal, clock pulse | 1,407, 508 s, 3.94 | 403, 129 s, 4.07 | 104, 36 s, 4.52 |
| pulse | 261, 86 s, 5.02 | 132, 37 s, 4.71 | 126, 46 s, 3.94 |
| delay, GATE and D to output | 589, 296 s, 1.62 | 171, 80 s, 1.63 | 54, 31 s, 1.64 |
| asynchronous delay | 1,033, 439 s, 1.07 | 290, 122 s, 1.07 | 65, 29 s, 1.03 |
| capacitance and leakage | | 9, 1 s | |
| session start | 48 s | 53 s | 62 s |
| whole | 8,130 transients, 3,190 s | 2,439, 935 s, 4.4 min | 626, 309 s, 0.9 min |

- `garace history` took 93 transients and 64 s with two workers.
- Refinement cost 3.4 times the characterisation's CPU. Its judging round found no point past the gate and one over the split, a cell centre of the removal table at 2.00 ps against the 1.5 ps split, which stands in the pending list as `garace:grid:sky130_fd_sc_hd__dlrtp_1/extracted/tt_025C_1v80`.
- Recovery and removal met the split after four and three rounds, the GATE-to-Q and clear tables after one round, D to Q on the kit's own index, and the pulse tables after one and two rounds with the floor crossings as grid points of their own.

### Under the time-step scheme

The same profile at commit 1b81f88, with the scheme (Cuts, below), on the committed grids of this landing. The sky130 steps sit at the same points as above. The sg13g2 steps sit at other points, since the run above used the kit's base grid. Each span is given as simulated ns and time steps, and the largest step counts only steps inside the scheme's spans.

| Kit | Step | Lead-in | Edges and Q | Settle tail | Largest step in the spans | CPU |
|---|---|---|---|---|---|---|
| sky130 | recovery, clock at rest, -199 ps | 0.917 ns, 54 | 0.930 ns, 587 | 2.000 ns, 295 | 3.82 ps | 0.17 s |
| | recovery, clock pulse, -191 ps | 2.450 ns, 157 | 0.922 ns, 582 | 2.000 ns, 286 | 3.82 ps | 0.15 s |
| | removal, clock at rest, 505 ps | 0.917 ns, 54 | 1.338 ns, 830 | 2.000 ns, 286 | 3.84 ps | 0.18 s |
| | removal, clock pulse, 423 ps | 2.450 ns, 157 | 1.256 ns, 791 | 2.000 ns, 290 | 3.83 ps | 0.19 s |
| | pulse, CLK high, 127.7 ps | 6.564 ns, 362 | 0.385 ns, 244 | 1.870 ns, 196 | 3.80 ps | 0.13 s |
| | delay, CLK to Q, a 1 then a 0 | 4.537 ns, 249 | 9.843 ns, 2,736 | 2.070 ns, 296 | 3.74 ps | 0.63 s |
| | delay, RESET_B to Q | 7.250 ns, 398 | 0.580 ns, 363 | 2.019 ns, 243 | 3.69 ps | 0.17 s |
| sg13g2 | recovery, clock at rest, 237 ps | 1.086 ns, 65 | 1.253 ns, 1,555 | 2.000 ns, 476 | 1.92 ps | 0.96 s |
| | recovery, clock pulse, 238 ps | 2.648 ns, 155 | 1.254 ns, 1,568 | 2.000 ns, 478 | 1.88 ps | 0.83 s |
| | removal, clock at rest, -252 ps | 1.241 ns, 73 | 1.483 ns, 1,834 | 2.000 ns, 484 | 1.90 ps | 0.87 s |
| | removal, clock pulse, -253 ps | 2.803 ns, 163 | 1.483 ns, 1,848 | 2.000 ns, 479 | 1.88 ps | 1.36 s |
| | pulse, CLK high, 501.8 ps | 6.751 ns, 373 | 1.004 ns, 1,233 | 2.000 ns, 479 | 1.92 ps | 1.06 s |
| | delay, CLK to Q, a 1 then a 0 | 5.020 ns, 276 | 9.416 ns, 4,711 | 2.364 ns, 603 | 1.90 ps | 3.00 s |
| | delay, RESET_B to Q | 10.648 ns, 567 | 0.935 ns, 1,156 | 2.810 ns, 637 | 1.90 ps | 1.35 s |

- The part of the window before the first measured edge now costs a few dozen time steps a ns. The time steps across the edges and Q's transition roughly double, because ngspice restarts after every breakpoint there, so a sky130 recovery step falls only from 980 to 936 time steps, while a pulse step falls from 2,245 to 802 and a RESET_B to Q step from 2,499 to 1,004.
- The CLK to Q step keeps most of its time steps, since its two spans cover the clock's ramps (1.6 ns at the 0.95 ns slew here) and Q's answer at each capture.
- The capacitance step keeps the kit's cap across its window and took the same time steps as before, and the leakage step is unchanged.

## Cuts

Each cut of the architecture's budget is accepted once, by building the recovery and removal tables of both CI cells with and without it, in both clock histories, and comparing every entry against the 1 ps resolution. Delay, slew, pulse, capacitance and leakage tasks are not touched by a search cut, and `[[rebuilt]]` in CI compares the whole sky130 file with its committed copy.

### Three-neighbour prediction

Each clock history's table is one task, searched row by row in one worker. A point whose upper, left and upper-left neighbours are done starts from upper plus left less upper-left with a 2 ps bracket, and any other point from its nearest finished neighbour with 16 ps. The table tasks go first in the list, so the other tasks fill the free workers.

| Cell | Build | Transients | ngspice CPU | Transients a point, recovery at rest, pulse | Removal at rest, pulse | Largest move |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1, tt_025C_1v80, extracted | without, commit fb17f4a | 5,144 | 1,723 s | 11.03, 10.79 | 9.24, 8.69 | |
| | with, the cut's own commit before its rebase onto 7b774dd | 2,521 | 821 s | 5.72, 5.75 | 4.04, 4.08 | none, both tables equal to the byte |
| sg13g2_dfrbp_2, typ_1p20V_25C, plain | without, the committed sample at commit 7b774dd | 4,289 | 8,594 s | 9.12, 9.08 | 7.87, 7.86 | |
| | with, commit 460662e | 2,454 | 4,794 s | 5.64, 5.42 | 4.22, 4.06 | none, all 252 entries equal |

- The sky130 builds ran `garace characterise --families recovery,removal --jobs 1`, one after the other while a refinement used the other cores. The sg13g2 build with the cut ran `--families recovery,removal --jobs 4` beside the sample build, and the figures without it are the recovery and removal lines of that sample's whole run. The CPU of the two sg13g2 builds therefore carries different contention, and the transients are the figure to compare.
- The CI trial run of this landing built the whole sky130 cell with the cut and two workers: 3,616 transients and 1,243 s of ngspice CPU against 6,239 and 2,323 s in the previous landing's trial, with the same transients a point as above, and a file equal to the committed sample less the run line.
- The cut halves the transients a point of both kits. Both searches step on whole picoseconds from whole-picosecond starts, so where the criterion is monotone in the separation they end on the same passing point.

### Time-step scheme

ngspice holds the kit file's cap (sky130 4 ps, sg13g2 2 ps) only across the spans where a measured input edge moves and Q answers, and takes up to 20 ps elsewhere. Two zero-volt pulse sources of the cell deck place a breakpoint every 1.8 caps across each span. A span runs from the start of the first measured edge to the end of the last one plus Q's response, 0.3 ns and 5 ns per pF of load; a delay step has one span per captured edge. A crossing that the step measures on Q must lie 50 ps inside its span, or the span is carried to the crossing plus the response and the step runs again; a second miss runs it at the cap across the whole window. The preambles, the history pulse, the data change between the two captures of a clock-to-Q step and the settle tails run at the loose step. Capacitance and leakage steps keep the kit's cap.

ngspice restarts at first order after each breakpoint with a tenth of the spacing or less and doubles its step from there, so a span costs about twice the time steps a ns that the plain cap does, and the scheme pays where the spans are a small share of the window. The largest step inside a span stayed under the cap in every profiled transient, 3.69 to 3.84 ps on sky130 and 1.88 to 1.92 ps on sg13g2, against 0.512 of the spacing in a scratch ngspice probe of an sg13g2 CLK to Q transient, which set the spacing at 1.8 caps. `scheme_span_holds_the_kit_cap_on_a_recorded_transient` checks one recorded sky130 recovery transient.

`garace step --loose 20,50` judged the scheme at the kit's step on both kits, at the CI sample's corner and at the slowest corner of each kit, with the code of commit 99d16b8, one session each. Every boundary is searched again from the 1 ps boundary under each setting, and Q's crossing is simulated at the 1 ps boundary's passing end (removal has none there, since Q keeps its value). Worst crossing shift in ps over the recovery points at rest, the recovery point after a clock pulse and the CLK high pulse, and the largest boundary shift:

| Kit, corner, netlist | Kit's cap across the window | Spans, 20 ps outside | Spans, 50 ps outside |
|---|---|---|---|
| sky130, tt_025C_1v80, extracted | 0.158, boundary 1 ps (removal after a clock pulse) | 0.047, boundary 1 ps (the same) | 0.164, boundaries equal |
| sky130, ss_n40C_1v62, plain | 0.178, boundaries equal | 0.067, boundaries equal | 0.067, boundaries equal |
| sg13g2, typ_1p20V_25C, plain | 0.097, boundaries equal | 0.082, boundaries equal | 0.391 (CLK high pulse), boundaries equal |
| sg13g2, slow_1p08V_m40C, plain | 0.272 (recovery at 2.507 ns slews), boundaries equal | 0.137, boundaries equal | 0.155, boundaries equal |

- A loose step of 20 ps meets the criterion at all 28 points, and the kit files take it with the worst shifts, 0.067 ps on sky130 and 0.137 ps on sg13g2. 50 ps misses on the sg13g2 CLK high pulse. The same study run from the working tree that became commit 99d16b8, with 100 ps as well, moved the recovery and removal boundaries after a clock pulse by 1 and 2 ps at 100 ps on both sky130 corners, so the state the history pulse leaves needs more than the loosest step's accuracy.
- The kit's own 2 ps cap misses the criterion at sg13g2's slowest corner, 0.272 ps at the recovery point with 2.507 ns slews, where the scheme's spans give 0.137 ps. Inside a span the steps stay under the cap and average under half of it, so the scheme is the more accurate of the two there. The release parts at that corner have not run.
- At slow_1p08V_m40C the scheme ran 39 transients where the cap ran 27: Q answers later than the 0.3 ns response at the slow corner's 2.5 ns slews, so twelve steps ran again with a wider span.

The study's ngspice CPU for the same steps, at the kit's cap and with the spans at 20 ps: sky130 8.0 and 5.8 s at tt_025C_1v80 and 6.5 and 5.4 s at ss_n40C_1v62, sg13g2 51.1 and 32.5 s at typ_1p20V_25C, and 48.5 s for 27 transients against 52.3 s for 39 at slow_1p08V_m40C.

We accepted the scheme by building the CI sky130 cell, the sky130 sample at ss_125C_1v62 and the whole sg13g2 cell with it, from commit 99d16b8, and comparing every table entry with the committed samples built without it (`garace diff`). Each build searched recovery and removal in both clock histories, with two workers on sky130 and three on sg13g2, while the other builds and the step studies shared the eight cores. The samples hold the larger history at each entry, and the line that names the binding history of each table moved by at most three entries.

| Cell, corner, netlist | Built without it | Constraints moved, largest | Delays moved, largest | Slews moved, largest |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1, tt_025C_1v80, extracted | commit dfffe5f | 9 of 286, 1.000 ps | 425 of 431, 0.132 ps | 396 of 431, 0.213 ps |
| sky130_fd_sc_hd__dfrtp_1, ss_125C_1v62, plain | commit dfffe5f | 16 of 314, 1.000 ps | 265 of 272, 0.174 ps | 257 of 272, 0.229 ps |
| sg13g2_dfrbp_2, typ_1p20V_25C, plain | commit 7b774dd | 5 of 272, 1.000 ps | 1,762 of 1,780, 0.050 ps | 1,398 of 1,780, 0.060 ps |

- The samples without it were built before the three-neighbour prediction, which left every recovery and removal entry equal (above), so the moves are the scheme's.
- Every constraint lies within the resolution and every delay and slew within 0.25 ps, so the scheme is accepted, and the three builds are the committed samples of this landing. The largest sky130 slew moves, 0.213 and 0.229 ps, come nearest the bound.
- The narrowed sg13g2 copy that CI builds, made at commit 712ebe7 with two workers, equals the whole build at all 3,140 entries it holds (`garace diff --narrowed`).
- The costs of these builds are under Cost per cell-corner.

### Interpolated start for refinement, judging and replay

A refinement point after the base grid starts from the value that the table finished before it interpolates there, with the 2 ps bracket and both ends simulated. Each refinement point carries the binding value and then each clock history's own value (each side state's own width for pulses), and each history's search starts from its own interpolation, while only the binding value is judged. The base grid has no finished table and starts from 0 ps with 16 ps. A replay point starts each history and each side state from the value the written table interpolates there, with 2 ps, since the Liberty table holds only the binding value. Pulse searches start no lower than the full ramp.

We accepted it on the recovery table of sky130_fd_sc_hd__dfrtp_1 at tt_025C_1v80 (extracted) and on the replay of that cell, with the code of commit 1bbefb0 and without it at commit 17bebf6 (the same tree before the cut, which starts each refinement point from the nearest simulated value and each replay point from the interpolated value with 16 ps). Both ran from a copy of the repository, so no committed grid changed.

- Refinement ran `garace refine --kit sky130 --corner tt_025C_1v80 --netlist extracted --cell sky130_fd_sc_hd__dfrtp_1 --only recovery --rounds 1 --jobs 1` once per round, each run resuming from the grid file's progress record. Round 0 (the kit's 3 by 3 base grid) ran once with the cut. Each later round ran with and without the cut from the same record of the round before, made with the cut, with each history's values dropped from the copy given to the build without it.
- Replay ran `garace replay --kit sky130 --corner tt_025C_1v80 --netlist extracted --cell sky130_fd_sc_hd__dfrtp_1`, with two workers with the cut and one without, on one per-cell file that commit 1bbefb0 characterised on the committed grid with two workers (3,743 transients, 1,826 s of ngspice CPU). That file equals the committed sample less the run line.

| Run | Points | Transients a point with, clock at rest, clock pulse | Without | Transients with, without | ngspice CPU with, without | Largest difference |
|---|---|---|---|---|---|---|
| Refinement round 1 (3 by 3 to 5 by 5) | 16 | 9.12, 10.00 | 11.50, 11.94 | 306, 375 | 159 s, 173 s | 0.500 ps, 10 of 16 moved |
| Refinement round 2 (5 by 5 to 9 by 8) | 52 | 6.19, 6.87 | 9.94, 9.96 | 679, 1,035 | 378 s, 517 s | 0.875 ps, 47 of 52 moved |
| Replay, recovery | 25 | 8.44, 4.60 | 7.76, 7.00 | 326, 369 | 130 s, 163 s | none |
| Replay, removal | 27 | 3.04, 14.52 | 6.00, 11.74 | 474, 479 | 196 s, 234 s | none |
| Replay, pulse widths over their side states | 76 searches, 28 points | 5.83 | 5.46 | 443, 415 | 169 s, 199 s | 0.500 ps, 14 of 28 moved |

- Both rounds split the same intervals with and without the cut, and every refinement value lies within the 1 ps resolution of the other build's. The replay values are compared as the replay report prints them, in steps of 0.1 ps; the recovery and removal values are equal, and the 80 delays and slews, which no search sets, are equal too. Both replays pass with the same worst errors (constraint 2.00 ps, delay 3.77 ps, slew 1.43 ps).
- Round 0 cost 236 transients, 13.22 and 13.00 a point, since the base grid starts cold. Refinement saved a fifth of the transients in round 1, where the 3 by 3 grid interpolates its midpoints poorly, and a third in round 2. The whole replay went from 1,407 to 1,387 transients (698 s and 599 s of ngspice CPU, at one and two workers).
- In replay the cut pays only for the side state that binds. Recovery binds on the clock pulse (97 of 117 entries) and removal on the clock at rest (144 of 144, 144 ps above the pulse at the largest entry), and the other state, started 2 ps around a value it lies well below, widens on every point: 8.44 against 7.76 a point for recovery at rest, 14.52 against 11.74 for removal after a clock pulse. Pulse widths lose the same way, since each side state used to walk from its own previous width. A model that kept each history's and each side state's own table would let replay start each from its own value, as refinement now does; that model change has not been built.
- The CPU figures carry different contention (other sessions shared the eight cores, and the replays ran at different worker counts), so the transients are the figure to compare.

### Tried and not landed

- Interpolated steps on the push-out margin (regula falsi with the Illinois rule, halving where pass-fail sets the value or a step has no margin) were built on the branch `search-cuts` (commit ff74b65) and measured there like the prediction. After the prediction they saved about 0.5 transients a recovery point (sky130 5.72 and 5.75 to 5.22 and 5.23, sg13g2 5.64 and 5.42 to 5.42 and 5.38) and nothing on removal, which keeps halving. Recovery values moved by up to 0.85 ps on sky130 and 0.90 ps on sg13g2, within the resolution but off whole picoseconds. It has not landed, since its acceptance builds ran before the time-step scheme, and the two together would need a build with each cut alone.
- A session restart count of 2,000 steps in place of 500: the memory test run over 2,000 steps of its RC deck saw ngspice's resident memory grow from 12.9 MB after ten steps to 24.3 MB (the test's count and bound raised in the working tree, then put back). Memory does not stay flat over 2,000 steps, so the count stays at 500.
- Shorter windows are not built. Under the scheme the part of the window before the first measured edge runs at the loose step and costs 54 to 398 time steps on sky130 and 65 to 567 on sg13g2 in the profiled transients (Profile, above), and the settle time past the spans about 90, so an earlier first edge, shorter preambles or a window that ends once decided would save under a tenth of a transient's time steps.

## Cost per cell-corner

garace prints the transients its ngspice sessions ran and the CPU time of the ngspice processes it reaped, once per command. The figures below are those lines. The machine had eight cores and ran 8 to 16 ngspice processes at once, so the CPU times carry some contention.

### At the pulse loads

Each pulse width is searched at every load of the kit's clock-to-output index (README, Flow step 5), seven loads on every kit. A later load first runs the widest pulse found so far, so a width that holds there costs one transient.

The committed grids had their pulse tables split again and judged at those loads with `garace refine --only pulse --from-grid` at commit a4f188a. Recovery, removal and delay tables were carried over unchanged.

| Grid | Netlist | Transients | ngspice CPU |
|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1, tt_025C_1v80 | extracted | 3,266 | 651 s |
| sky130_fd_sc_hd__dfrtp_1, ss_100C_1v60 | extracted | 5,417 | 1,100 s |
| sky130_fd_sc_hd__dfrtp_1, ss_125C_1v62 | extracted | 4,557 | 923 s |
| sky130_fd_sc_hd__dfrtp_1, ff_n40C_1v95 | extracted | 2,019 | 415 s |
| sky130_fd_sc_hd__dfrtp_1, tt_025C_1v80 | plain | 2,513 | 486 s |
| sky130_fd_sc_hd__dfrtp_1, ss_100C_1v60 | plain | 4,142 | 793 s |
| sky130_fd_sc_hd__dfrtp_1, ss_125C_1v62 | plain | 4,226 | 809 s |
| sky130_fd_sc_hd__dfstp_2, tt_025C_1v80 | extracted | 2,678 | 735 s |
| sky130_fd_sc_hd__dfbbp_1, tt_025C_1v80 | extracted | 4,308 | 1,363 s |
| sky130_fd_sc_hd__dlrtp_1, tt_025C_1v80 | extracted | 1,549 | 213 s |
| sg13g2_dfrbp_2, typ_1p20V_25C | plain | 1,718 | 2,926 s |

The samples built on those grids:

| Cell-corner | Netlist | Characterise | Of it, pulse | Replay | Run |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1, tt_025C_1v80, CI sample | extracted | 5,045 transients, 1,002 s | 1,701, 371 s | 2,782, 568 s | commit a57ea9a, three workers |
| sky130_fd_sc_hd__dfrtp_1, ss_125C_1v62, committed sample | plain | 5,899, 1,149 s | not recorded | 3,201, 633 s | commit a57ea9a, two workers |
| sky130_fd_sc_hd__dfrtp_1, ss_125C_1v62, the same again | plain | 5,899, 1,441 s | 2,117, 571 s | 3,645, 965 s | commit e1ab3be, two workers |
| sky130_fd_sc_hd__dfstp_2, tt_025C_1v80, committed sample | extracted | 3,828, 1,183 s | 1,469, 537 s | 2,448, 909 s | commit e1ab3be, two workers |
| sky130_fd_sc_hd__dfbbp_1, tt_025C_1v80, committed sample | extracted | 8,768, 3,191 s | 2,353, 1,051 s | 4,519, 1,844 s | commit e1ab3be, three workers |
| sky130_fd_sc_hd__dlrtp_1, tt_025C_1v80, committed sample | extracted | 3,100, 537 s | 793, 143 s | 1,475, 279 s | commit e1ab3be, two workers |
| sg13g2_dfrbp_2, typ_1p20V_25C, whole committed sample | plain | 4,262, 6,531 s | 960, 2,006 s | 1,751, 3,547 s | commit e1ab3be, three workers |
| sg13g2_dfrbp_2, typ_1p20V_25C, CI sample | plain | 1,364, 2,783 s | 960, 1,892 s | 1,246, 2,682 s | commit effbdae, eight workers |

- The pulse family is a quarter to two fifths of a sky130 cell's transients and 70% of the narrowed sg13g2 CI sample's. In the whole sg13g2 cell it is a fifth of the transients and almost a third of the CPU.
- The runs at commit e1ab3be shared the eight cores with a fresh-clone CI run and with each other, up to twenty ngspice processes at once. The ss_125C_1v62 file equals the one built at commit a57ea9a less its run line. The replays at commit e1ab3be take the ends of the load range as well, so they run more transients than the replays at a57ea9a.
- Replay takes every pulse at both ends of the seven loads and at the midpoint of each of their six intervals, eight loads in all, in every side state, and a later load is searched wherever the widest pulse so far fails there. On the narrowed sg13g2 sample it costs as much as the characterisation.
- The CI samples with their replays cost more than the 4,600 s of ngspice CPU that the architecture leaves both (CI time, above). The pending list holds the two-core time.

### The scan flop

sg13g2_sdfbbp_1 at typ_1p20V_25C on the plain netlist. Each recovery and removal point is four searches, both clock histories at SCE 0 and at SCE 1, and the pulse, clock delay, clear and preset side states double with the two SCE levels. The cell is not built yet, and these are the runs made for it so far.

#### Estimate before the long runs

`garace refine --only recovery --rounds 2 --jobs 7` at commit 6fb461d refined RESET_B recovery_rising through the kit's 4 by 4 base grid and its first splitting round, which split every interval of both axes into a 7 by 7 grid. It took 26 minutes on seven workers while one to three other ngspice processes ran. The family lines give each SCE level and history apart, so each row is one table of one pin in one SCE state and one history.

| Family | Points | Transients | ngspice CPU | Transients a point | CPU a point |
|---|---|---|---|---|---|
| recovery, clock at rest, scan enable 0 | 49 | 486 | 2,348 s | 9.92 | 47.9 s |
| recovery, clock at rest, scan enable 1 | 49 | 486 | 2,384 s | 9.92 | 48.7 s |
| recovery, clock pulse, scan enable 0 | 49 | 487 | 2,423 s | 9.94 | 49.4 s |
| recovery, clock pulse, scan enable 1 | 49 | 487 | 2,424 s | 9.94 | 49.5 s |
| whole run | 196 | 1,946 | 9,593 s | 9.93 | 48.9 s |

`garace characterise --families recovery --jobs 2` from commit 68ebda3 then characterised RESET_B recovery on those 7 by 7 vectors and SET_B recovery on the kit's 4 by 4 base grid, in a build folder whose grid file named only the RESET_B table, with the cell's committed grid file taken out of the working copy. It ran with two workers while six to nine other ngspice processes shared the machine. The command stopped on its replay's miss before it printed its cost line, so these figures come from the session logs (transients) and from the CPU of the ngspice processes the command had reaped when characterisation ended.

- Characterisation simulated 2,147 transients. 38 of them were capacitance, leakage, both pins asserted and the captures, so the recovery searches took about 2,109 transients for 260 point-conditions, 8.1 a point. The reaped ngspice CPU was 10,028 s, about 38 s a point-condition.
- Its replay simulated 909 transients for 28 points at four conditions, 8.1 a point. Its CPU was not recorded. Since then characterise prints its cost line before it fails on a replay miss.
- The replay missed, as a grid one round from the kit's may. RESET_B missed by up to 8 ps at [2.0926, 0.1016] and SET_B, on the base grid, by up to 40 ps at [1.0141, 0.3504], against 5 ps.

From these figures we estimate the whole cell as follows.

- A transient of this cell's recovery search costs 4.9 s, about 1.5 to 1.7 times what sg13g2_dfrbp_2's cost when its 1.84 s on the machine of its landing is scaled by this machine's 1.6 to 1.8.
- If each of the four constraint tables ends near the size of sg13g2_dfrbp_2's refined recovery and removal tables (11 by 12 and 12 by 10 points), each table simulates its own points and the judging round's midpoints and cell centres, 440 to 480 points, before the midpoints of splitting rounds that split nothing. At 49 s a point in each of four conditions, recovery and removal refinement comes to at least 4 × 4 × 460 × 49 s, about 360,000 s, 14 hours of ngspice on seven workers. The design review's figure, four times the 31,000 s of sg13g2_dfrbp_2, scaled by this machine and by the cell's cost a transient, gives 300,000 to 380,000 s.
- Characterisation of the four constraint tables on grids of about 130 points, at 38 s a point in each condition, adds about 80,000 s, and their replay about 15,000 s at 8 transients a point.
- The delay and pulse groups are measured whole below, 28,663 s of refinement. With their characterisation and replay the whole cell comes to about 500,000 s of ngspice CPU, some 20 hours on seven workers, so its build spans several working sessions.
- SCE 0 and SCE 1 gave the same boundary at `garace history`'s check point on every arc (the accuracy report, The scan flop), but every state is still searched, so the estimate holds no cut for it.

#### Delay and pulse refinement

`garace refine --only delay,pulse --jobs 6` at commit 68ebda3 refined the delay and pulse groups from the kit's base grids in 97 minutes on six workers, while two to five other ngspice processes ran. The recovery progress of the estimate waited in the same grid file and was carried along.

| Family | Points | Transients | ngspice CPU | Tables |
|---|---|---|---|---|
| delay, CLK to Q and Q_N at both SCE levels | 494 | 548 | 3,642 s | 7 by 10 after 3 rounds, 247 points |
| asynchronous delay, eight side states each | 5,376 | 5,376 | 19,874 s | clear 7 by 10 after 3 rounds, 247 points; preset 9 by 13 after 4 rounds, 425 points |
| pulse, four to eight side states each | 384 | 1,795 | 5,104 s | CLK high 8, CLK low 7, RESET_B low 8 and SET_B low 10 points, after one or two rounds |
| whole run | | 7,719 | 28,663 s | |

- The judging round found no point past the gate and four over the split, one of the clear table and three of the preset table, at 30.6% to 31.5% of their gates against the 30% split. They stand in the pending list as `garace:grid:sg13g2_sdfbbp_1/plain/typ_1p20V_25C`.
- The clear and preset tables cost 3.7 s a transient over eight side states, so the asynchronous delays are 69% of the run.

#### Recovery refinement so far

`garace refine --only recovery --jobs 6` at commit 405eea8 went on from the estimate's last finished round. It ran RESET_B recovery_rising's second splitting round, 100 new points at four conditions, in 36 minutes on six workers while up to two other ngspice processes ran. We stopped it 7 minutes into the third splitting round (192 points) to free the machine for this landing's CI, so that round is lost and no cost line was printed. Its sessions ran 2,790 transients in all. The grid file keeps the second round, and the same command goes on from it.

#### Other runs

- `garace history` searched both pins' tables at the largest CLK slew at both SCE levels in 246 transients and 1,696 s on six workers, 6.9 s a transient at the slowest slews.
- The narrowed build of the clock-to-output delays on the kit's base grid (the accuracy report, The scan flop) and its replay ran with two workers while the refinements shared the machine.

### Cells with a set pin

Each new cell's first build refines the kit's base grid through every round and then characterises, replays and searches the pulse's slew (`garace history`) on the committed grid, at tt_025C_1v80 on the extracted netlist. The refinements ran with the interpolated start (Cuts, above) and the code of commit d58eeb4, and the samples with the code named in each row, while 7 to 10 ngspice processes shared the eight cores.

| Cell | Refine | Characterise | Replay | History | Run |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfstp_2 | 9,223 transients, 5,865 s, `--jobs 3`, 43 min | 2,767, 1,821 s, `--jobs 3` | 1,080, 664 s, `--jobs 3` | 87, 101 s, `--jobs 2` | grid at d58eeb4, sample at 7a632a0 |
| sky130_fd_sc_hd__dfbbp_1 | the resumed run 16,567 transients, 12,707 s, `--jobs 5`, 50 min, after a first run of 36 min at `--jobs 4` | 7,119, 5,712 s, `--jobs 8`, 13 min | 2,423, 1,957 s, `--jobs 8` | 116, 166 s, `--jobs 3` | grid at d58eeb4, resumed at ef77814, sample at abdcc55 |

By family, refinement then characterisation of sky130_fd_sc_hd__dfstp_2:

| Family | Refine | Characterise |
|---|---|---|
| recovery, clock at rest | 1,831 transients, 1,110 s, 5.07 a point | 507, 333 s, 5.07 a point |
| recovery, clock pulse | 1,830, 1,234 s, 5.07 | 502, 372 s, 5.02 |
| removal, clock at rest | 1,667, 837 s, 4.18 | 459, 217 s, 4.17 |
| removal, clock pulse | 1,689, 939 s, 4.23 | 463, 263 s, 4.21 |
| pulse | 767, 435 s, 6.19 | 412, 236 s, 6.24 |
| delay, clock to output | 319, 394 s, 1.64 | 92, 106 s, 1.64 |
| asynchronous delay | 1,120, 835 s, 1.44 | 322, 248 s, 1.44 |

- The refinement of sky130_fd_sc_hd__dfbbp_1 ran in two commands. The first, with four workers, finished the RESET_B recovery table and three rounds of SET_B's and was stopped to give the run more workers, and the second, the same command with five, went on from the grid file's progress record. The first printed no cost line, so its 36 minutes on four workers are not in the figures. The stop came as a round was reported and before it was saved, so the second run simulated that round again; a round is now saved before it is reported.
- Refinement of sky130_fd_sc_hd__dfstp_2 cost 3.2 times the characterisation's CPU, within the two to four times of the clear flop's refinements (Refinement, below). Its judging round found no point past the gate and none over the split.
- The judging round of sky130_fd_sc_hd__dfbbp_1 found no point past the gate and 11 over the split, nine cell centres of the SET_B recovery table at 2.00 ps against the 1.5 ps split and two of the CLK-to-Q table. They stand in the pending list as `garace:grid:sky130_fd_sc_hd__dfbbp_1/extracted/tt_025C_1v80`.
- The delay tables met the split after one round on the kit's index with one CLK slew added (1.075371 ns), and the pulse tables after one or two rounds, with the floor crossings as grid points of their own.

### Under the time-step scheme

These runs ran with the prediction and the time-step scheme, the sky130 cells and the whole sg13g2 cell at commit 99d16b8 and the narrowed sg13g2 cell at commit 712ebe7, on the committed grids, while up to twelve ngspice processes shared the eight cores. The figures before are the last runs of the same cell-corner without the scheme.

| Cell-corner | Netlist | Before: characterise, replay | Run before | After: characterise, replay | Workers after |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1, tt_025C_1v80, CI sample | extracted | 3,616 transients, 1,243 s; 1,353, 506 s | CI trial at commit 36c0c9f, with the prediction, two cores | 3,743, 1,197 s; 1,407, 481 s | 2 |
| sky130_fd_sc_hd__dfrtp_1, ss_125C_1v62, committed sample | plain | 6,684, 2,664 s; 1,382, 570 s | commit dfffe5f, without the prediction, three workers | 4,219, 1,346 s; 1,483, 525 s | 2 |
| sg13g2_dfrbp_2, typ_1p20V_25C, whole committed sample | plain | 5,414, 14,328 s; 1,053, 2,585 s | commit 7b774dd, without the prediction, eight workers | 3,539, 6,636 s; 1,096, 1,775 s | 3 |
| sg13g2_dfrbp_2, typ_1p20V_25C, CI sample | plain | pulse widths alone: 258, 578 s; 248, 565 s | CI trial at commit 36c0c9f, two cores | pulse widths and clock-to-output delays: 641, 1,460 s; 294, 517 s | 2 |

By family, after:

| Family | sky130 CI sample | sky130 ss_125C_1v62 | sg13g2 whole | sg13g2 CI sample |
|---|---|---|---|---|
| recovery, clock at rest | 679 transients, 195 s | 945, 292 s | 704, 1,351 s | |
| recovery, clock pulse | 672, 222 s | 949, 309 s | 707, 1,408 s | |
| removal, clock at rest | 586, 175 s | 548, 152 s | 517, 800 s | |
| removal, clock pulse | 623, 192 s | 569, 171 s | 524, 880 s | |
| pulse | 403, 102 s | 441, 111 s | 241, 381 s | 241, 325 s |
| delay (clock to output and asynchronous) | 770, 278 s | 757, 278 s | 836, 1,795 s | 390 clock to output, 1,129 s |

- The scheme halves the CPU of delay and pulse steps: the sky130 CI sample's delay family took 278 s against 570 s in the profile above, and its pulses 102 s against 195 s. The sg13g2 delay family took 1,795 s against 5,010 s.
- Recovery and removal steps cost about what they did (sky130 0.29 to 0.33 s a transient against 0.31 to 0.44 s in the profile, sg13g2 1.6 to 2.0 s against 1.8 to 2.2 s), since their spans are most of a short window. The prediction, not the scheme, halved their cost.
- The sky130 delay family ran 1.08 and 1.27 transients a point: Q's 80% crossing at the heaviest loads lies past the 5 ns a pF of response, so those steps ran again with a wider span. The sg13g2 delays ran again at 6 of 830 points.
- The whole sg13g2 cell still costs 8,411 s of ngspice CPU with its replay, against the 4,600 s that the architecture leaves both CI cells, so CI builds its pulse widths and clock-to-output delays (CI time, above).

### Over both clock histories

These runs search recovery and removal in both clock histories at the kit files' steps (sky130 4 ps, sg13g2 2 ps). The refinements split recovery and removal from the committed grids (`garace refine --only recovery,removal --from-grid`) and ran with `--jobs 4` at commit 6cd8aae, two at a time on the eight cores. The samples ran at commit dfffe5f, three at a time, sky130 with `--jobs 3` and sg13g2 with `--jobs 2`.

| Cell-corner | Netlist | Refine, recovery and removal | Characterise | Replay | Run |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1, tt_025C_1v80 | extracted | 19,013 transients, 6,352 s, 27.7 min of wall time | 6,239, 2,565 s | 1,353, 564 s | CI sample |
| sky130_fd_sc_hd__dfrtp_1, ss_125C_1v62 | plain | 21,771, 7,400 s, 32.7 min | 6,684, 2,664 s | 1,382, 570 s | committed sample |
| sg13g2_dfrbp_2, typ_1p20V_25C, pulse widths, capacitance and leakage | plain | | 258, 740 s | 248, 697 s | narrowed CI sample |
| sky130_fd_sc_hd__dfrtp_1, ss_100C_1v60 | plain | 18,559, 5,691 s, `--jobs 3`, 41.7 min | 5,866, 2,182 s | 1,356, 566 s | grid at commit 0297725, release part at commit 0aef236 with `--jobs 3` |
| sky130_fd_sc_hd__dfrtp_1, tt_025C_1v80 | plain | 21,936, 6,578 s, `--jobs 3`, 46.8 min | 8,676, 3,857 s | 1,385, 605 s | grid at commit 0297725, release part at commit 66c49df with `--jobs 3` |
| sky130_fd_sc_hd__dfrtp_1, tt_025C_1v80, on the grid before this landing | extracted | | 5,121, 2,195 s, `--jobs 4` | | trial at commit 183e8cc |
| sg13g2_dfrbp_2, typ_1p20V_25C, whole cell | plain | 16,799, 31,013 s, `--jobs 7`, 89.2 min | 5,414, 14,328 s, `--jobs 8` | 1,053, 2,585 s | committed sample; grid refined with the code of commit cc95908, sample at commit 7b774dd |

The history doubles the recovery and removal searches. On the CI cell the transients of a characterisation went from 3,173 to 6,239, partly because the new grid holds 261 recovery and removal points against 199. On the old grid the history alone took it to 5,121 transients. A history step adds 1.53 ns to its window (the pulse, its two ramps at the sharpest slew and the 0.5 ns lead-in after it), on windows that start at 2.5 ns. The ngspice CPU grew less than the transients, from 1,937 to 2,565 s, but the earlier figure came from a machine with five to seven other ngspice processes and this one from eight, so we do not split that ratio further.

`garace history`, the check of the pulse's slew, cost 93 transients and 72 s on the sky130 CI corner and 81 transients and 294 s on sg13g2 at typ_1p20V_25C.

### At the measured transient step

These runs use the kit files' steps from the step study below (sky130 4 ps, sg13g2 2 ps), on the committed grids, each with `--jobs 2` pinned to two cores while five to seven other ngspice processes ran on the machine.

| Cell-corner | Netlist | Characterise | Replay | Run |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1, tt_025C_1v80 | extracted | 3,173 transients, 1,937 s | 817, 590 s | CI sample at b35c074 |
| sky130_fd_sc_hd__dfrtp_1, ss_125C_1v62 | plain | 3,740, 2,073 s | 859, 557 s | committed sample at 2da44c7 |
| sg13g2_dfrbp_2, typ_1p20V_25C, pulse widths, capacitance and leakage | plain | 258, 928 s | 248, 858 s | narrowed CI sample at 130affc |
| sg13g2_dfrbp_2, typ_1p20V_25C, whole cell | plain | 3,047, 13,350 s | 701, 2,943 s | committed sample at b35c074 |

Against the same cell-corners at the 10 ps step the sky130 characterisations cost 1.9 and 2.2 times the CPU for the same transients, and the sky130 replays 2.0 to 2.9 times. The whole sg13g2 cell costs 4.9 times its CPU at the 10 ps step, where the study's recovery points gave 2.6 to 3.7 times, and the narrowed sample spends 3.6 s per transient, because a pulse search simulates long windows at 2 ps.

### On the grids of the six-round rule

These runs use the push-out reference per point (commit 6c2517d on), refine to the specification's six rounds with the judging round and simulate at the 10 ps step. Each refinement starts from the kit's base grid.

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

## Session history

A step's result must depend only on its own request, never on the steps its session ran before it. We looked for what an ngspice session carries from one step to the next, with the code of commit 573ad8d and the CI cell sky130_fd_sc_hd__dfrtp_1 at tt_025C_1v80.

- ngspice itself carries nothing that reaches a value. Every step alters every input and load and ends with `destroy all`. We took recovery, removal, pulse, delay, capacitance and leakage steps from session logs and ran each one alone after the load and again after other steps, on sky130 and on sg13g2_dfrbp_2 at typ_1p20V_25C. Every printed value, the count of time points and the mean of Q agreed to all 16 digits.
- The one setting a step changes is the integration method. The leakage step sets gear and set trap back at the end of its own frame. Left at gear, a later recovery step's Q delay moved from 236.159 to 235.378 ps. Every step now names its method before its transient, so none relies on an earlier step's restore.
- A bench keeps the push-out reference of each recovery point. Keyed by the clock slew alone, as before commit 6c2517d, a point took the reference of whichever point its bench measured first (162.859 ps fresh against 162.701 ps after another point). Keyed by both slews it is the same in any session.

We could not reproduce the 1 ps difference between two and four workers at this commit. Two recovery builds with one and three workers, before and after this change, ran 936 distinct requests 3,744 times, in sessions with different histories and restarts, and each request printed the same values every time.

Cost, in ngspice user CPU for one session that loads the deck and runs the same recovery steps (one thread, other runs on the machine):

| Kit | Steps | As before | Method named each step | `reset` before each step |
|---|---|---|---|---|
| sky130, extracted | 40 | 15.70 s | 15.02 s | 21.65 s |
| sg13g2, plain | 15 | 12.59 s | 12.67 s | 14.92 s |

Naming the method costs nothing we can measure. A `reset` before each step gives the same values to the last digit and costs 0.15 s a step on both kits, half a sky130 recovery step, so we do not send it.

Two tests hold the rule.

- The unit test `step_gives_the_same_values_after_an_unrelated_step` runs one recovery step in a fresh sky130 session and again after a leakage step and a recovery point at another constrained slew, and compares the reference, the outcome and every printed value. It takes about 10 s. It fails with the reference keyed by the clock slew and with the gear method left set.
- `make workers` builds the CI cell with one and with three workers into separate build folders and compares the two Liberty files without their run lines, which name `--jobs` and `--build`. Narrowed to recovery (`FAMILIES=recovery`) the files were equal, at 936 transients each, 289 and 308 s of ngspice CPU and 4 min 51 s of wall time. The whole cell over both clock histories, at commit 0297725 with a free worker taking the next task, gave equal files too, at 6,239 transients each, 2,334 s of ngspice CPU with one worker and 2,098 s with three, in 49 min of wall time on six cores shared with other runs. Both files also equal, less the run line, the committed CI sample built with three workers and the file of the CI trial run built with two. Under the time-step scheme, at commit 39fcb8b on six cores beside the CI trial, the two files were equal again, at 3,743 transients each, 1,140 s of ngspice CPU with one worker and 1,232 s with three, and both equal the committed CI sample (two workers, commit 99d16b8) and the trial's file less the run line. With the preamble that releases the asynchronous pins in turn (this landing, commit 5c03b57, on cores held apart from a CI trial) the two files were equal again, at 3,743 transients each, 1,813 s of ngspice CPU with one worker and 1,786 s with three, in 32 minutes of wall time, and both equal the committed CI sample less the run line, so the preamble left the clear flop's tables unchanged. `make test` does not run it, since it takes as long as the whole CI run.

## Transient step

The architecture's criterion (ngspice sessions) takes the largest step that moves the Q crossing by less than 0.25 ps against a 1 ps step, at a separation just inside the recovery boundary. `garace step` searches the recovery boundary with a 1 ps step at three points of the cell's recovery grid (both corners and the middle of the first cell), takes the passing end of each bracket, and then simulates that separation once with every setting. A setting is a print step and ngspice's largest internal step, tran's first and fourth arguments. The runs below used the code of commit cf19544, one ngspice session and one thread each, with `--steps 1,2,3,4,5,10,20 --largest 50,100,200`.

Worst crossing shift in ps over the three points, with the internal step capped by the print step:

| Kit, cell, corner, netlist | 1 ps | 2 ps | 3 ps | 4 ps | 5 ps | 10 ps | 20 ps |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1, tt_025C_1v80, extracted | 0 | 0.021 | 0.031 | 0.158 | 0.081 | 0.366 | 0.616 |
| sky130_fd_sc_hd__dfrtp_1, ss_125C_1v62, plain | 0 | 0.027 | 0.081 | 0.172 | 0.261 | 0.782 | 1.257 |
| sg13g2_dfrbp_2, typ_1p20V_25C, plain | 0 | 0.097 | 0.291 | 0.254 | 0.290 | 0.542 | 3.094 |

- sky130 takes 4 ps, the largest step that meets the criterion at both corners, with a worst shift of 0.172 ps. 5 ps misses at ss_125C_1v62 by 0.011 ps.
- sg13g2 takes 2 ps with a worst shift of 0.097 ps. 3, 4 and 5 ps miss at the point with 2.5 ns slews.
- The shift does not fall steadily with the step (sky130 at tt_025C_1v80 moves more at 4 ps than at 5 ps), so a kit's step holds only at the points measured. The kit files record the step and the worst shift, and garace refuses a kit file whose recorded shift is not under 0.25 ps.
- Under the time-step scheme (Cuts) each kit holds its step across the spans of a transient and takes 20 ps elsewhere, judged by the same criterion at more points.

With the internal step held, the print step changes nothing on sky130: every print step from 1 to 20 ps gave the same shifts at a 50, 100 or 200 ps cap, to the digit. On sg13g2 the print step moved one point by at most 0.4 ps at a 100 ps cap. Every cap above the print step missed the criterion by far (2.1 to 61 ps at 50 ps and over), so no larger internal step meets it and both kits cap the internal step at the print step. Tightening ngspice's truncation error (`trtol=1` or `2`, `reltol=1e-4`) or gear integration did not bring the 10 ps step under the criterion on sky130 at ss_125C_1v62. We tried each in a scratch build of the same study that sent the option to the session before the searches. The worst shift at 10 ps stayed at 0.78 ps with each tolerance, and gear gave 1.53 ps.

CPU per transient at the recovery points, read from the live ngspice process, with 6 to 8 processes on the eight cores:

| Kit | 10 ps | Chosen step | Ratio |
|---|---|---|---|
| sky130 | 0.110 to 0.147 s | 0.193 to 0.340 s at 4 ps | about 2 |
| sg13g2 | 0.547 s | 2.023 s at 2 ps | about 3.7 |

Before this study both kits used a 10 ps step. On the extracted netlist we had characterised sky130_fd_sc_hd__dfrtp_1 at tt_025C_1v80 on a small grid of its own, CLK 0.19375 to 0.255 ns in five steps by RESET_B 0.875, 1.0 and 1.125 ns, once with the 10 ps step and once with 1 ps (`garace characterise ... --jobs 2` with the code of commit 5113398 and the kit file's step edited, in scratch copies). With the 1 ps step 14 of the 15 recovery values came out 1 ps larger and one 2 ps larger, so the 10 ps step sat on the optimistic side by about one resolution step there. The 1 ps run cost 769 s of ngspice CPU against 132 s for the same 339 transients.

## Refinement

Refinement is the release build's cost and does not run in CI. Its figures stand in the table of cost per cell-corner above. On the grids of the six-round rule it cost 1,900 to 5,600 s of ngspice CPU per sky130 cell-corner, two to four times a characterisation, and the judging round found no point past the gate on any of the eight grids derived.
