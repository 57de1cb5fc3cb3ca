# Accuracy

We give here the measured error of every gate and recorded figure. Each figure names the run that made it.

- The CI replay figures come from the sample runs with the pulse widths searched at the pulse loads: sky130_fd_sc_hd__dfrtp_1 characterised at commit a57ea9a with three workers and replayed by the fresh-clone CI run of commit e1ab3be, and sg13g2_dfrbp_2 narrowed to its pulse widths and clock-to-output delays (with capacitance and leakage) at commit effbdae with eight workers. Both files are the committed CI copies that signoff's rebuilt check compares with each fresh build, which CI makes with as many workers as the machine has cores. The timed-path and signoff figures of CI come from the CI trial run named in their sections.
- The release figures on the grids of the six-round rule come from `make part KIT=sky130 NETLIST=... CORNER=...` on this machine, on grids refined at commit 6c2517d, with the push-out reference taken per point and the 10 ps step. Those parts searched recovery and removal with the clock at rest only, and the parts named in the section on the clock's history ran again.
- The figures of the earlier release parts, made before the reference was taken per point and with three rounds of refinement, are kept in their own tables. Their grids are withdrawn, and those parts have not run again.

## Cells with a set pin

sky130_fd_sc_hd__dfstp_2 (SET_B) and sky130_fd_sc_hd__dfbbp_1 (RESET_B and SET_B, Q and Q_N) are built at tt_025C_1v80 on the extracted netlist, the kit's typical shipped corner, each on a grid refined from the kit's base grid. A set pin forces a 1, so its recovery bench drives D low and watches Q fall, and on dfbbp_1 the other pin is held inactive high. Both clock histories are searched, as for the clear pin.

### Replay

| Cell | Points | Recovery | Removal | Pulse width | Delay | Slew | Verdict | Run |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfstp_2 | 178 | 1.00 ps | 1.00 ps | 2.00 ps (CLK high at 0.285 ns) | 4.97 of 22.0 ps (Q from CLK, cell_fall, at 0.405 ns and 0.0205 pF) | 0.60 of 2.6 ps (Q from CLK, rise_transition) | pass | sample characterised and replayed at commit e1ab3be with two workers, pulse widths at the pulse loads |
| sky130_fd_sc_hd__dfbbp_1 | 419 | 1.00 ps | 1.00 ps | 2.00 ps (CLK low at 0.217 ns) | 6.48 of 23.0 ps (Q_N from CLK, cell_rise, at 0.934 ns and 0.0008 pF) | 1.79 of 7.9 ps (Q_N from SET_B, fall_transition, at 0.792 ns and 0.0308 pF) | pass | sample characterised and replayed at commit e1ab3be with three workers, pulse widths at the pulse loads |

Refinement judges the tables of Q, and Q_N takes the same grid, so replay's points on Q_N are the only unseen points of its tables. Its worst delay and slew both lie on Q_N, within a third of their limits.

A random draw at review, `garace replay --seed 2412` on the dfstp_2 sample with the code of commit 05870bb, replayed 183 points and passed, a score and no gate: 1.00 ps for constraints, 4.25 ps against 24.2 ps for delays (Q from CLK, cell_fall) and 0.37 ps against 2.3 ps for slews (876 transients, 790 s).

### Kit tables and signoff

| Cell | Median of delays and slews | Bound | Median of constraints | signoff | Run |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfstp_2 | 7.73% | 10% | 22.3% | PASS, 24 arcs items | `signoff run` on the committed sample alone with the extracted samples configuration's keys, at commit 60a28c9 |
| sky130_fd_sc_hd__dfbbp_1 | 8.92% | 10% | 34.4% | PASS, 48 arcs items | the same on its committed sample alone, at commit 5c03b57 |
| both, `signoff/sky130-extracted-samples.toml` | 8.81% | 10% | 26.9% | PASS, 72 arcs items, 3 logic items | `signoff run` at commit 5c03b57 |

signoff's logic check drives every input vector and state, both pins low together among them, so it judges the clear_preset_var1 H and clear_preset_var2 L that characterisation read from the transistors (both pins asserted from a stored 0 and from a stored 1 gave Q 1.800 V and Q_N 0.000 V). The kit's Liberty gives the same two values.

`garace compare` against the kit's SET_B tables at the nine points both share, on the committed samples:

| Cell | Arc | Median of the absolute difference | Largest difference | Sign |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfstp_2 | SET_B recovery_rising | 53.9 ps | 96.2 ps at SET_B 0.01, CLK 1.5 ns | ours later at every point |
| | SET_B removal_rising | 51.8 ps | -97.2 ps at SET_B 0.01, CLK 1.5 ns | ours shorter at every point |
| sky130_fd_sc_hd__dfbbp_1 | RESET_B recovery_rising | 20.8 ps | 62.4 ps | -49.8 to +62.4 ps, either side |
| | RESET_B removal_rising | 21.3 ps | -66.4 ps | -66.4 to +53.3 ps, either side |
| | SET_B recovery_rising | 104.7 ps | 151.2 ps at SET_B 1.5, CLK 1.5 ns | ours later at every point |
| | SET_B removal_rising | 52.6 ps | -93.8 ps at SET_B 0.01, CLK 1.5 ns | ours shorter at every point |

On SET_B of both cells the pattern is that of sky130_fd_sc_hd__dfrtp_1's RESET_B (Constraints against the kit, below): our recovery asks more margin than the kit's, and our removal less. RESET_B of dfbbp_1 lies within 66 ps of the kit's on either side, so at some points our recovery is the earlier one. These are recorded figures with no bound, and we do not know the criterion the kit's characterisation used.

### Clock history

`garace history` searched each table again at its largest clock slew, with the constrained pin at the middle of its grid.

| Cell | Arc | Point (ns) | Clock at rest | Pulse at the sharpest slew | Pulse at the point's slew | Run |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfstp_2 | SET_B recovery_rising | 1.5, 0.5 | -238.0 ps | -233.0 ps | -233.0 ps | commit 60a28c9, 87 transients, 101 s |
| | SET_B removal_rising | 1.5, 0.3775 | 256.0 ps | 252.0 ps | 251.0 ps | |
| sky130_fd_sc_hd__dfbbp_1 | RESET_B recovery_rising | 1.5, 0.5 | 23.0 ps | 27.0 ps | 27.0 ps | commit 5c03b57, 116 transients, 166 s |
| | RESET_B removal_rising | 1.5, 0.3775 | 11.0 ps | 5.0 ps | 5.0 ps | |
| | SET_B recovery_rising | 1.5, 0.75 | -41.0 ps | -26.0 ps | -26.0 ps | |
| | SET_B removal_rising | 1.5, 0.5 | 177.0 ps | 169.0 ps | 169.0 ps | |

The pulse at the sharpest slew and at the point's own slew agree within the 1 ps resolution at every arc of both cells, to the picosecond at all but dfstp_2's removal (252.0 against 251.0 ps). On recovery the clock pulse binds (dfstp_2 at all 100 entries, dfbbp_1 at all 132 on RESET_B and at 130 of 132 on SET_B, where the two histories give the same value at the other two), and on removal the clock at rest binds at every entry, as the cell groups' comments say.

### Timed paths

| Cell | Clock chain | Set chain | Recovery on SET_B | Run |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfstp_2 | 8 paths, worst 0.59% | 6 paths, worst 0.73% (clock 0.0878 ns to capture/SET_B rise) | 2 checks, 0.45% and 0.44% (OpenSTA 0.33904 and 0.33794 ns, ngspice 0.34104 and 0.33994 ns, release arrivals 0.44527 and 0.45753 ns) | `garace paths --lib` on the committed sample at commit 60a28c9 |
| sky130_fd_sc_hd__dfbbp_1 | 8 paths, worst 0.33% | 6 paths, worst 0.65% (clock 0.0878 ns to capture/SET_B rise), with RESET_B's 6 paths within 0.49% | 2 checks, 0.67% and 0.65% (OpenSTA 0.45391 and 0.45265 ns, ngspice 0.45691 and 0.45565 ns), and RESET_B's 2 checks 1.14% and 1.11% | the same at commit 5c03b57 |

On dfbbp_1 each pin has its chain, with the other pin of the capturing flop held inactive high. The pass-fail boundary alone lies 18.7% and 18.0% of the arrival earlier than the written SET_B recovery, where push-out sets the value.

`garace map` mapped synth/preset.v, four flops with an active-low set, onto four sky130_fd_sc_hd__dfstp_2, and synth/set_reset.v, two flops with both an active-low set and reset, onto two sky130_fd_sc_hd__dfbbp_1 of the committed samples. The check asks each flop to land on a cell with its own asynchronous pins, since Yosys also maps a clear flop onto a preset cell with inverters on D and Q.

## The latch

sky130_fd_sc_hd__dlrtp_1 is built at tt_025C_1v80 on the extracted netlist, on a grid refined from the kit's base grid at commit a9bd134 and committed at 2169a3a, and its pulse tables were refined again at the pulse loads at commit a4f188a. The sample was characterised and replayed at commit e1ab3be with two workers. Its recovery and removal sit on GATE's closing edge and recovery's push-out is timed from the release, as the README's section on the latch gives.

### Replay

282 points, pass.

| Arc kind | Worst error | Limit | Where |
|---|---|---|---|
| Recovery (`recovery_falling`) | 2.00 ps | 5 ps | RESET_B 0.0508 ns, GATE 0.0304 ns |
| Removal (`removal_falling`) | 2.00 ps | 5 ps | RESET_B 0.0508 ns, GATE 0.0304 ns |
| Pulse width, RESET_B low | 2.00 ps | 5 ps | 0.0176 ns |
| Pulse width, GATE high | 0.15 ps | 5 ps | 0.1047 ns |
| Delay | 5.84 ps | 22.8 ps | Q from D, cell_fall at 0.934 ns and 0.0008 pF |
| Slew | 1.90 ps | 8.2 ps | Q from RESET_B, fall_transition at 0.934 ns and 0.0356 pF |

Of the delays, Q from GATE is within 4.15 of 18.1 ps and Q from RESET_B within 2.74 of 26.7 ps. The rising edge of the clear arc, Q following D again as RESET_B releases with GATE open, is replayed like the falling one.

### Kit tables and signoff

| Population | Median of delays and slews | Bound | Median of constraints | signoff | Run |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dlrtp_1 | 5.40% | 10% | 7.38% | PASS, 35 arcs items | `signoff run` on the committed sample alone with the extracted samples configuration's keys, at commit e4ebd07 |
| the three extracted samples, `signoff/sky130-extracted-samples.toml` | 7.03% | 10% | 23.1% | PASS, 107 arcs items, 4 logic items | `signoff run` at commit e4ebd07 |
| the three extracted samples with the pulse widths at the pulse loads | 7.03% | 10% | 23.1% | PASS, 107 arcs items, 4 logic items | `signoff run signoff/sky130-extracted-samples.toml` on the samples of commit c8ed9f5 |

`garace compare` against the kit's RESET_B tables at the nine points both share, on the sample just characterised:

| Arc | Median of the absolute difference | Largest difference | Sign |
|---|---|---|---|
| RESET_B recovery_falling | 5.8 ps | -35.0 ps at RESET_B 0.5, GATE 1.5 ns (-0.363 against -0.328 ns) | ours earlier at the slowest GATE, within 11 ps elsewhere |
| RESET_B removal_falling | 7.3 ps | 36.3 ps at RESET_B 0.5, GATE 1.5 ns (0.389 against 0.353 ns) | ours longer at the slowest GATE, within 8 ps elsewhere |

Both arcs follow the kit's across the grid. Recovery runs from 0.019 ns at the sharpest GATE to -0.394 ns at the slowest, because the latch still passes D until GATE has fallen well past its 50% point, and the kit's runs from 0.015 to -0.373 ns. These are recorded figures with no bound, and we do not know the criterion the kit's characterisation used.

### Timed paths and mapping

`garace paths --lib` on the committed sample at commit 256c7d2, with two workers (39 s):

| Chain | Paths | Worst error | Where |
|---|---|---|---|
| D to Q, three latches held open | 8 | 0.81% | D at 0.0878 ns to latch2/D rise, OpenSTA 0.66240 ns against ngspice 0.66782 ns |
| RESET_B, the clear arc | 6 | 0.62% | GATE at 0.0878 ns to capture/Q fall |
| Recovery on RESET_B, on the capturing GATE's closing edge | 2 | 1.27% | OpenSTA 0.26929 ns against ngspice 0.27329 ns at GATE slew 0.0531 ns, over a release arrival of 0.31384 ns at a period of 4.36 ns; the other 1.23% |

The pass-fail boundary alone lies 14 ps before the ngspice offset in both recovery checks, so push-out sets the value, as it does in the library. During development, before the merge, the same check on a copy of the base-grid Liberty with 0.1 ns added to every recovery_falling entry missed at 30.27%.

`garace map` mapped synth/latch.v, four latches open while their gate is high and cleared by an active-low reset, onto four sky130_fd_sc_hd__dlrtp_1 of the committed sample, with no inverters. Yosys's dfflibmap takes the `latch` group directly, and the check asks each latch to land on a latch cell with its own asynchronous pins.

### Clock history

`garace history` at commit 2169a3a searched both tables again at the largest GATE slew, with RESET_B at the middle of its grid (1.5 and 0.3775 ns): recovery -366.0 ps at rest and -366.0 ps with the low GATE pulse at the sharpest slew and at the point's own slew, and removal 394.0, 392.0 and 392.0 ps, so the pulse's slew agrees to the picosecond (93 transients, 64 s). In the sample the GATE pulse binds recovery at 62 of 99 entries and the rest at none (the two agree at the others), and the rest binds removal at 96 of 99, as the cell group's comments say.

## The scan flop

sg13g2_sdfbbp_1 at typ_1p20V_25C on the plain netlist is not built yet. Its grid is being refined, and no sample exists, so it has no replay, kit median of a whole file or constraint comparison to report. The runs below are the ones made so far.

### Clock history and scan enable

`garace history`, run from the working tree before commit 72156a8 with the bench that commit holds, searched each table at the largest CLK slew, 2.5074 ns, with the pin under test at 1.263 ns, at SCE 0 and at SCE 1 (246 transients, 1,696 s, six workers).

| Arc | Clock at rest | Pulse at the sharpest slew | Pulse at the point's slew | Agree within 1 ps |
|---|---|---|---|---|
| RESET_B recovery_rising | 53.0 ps | 58.0 ps | 58.0 ps | yes |
| RESET_B removal_rising | -30.0 ps | -36.0 ps | -36.0 ps | yes |
| SET_B recovery_rising | 2.0 ps | 20.0 ps | 22.0 ps | no |
| SET_B removal_rising | 172.0 ps | 164.0 ps | 162.0 ps | no |

- SCE 0 and SCE 1 gave the same boundary to the picosecond in every row, in both histories. Both levels are still searched everywhere, as the specification asks.
- On SET_B the history pulse at the point's own slew moves both boundaries by 2 ps, past the 1 ps resolution. The check fails there, and the pending list holds it as `garace:history_slew:sg13g2_sdfbbp_1/plain/typ_1p20V_25C`. With the sharpest-slew pulse, recovery is 2 ps below the own-slew value and removal 2 ps above it.

### Clock-to-output delays on the base grid

A narrowed build of the clock-to-output delays, capacitance, leakage and captures on the kit's base grid (`garace characterise --families delay` at commit 68ebda3, the cell's grid file taken out of the working copy, not committed) gave these figures.

- The sixteen captures followed next_state `(SCE&SCD)|(!SCE&D)` from both stored values, and both pins asserted left Q high, so clear_preset_var1 is H and clear_preset_var2 is L.
- `signoff run` on that file alone passed: OpenSTA and Yosys read it, the logic check agreed at 182 steps on Q and on Q_N, 26 arcs items passed, and the kit median of its 392 delay and slew entries was 2.81% against the plain bound of 25%.
- Its replay of 128 points missed, as a base grid may. The worst slew was Q_N CLK fall_transition at 0.0446 ns and 0.0085 pF, 4.27 ps against 2.8 ps, and the worst delay Q_N CLK cell_fall at the same point, 9.29 ps against 13.9 ps. The refined CLK grid adds three load points below 0.0234 pF for this.
- The path check's clock-to-Q chains ran on that file before the replay removed it, through a test harness that ran only those chains, since `garace paths --lib` needs the recovery and pulse tables. The worst path was 0.69% with SCE low (to ff1/D) and 1.24% with SCE high (to ff1/SCD), against 10%.

### Mapping

`garace map` maps synth/scan.v onto sg13g2_sdfbbp_1 of a case library in the unit tests, after Yosys proves the library's function of the cell equal to the model in synth/scan_cells/. No library we wrote has been mapped yet.

## Time-step scheme

Every committed sample was made again under the time-step scheme of this landing (performance report, Cuts), from clean commits, and compared entry by entry with the sample it replaces by `garace diff`. A constraint may move by the 1 ps resolution and a delay or slew by less than 0.25 ps. The samples hold the larger of the two clock histories at each recovery and removal entry, so the comparison covers the history that binds there.

| Cell, corner, netlist | Constraint entries, moved, largest | Delay entries, moved, largest | Slew entries, moved, largest | Run |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1, tt_025C_1v80, extracted | 286, 9, 1.000 ps (recovery at RESET_B 0.01, CLK 0.75 ns) | 431, 425, 0.132 ps (Q from RESET_B, cell_fall) | 431, 396, 0.213 ps (Q from CLK, rise_transition) | commit 99d16b8, two workers |
| sky130_fd_sc_hd__dfrtp_1, ss_125C_1v62, plain | 314, 16, 1.000 ps (recovery at RESET_B 0.01, CLK 1.5 ns) | 272, 265, 0.174 ps (Q from RESET_B, cell_fall) | 272, 257, 0.229 ps (Q from CLK, rise_transition) | commit 99d16b8, two workers |
| sg13g2_dfrbp_2, typ_1p20V_25C, plain | 272, 5, 1.000 ps (recovery at RESET_B 0.0186, CLK 2.5074 ns) | 1,780, 1,762, 0.050 ps (Q from CLK, cell_fall) | 1,780, 1,398, 0.060 ps (Q from CLK, fall_transition) | commit 99d16b8, three workers |

- No constraint moved by more than one resolution step. Each cell group's line on its largest entry and the history that set it came out the same on the CI sample. On the ss_125C_1v62 sample the largest recovery entry moved from 0.461 to 0.460 ns, and the pulse binds at 138 of 168 entries against 139 before. On sg13g2 the largest entries stayed, the pulse binds at 49 recovery entries against 48, and the two histories give the same removal value at 41 entries against 44.
- Nearly every delay and slew moved, by a few hundredths of a picosecond up to the figures above, since every transient now takes other time steps. The largest slew moves, 0.213 and 0.229 ps, come nearest the 0.25 ps bound.
- The narrowed sg13g2 CI copy now holds the clock-to-output delays. Its pulse widths and delays equal the whole sample's at all 3,140 entries it holds (`garace diff --narrowed`).

## Clock history

Recovery and removal are now searched in two clock histories, and the larger value is written. In the first the clock rests at its idle level from the operating point. In the second it makes one full pulse while RESET_B is asserted, at the table's sharpest clock slew and 1 ns high, and the measured edges follow the pulse's end by the bench's usual lead-in.

### How far the written values moved

`garace compare --against` reads the new per-cell file and the committed sample it replaces, at the grid points both share. Every old grid point is on the new grid, since refinement only adds points. Values are the new minus the old.

| Cell, corner, netlist | Arc | Shared points | Median of the absolute move | Largest move | Where (RESET_B, CLK slew) | Entries the pulse sets |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1, tt_025C_1v80, extracted | recovery_rising | 78 | 9.0 ps | +32.0 ps, -0.315 to -0.283 ns | 0.01, 0.75 ns | 97 of 117 |
| | removal_rising | 121 | 0.0 ps | 0.0 ps | | 0 of 144 |
| sky130_fd_sc_hd__dfrtp_1, ss_125C_1v62, plain | recovery_rising | 154 | 12.0 ps | +35.0 ps, -0.467 to -0.432 ns | 0.01, 1.5 ns | 139 of 168 |
| | removal_rising | 121 | 0.0 ps | 0.0 ps | | 0 of 121 |
| sg13g2_dfrbp_2, typ_1p20V_25C, plain | recovery_rising | 110 | 0.0 ps | +1.0 ps at 39 points, the first 0.126 to 0.127 ns | 0.0186, 0.0186 ns and 38 others across the table | 48 of 132 |
| | removal_rising | 110 | 0.0 ps | 0.0 ps | | 0 of 120 |

- No value moved earlier. One clock pulse during the reset binds at most recovery entries of both sky130 samples, the clock at rest alone at one entry of the CI sample, and the two histories give the same value at the rest.
- On sg13g2 the history hardly matters. The pulse binds at 48 of 132 recovery entries and the two histories give the same value at the other 84. At the largest entry the pulse gives 0.605 ns against 0.604 ns at rest, one resolution step. 39 of the 110 shared recovery points moved by +1.0 ps and none by more. Every other table of the sg13g2 file came out equal to its old one. The cell group's comment gives the largest entry of each table and the history that set it.
- Removal did not move at any shared point. The clock at rest binds at every entry. At the largest entry of the CI sample the pulse gives 0.687 ns against 0.831 ns at rest.
- The new removal tables were built with three workers and the old ones with two, so their equality at all 242 shared points also shows that the worker count did not reach those values.

The new sky130 files of that comparison were characterised at commit dfffe5f (grids refined at commit 6cd8aae), and the old ones at commits b35c074 and 2da44c7. The new sg13g2 file was the whole sample characterised at commit 7b774dd with eight workers on the grid that commit refined again, and the old one was characterised at commit b35c074 with the clock at rest alone. The time-step scheme has since replaced all three samples (Time-step scheme, above).

### Replay of the new samples

Replay plans both clock histories at every recovery and removal point and compares the larger with the table.

| Cell, corner, netlist | Points | Recovery | Removal | Pulse width | Delay | Slew | Verdict |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1, tt_025C_1v80, extracted | 240 | 2.00 ps at CLK 0.1121, RESET_B 0.0917 ns | 2.00 ps | 2.00 ps (CLK high) | 3.77 of 21.1 ps | 1.44 of 4.4 ps | pass |
| sky130_fd_sc_hd__dfrtp_1, ss_125C_1v62, plain | 208 | 1.00 ps | 2.00 ps | 2.20 ps (RESET_B low) | 8.34 of 31.8 ps | 0.73 of 3.5 ps | pass |
| sg13g2_dfrbp_2, typ_1p20V_25C, plain, narrowed | 23 | | | 2.20 ps (CLK low) | | | pass |
| sg13g2_dfrbp_2, typ_1p20V_25C, plain, whole sample | 514 | 1.00 ps | 1.00 ps | 2.20 ps (CLK low) | 7.55 of 33.1 ps | 0.62 of 4.4 ps | pass |

The narrowed sg13g2 file came out equal in every value to its committed copy of commit 130affc. Only the header's new clock-history line and the run line differ.

### Timed paths

The reset chain of `garace paths` clocks the capturing flop while it is held in reset, as a design does. With the clock at rest alone its recovery check had come near the gate or past it, and now it lies within 1%.

| Cell, corner, netlist | Recovery check, clock at rest | Over both clock histories | Run of the new figure |
|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1, tt_025C_1v80, extracted | 9.06% | 0.70% | the CI sample at commit 0297725, and the CI trial run of that landing |
| sky130_fd_sc_hd__dfrtp_1, ss_125C_1v62, plain | 9.27% | 0.69% | the committed sample at commit 0297725 |
| sky130_fd_sc_hd__dfrtp_1, tt_025C_1v80, plain | 10.42%, cell left out | 0.55% | release part at commit 66c49df |
| sky130_fd_sc_hd__dfrtp_1, ss_100C_1v60, plain | 10.77%, cell left out | 0.98% | release part at commit 0aef236 |

Both plain parts now pass replay and the timed-path gate, but signoff's kit median of delays and slews misses there (28.99% at tt_025C_1v80, 35.90% at ss_100C_1v60, against 25%), so the corner stays out of the plain library, listed with that figure. The delay tables did not change in this landing. At ss_100C_1v60 the earlier part had measured 35.7%, and the part at tt_025C_1v80 on the six-round grid had not reached signoff before, since the timed-path gate had already taken its cell out.

### The pulse's slew

The pulse takes the table's sharpest clock slew, since only the state it leaves should matter. `garace history` checks that at the largest clock slew of each table, with the constrained pin at the middle value of its grid, by searching both constraints again with the pulse at the point's own slew. It ran at commit 183e8cc on the committed grids of that time.

| Cell, corner, netlist | Arc | Point (ns, table order) | Clock at rest | Pulse at the sharpest slew | Pulse at the point's slew |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1, tt_025C_1v80, extracted | recovery_rising | CLK 1.5, RESET_B 0.3775 | -280.0 ps | -273.0 ps | -273.0 ps |
| | removal_rising | CLK 1.5, RESET_B 0.255 | 491.0 ps | 419.0 ps | 418.0 ps |
| sg13g2_dfrbp_2, typ_1p20V_25C, plain | recovery_rising | RESET_B 0.70302, CLK 2.5074 | 148.0 ps | 149.0 ps | 149.0 ps |
| | removal_rising | RESET_B 0.70302, CLK 2.5074 | -143.0 ps | -144.0 ps | -144.0 ps |

Both kits agree within the 1 ps resolution, so the bench keeps the sharpest slew. On sg13g2 the two histories lie 1 ps apart at that point, as they do at most over its whole tables (above).

## Replay at unseen points

Replay simulates, in fresh ngspice sessions on a netlist cut or extracted afresh from the kit, points that no search saw, and compares each with the table as OpenSTA interpolates it. On a one-axis table it takes the point one third into every interval and two thirds into the first and last. On a two-axis table each of those values on one axis is paired with a point one or two thirds into an interval of the other axis, walking that axis so every interval is used, so no point lies on a grid line, and the centre of the last cell closes the set. A pulse width is the largest over its side states, and a delay or slew that of the slowest side state, as in the tables. The limit of a delay or slew is the larger of 5% and 2 ps of the value replayed.

### CI sample

| Cell, corner, netlist | Points | Kind | Worst error | Limit | Where |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1, tt_025C_1v80, extracted | 245 | constraint | 4.00 ps | 5 ps | RESET_B low pulse at 0.022 ns |
| | | delay | 3.77 ps | 21.1 ps | Q from CLK, cell_fall, at 0.176 ns and 0.0197 pF |
| | | slew | 1.43 ps | 4.4 ps | Q from RESET_B, fall_transition, at 0.405 ns and 0.0145 pF |
| sg13g2_dfrbp_2, typ_1p20V_25C, plain, narrowed | 369 | constraint | 1.33 ps | 5 ps | RESET_B low pulse at 0.1805 ns |
| | | delay | 4.97 ps | 34.4 ps | Q_N from CLK, cell_fall, at 1.678 ns and 0.187 pF |
| | | slew | 0.62 ps | 4.4 ps | Q_N from CLK, fall_transition, at 0.381 ns and 0.0315 pF |

The narrowed sg13g2 file holds no recovery, removal or clear table. The committed whole sg13g2 sample, characterised and replayed with the pulse widths at the pulse loads at commit e1ab3be with three workers, passed replay over 516 points: constraints 1.33 ps against 5 ps (RESET_B low pulse at 0.1805 ns), delays 7.55 ps against 33.1 ps (Q_N from RESET_B, cell_rise, at 2.093 ns and 0.00195 pF), slews 0.62 ps against 4.4 ps (Q_N from CLK, fall_transition, at 0.381 ns and 0.0315 pF). Its recovery and removal points lay within 1.00 ps. The narrowed CI copy equals it at all 3,142 entries the copy holds (`garace diff --narrowed`).

A free worker takes the next task, so the order in which a session runs its steps changes from run to run and with the worker count. No step depends on the steps its session ran before (performance report, Session history), and `make workers` builds the CI cell with one and with three workers and compares the files. signoff's rebuilt check compares every fresh per-cell file with its committed copy.

### Pulse widths under load

Each pulse width is the largest over the loads of the kit's clock-to-output index, and replay takes it at both ends of those loads and at the midpoint of every interval between them, at slews the search never saw. Replay also runs the rows of `tests/cases/replay/pulses.toml`, each one pulse in one side state at one slew and load, which miss only where they need more than the written width plus the 5 ps gate.

The replay figures of the CI samples stand under CI sample above, those of the plain sample at ss_125C_1v62 under the release parts below, and those of the other samples in their cells' sections.

The rows hold the RESET_B low pulse of sky130_fd_sc_hd__dfrtp_1 with CLK high, D high and Q storing 1, at 0.0214 ns and 0.05 pF on every output. In that state the slave's storage node is still high when RESET_B releases, and a loaded Q stalls on its fall.

| Row | Needed | Written | Verdict | Run |
|---|---|---|---|---|
| tt_025C_1v80, extracted | 274.8 ps | 279.8 ps | pass | CI sample, the fresh-clone CI run of commit e1ab3be |
| ss_125C_1v62, plain | 307.1 ps | 307.1 ps | pass | committed sample, replayed at commit e1ab3be |

### Release parts of sky130_fd_sc_hd__dfrtp_1

| Corner | Netlist | Points | Constraint | Delay | Slew | Verdict | Run |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | extracted | 245 | 4.00 ps | 3.77 of 21.1 ps | 1.43 of 4.4 ps | pass | the CI sample at the pulse loads, the fresh-clone CI run of commit e1ab3be |
| ss_125C_1v62 | plain | 215 | 4.00 ps | 8.34 of 31.8 ps | 0.72 of 3.5 ps | pass | the committed sample at the pulse loads, characterised and replayed at commit e1ab3be |
| tt_025C_1v80 | extracted | 240 | 2.00 ps | 3.77 of 21.1 ps | 1.43 of 4.4 ps | pass | the CI sample under the time-step scheme, commit 99d16b8 |
| ss_125C_1v62 | plain | 208 | 2.20 ps | 8.34 of 31.8 ps | 0.72 of 3.5 ps | pass | the committed sample under the time-step scheme, commit 99d16b8 |
| tt_025C_1v80 | extracted | 240 | 2.00 ps | 3.77 of 21.1 ps | 1.44 of 4.4 ps | pass | the CI sample over both clock histories, commit dfffe5f |
| ss_125C_1v62 | plain | 208 | 2.20 ps | 8.34 of 31.8 ps | 0.73 of 3.5 ps | pass | the sample over both clock histories then committed, commit dfffe5f |
| tt_025C_1v80 | extracted | 235 | 2.00 ps | 3.77 of 21.1 ps | 1.44 of 4.4 ps | pass | the CI sample at the 4 ps step, commit b35c074 |
| ss_125C_1v62 | plain | 207 | 2.20 ps | 8.34 of 31.8 ps | 0.73 of 3.5 ps | pass | the sample at the 4 ps step then committed, characterised and replayed at commit 2da44c7 |
| tt_025C_1v80 | extracted | 235 | 2.00 ps | 3.91 of 21.1 ps | 1.42 of 4.4 ps | pass | the CI sample at the 10 ps step, commit b0bbc70 |
| ss_125C_1v62 | plain | 211 | 2.00 ps | 8.38 of 31.8 ps | 0.81 of 3.5 ps | pass | release part at the 10 ps step, commit 83c172d |
| ss_100C_1v60 | extracted | 182 | 3.00 ps | 8.96 of 36.0 ps | 1.02 of 5.6 ps | pass, corner left out on the kit median | release part, commit 3c0f462 |
| tt_025C_1v80 | plain | 420 | 2.00 ps | 3.22 of 22.9 ps | 1.24 of 2.0 ps | pass, cell left out on the timed-path gate | release part, commit 3c0f462 |
| tt_025C_1v80 | plain | 424 | 2.00 ps | 3.24 of 22.9 ps | 1.07 of 3.4 ps | pass, corner left out on the kit median | release part over both clock histories, commit 66c49df |
| ss_100C_1v60 | plain | 204 | 2.00 ps | 8.07 of 37.9 ps | 0.63 of 2.0 ps | pass, cell left out on the timed-path gate | release part, commit 5ba6840 |
| ss_100C_1v60 | plain | 202 | 2.00 ps | 8.10 of 37.9 ps | 1.01 of 4.3 ps | pass, corner left out on the kit median | release part over both clock histories, commit 0aef236 |
| ff_n40C_1v95 | extracted | 341 | 2.00 ps | 2.06 of 12.2 ps | 0.94 of 2.0 ps | pass | release part, commit 5ba6840 |

The earlier release parts, with the shared reference and three rounds of refinement (characterisation and replay code of commit 36f74bb):

| Corner | Netlist | Points | Constraint | Delay | Slew | Verdict |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | extracted | 232 | 4.00 ps | 2.48 of 16.6 ps | 1.32 of 4.4 ps | pass |
| tt_025C_1v80 | plain | 282 | 4.00 ps | 1.89 of 11.3 ps | 0.70 of 2.0 ps | pass |
| ss_100C_1v60 | extracted | 205 | 5.00 ps | 8.71 of 41.2 ps | 0.47 of 2.5 ps | pass |
| ss_100C_1v60 | plain | 218 | 3.00 ps | 7.27 of 30.3 ps | 0.66 of 2.0 ps | pass |
| ff_n40C_1v95 | extracted | 248 | 3.00 ps | 1.95 of 11.6 ps | 0.55 of 2.0 ps | pass |
| ff_n40C_1v95 | plain | 334 | 5.00 ps | 1.27 of 8.0 ps | 1.03 of 2.0 ps | pass |
| ss_125C_1v62 | extracted | 197 | 4.00 ps | 8.51 of 39.3 ps | 0.46 of 2.5 ps | pass |
| ss_125C_1v62 | plain | 212 | 3.00 ps | 6.87 of 28.9 ps | 0.72 of 2.0 ps | pass |
| ss_n40C_1v62 | extracted | 199 | 9.00 ps | 7.52 of 44.4 ps | 0.40 of 2.0 ps | miss, cell left out |
| ss_n40C_1v62 | plain | 222 | 4.00 ps | 3.49 of 23.3 ps | 0.59 of 2.0 ps | pass |
| tt_085C_1v80 | extracted | 226 | 3.00 ps | 3.93 of 21.1 ps | 1.35 of 4.7 ps | pass |
| tt_085C_1v80 | plain | 277 | 2.00 ps | 3.09 of 13.4 ps | 0.67 of 2.0 ps | pass |
| ff_125C_1v98 | extracted | 221 | 4.00 ps | 1.09 of 10.1 ps | 0.86 of 2.0 ps | pass |
| ff_125C_1v98 | plain | 342 | 3.00 ps | 1.03 of 10.9 ps | 1.34 of 2.0 ps | pass |

In those parts most constraint worsts lay in recovery_rising, many of them in the last CLK interval (1.0 to 1.5 ns). The extracted part at ss_n40C_1v62 missed there by 9.00 ps (RESET_B 1.4375 ns, CLK 1.4375 ns), so its cell left the extracted library at that corner. Two parts reached exactly 5.00 ps, the gate, which replay keeps to 1e-6 ps so that 0.2025 - 0.1975 ns passes.

### Histograms

Replay writes each arc kind's errors as a share of their limit, in tenths, as a PNG beside the per-cell file and as text. A bin holds the shares up to and including its upper edge, so an error of exactly the limit, which passes, counts under it. These counts come from the sample runs of the CI section above and, for the whole sg13g2 sample, from its replay at commit e1ab3be.

| Cell | Kind | <=0.1 | <=0.2 | <=0.3 | <=0.4 | <=0.5 | 0.5 to 1.0 | past the limit |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1, extracted | constraint | 42 | 34 | 1 | 6 | 0 | 2 | 0 |
| | delay | 69 | 11 | 0 | 0 | 0 | 0 | 0 |
| | slew | 67 | 11 | 0 | 2 | 0 | 0 | 0 |
| sg13g2_dfrbp_2, narrowed | constraint | 20 | 4 | 1 | 0 | 0 | 0 | 0 |
| | delay | 164 | 8 | 0 | 0 | 0 | 0 | 0 |
| | slew | 166 | 6 | 0 | 0 | 0 | 0 | 0 |
| sg13g2_dfrbp_2, whole sample | constraint | 63 | 12 | 1 | 0 | 0 | 0 | 0 |
| | delay | 203 | 15 | 2 | 0 | 0 | 0 | 0 |
| | slew | 212 | 8 | 0 | 0 | 0 | 0 | 0 |

Constraint errors come in steps of the 1 ps resolution, a fifth of their limit, which is why they gather in every other bin.

### Random draw

A draw with a seed replays as many points as the fixed set, at random inside each table's grid. It is a score and no gate.

- `garace replay --seed 1` on sg13g2_dfrbp_2 at commit 133ec14 drew 761 points. The worst errors were 1.00 ps for constraints, 4.39 ps against 19.2 ps for delays and 0.93 ps against 2.0 ps for slews.
- A draw at review with seed 1220 on the committed sky130_fd_sc_hd__dfrtp_1 sample at ss_125C_1v62, plain, found RESET_B recovery_rising 5.00 ps off at RESET_B 1.339 ns and CLK 0.0995 ns, on the unsafe side. That point lay inside a cell in the last RESET_B interval, where the fixed set had no point. It stood in the pending list, and every draw of that cell and corner now replays it.
- `garace replay --seed 1220` on the release part at ss_125C_1v62, plain, on the grid derived again (characterised at commit 83c172d, replayed with the same binary) replayed 214 points, the draw and the survivor, and passed. The survivor's point gave 0.3252 ns in the table and 0.3242 ns in ngspice, 1.00 ps. The worst errors were 2.00 ps for constraints, 7.18 ps against 29.9 ps for delays and 2.44 ps against 16.6 ps for slews. Its row has left the pending list.

No draw was run on the extracted sky130 sample.

### Second simulation

`make second` reads the recovery_rising table of the committed sg13g2_dfrbp_2 sample at RESET_B 0.8 ns and CLK 0.11 ns, between grid points on both axes. CI no longer builds that table (the sample is narrowed), so the test reads the committed whole sample, which signoff's samples configuration judges in the same run. It simulates that point in ngspice decks of its own at a 1 ps step, half the kit's, with no part of the bench or the search, and brackets the table value by the replay gate plus the 1 ps resolution, 6 ps. At the value plus 6 ps Q must settle within 10% of its rail and the CLK-to-Q delay must stay within 10% of its value at a wide separation. At the value minus 6 ps one of the two must fail. The test refuses a point where twice the value, half of it or the lookup with the axes swapped lies within 6 ps of the value, so a table off by a factor of 2 or with swapped axes cannot pass. The figures below come from the test at commit cd8554a, on the sample characterised over both clock histories at commit 7b774dd. The table gave 309.9 ps there, and 70.7 ps with the axes swapped. On the sample under the time-step scheme (characterised at commit 99d16b8) the test with the code of commit 39fcb8b gave the same table values and every figure below to the digit. On the sample with the clock at rest alone (commit b35c074) the same test at commit 076c3d1 gave 309.5 ps and the same verdicts.

| Separation | Q at the end | CLK-to-Q | Result |
|---|---|---|---|
| 3517 ps (wide) | 1.200 V | 258.9 ps | reference, limit 284.8 ps |
| 315.9 ps (value plus 6 ps) | 1.200 V | 278.4 ps | passes both |
| 303.9 ps (value minus 6 ps) | 1.200 V | 290.5 ps | fails push-out |

We also ran the test at commit 87100b4, with its 5 ps step of that time, on three damaged copies of the committed sample, one with the recovery values doubled, one with them halved and one with the template's axes swapped. It failed on each. With the doubled table the cell still passed both criteria 6 ps below its 619.4 ps, and with the other two it did not capture 6 ps above their 154.9 ps and 70.7 ps.

The second point covers the clock's history. It reads the recovery_rising table of the sky130 CI file that `make sample` has just built (tt_025C_1v80, extracted) at RESET_B 0.08 ns and CLK 0.0531 ns, between grid points on both axes, and simulates it on the extracted netlist of that build with the kit's models, in decks of its own at a 1 ps step. CLK makes one pulse at the table's sharpest clock slew, 1 ns high, while RESET_B is low, and the event follows the pulse's end by 0.5 ns, in the wide reference as in the bracket. The bracket and the refusals are those of the first point. The figures below come from the test run in the build of commit 0297725, and the CI trial run of this landing (commit 725c444, on the file built under the time-step scheme) gave the same table values and every figure to the digit. The table gave -137.6 ps, and -151.2 ps with the axes swapped.

| Separation | Q at the end | CLK-to-Q | Result |
|---|---|---|---|
| 2222 ps (wide) | 1.800 V | 268.2 ps | reference, limit 295.0 ps |
| -131.6 ps (value plus 6 ps) | 1.800 V | 289.9 ps | passes both |
| -143.6 ps (value minus 6 ps) | 1.800 V | 297.9 ps | fails push-out |

The same test on the CI sample committed before the clock's history was searched (characterised at commit b35c074 with the clock at rest only) failed, as it should. That table gave -158.0 ps at the point, and at -152.0 ps the CLK-to-Q delay after the pulse was 305.0 ps against the 295.0 ps limit. The rest state alone lies about 20 ps on the unsafe side there, which the review's own deck had also found (-157.8 ps at rest, -138.4 ps after one pulse).

The third point covers a preset pin. It reads the SET_B recovery_rising table of the committed sample of sky130_fd_sc_hd__dfstp_2 (tt_025C_1v80, extracted, commit 60a28c9, built at 7a632a0) at SET_B 0.1 ns and CLK 0.3 ns, between grid points on both axes. `make second` extracts that cell's netlist with `garace netlist` first, since no earlier stage of `make test` writes it. The test takes the pin's part from the cell's ff group (`preset : "!SET_B"`), so it drives D low, releases SET_B on its rising edge and times CLK to Q falling. Q must settle within 10% of ground. The sample's header gives one clock pulse during the assertion as the larger history at all 100 entries, so the decks put that pulse in the preset as the sky130 reset point does. The bracket and the refusals are those of the first point. With the code of commit edd1b75 both RESET_B points gave every figure above to the digit, the sky130 one on the committed CI sample of commit 725c444 in place of a fresh build. The figures below come from the test at commit edd1b75. The table gave -161.2 ps, and -88.2 ps with the axes swapped.

| Separation | Q at the end | CLK-to-Q | Result |
|---|---|---|---|
| 2667 ps (wide) | 0.000 V | 377.6 ps | reference, limit 415.4 ps |
| -155.2 ps (value plus 6 ps) | 0.000 V | 401.3 ps | passes both |
| -167.2 ps (value minus 6 ps) | 0.000 V | 437.8 ps | fails push-out |

We ran the same test at commit edd1b75 on five damaged copies of that sample, kept outside the repository. It failed on each.

| Damage | Table at the point | Outcome |
|---|---|---|
| SET_B recovery values doubled | -322.4 ps | no capture at -316.4 ps, Q stays at 1.800 V |
| SET_B recovery values halved | -80.6 ps | passes both at -86.6 ps, CLK-to-Q 381.7 ps |
| Template axes swapped | -88.2 ps | passes both at -94.2 ps, CLK-to-Q 382.4 ps |
| Preset made active high (`preset : "SET_B"`) | not read | refused, the table has no fall_constraint for a falling release |
| SET_B named as a clear (`clear : "!SET_B"`) | not printed | D driven high, Q keeps its preset value, no capture at the wide separation |

The fourth point covers the latch. It reads the RESET_B recovery_falling table of the committed sample of sky130_fd_sc_hd__dlrtp_1 (tt_025C_1v80, extracted) at RESET_B 0.1 ns and GATE 0.8 ns, between grid points on both axes, on the extracted netlist that `make second` writes first. The test takes the measured edge from the cell's storage group. A `latch` group with `enable : "GATE"` closes on GATE falling, so the test reads recovery_falling on GATE, and a latch group that implies the other edge leaves no table to read. The decks work as follows.

- RESET_B is low from time zero and D is high.
- GATE is high, the latch open, from the operating point. While RESET_B is low it makes one low pulse at the table's sharpest GATE slew, 1 ns low between its ramps, because in the committed sample that pulse sets every recovery entry where the two histories differ, 62 of 99.
- RESET_B rises, and GATE falls at the release plus the separation.
- An open latch passes the release to Q, so push-out is the RESET_B-to-Q delay timed from the release, against its value with GATE falling 3.5 ns after the release.

The bracket and the refusals are those of the first point. With the code of commit 9f02ed8, which reads the storage group and measures in a control block, the three flop points gave every figure above to the digit, the sky130 reset point on the committed CI sample in place of a fresh build. On the committed latch sample, at commit d930414, the table gives -254.1 ps at the point and -16.5 ps with the axes swapped, and the test passed (39 s).

| Separation | Q at the end | RESET_B-to-Q | Result |
|---|---|---|---|
| 3500 ps (wide) | 1.800 V | 111.4 ps | reference, limit 122.5 ps |
| -248.1 ps (value plus 6 ps) | 1.800 V | 118.9 ps | passes both |
| -260.1 ps (value minus 6 ps) | 1.800 V | 127.8 ps | fails push-out |

We developed the point before the sample existed, on a library of the same cell built on the kit's base grid (0.01, 0.5 and 1.5 ns on both axes), placed at the sample's path and kept out of the repository, where the table gave -253.6 ps at the point. Bisected to 0.7 ps in the test's own decks, the boundary there lies between -254.9 and -254.2 ps with either GATE history. At the grid point RESET_B 0.5 ns, GATE 0.5 ns it lies between -160.5 and -159.8 ps after the pulse and between -161.9 and -161.2 ps at rest, where that library gives -160 ps.

We ran the test on three damaged copies of that base-grid library and with two faults put into its deck, each outside the repository. It failed on each.

| Damage | Table at the point | Outcome |
|---|---|---|
| Recovery values doubled | -507.3 ps | no capture at -501.3 ps, Q stays at 0.000 V |
| Recovery values halved | -126.8 ps | passes both at -132.8 ps, RESET_B-to-Q 111.1 ps |
| Template axes swapped | -15.1 ps | passes both at -21.1 ps, RESET_B-to-Q 111.3 ps |
| GATE resting low and its measured edge rising | -253.6 ps | passes both at -259.6 ps, Q taken when GATE opens, 142.0 ps |
| Push-out timed from GATE's closing edge | -253.6 ps | refused, the wide reference gives -3388.6 ps, which is not a delay |

### Base grids

On the kits' base grids, before refinement, the same replay missed. sky130_fd_sc_hd__dfrtp_1 at ss_125C_1v62 missed by 130 ps on the CLK low pulse width and by up to 22 ps on recovery, and sg13g2_dfrbp_2 by 79 ps on the CLK low pulse and 6.8 ps on a Q_N slew against 3.2 ps (runs `garace replay` on this machine before the grids were committed). Refinement is what brings both under the gates.

## Kit tables

signoff's reference item compares our delays and slews with the kit's tables at the corners the kit ships, at our grid points, with the kit's table interpolated there. The bound is 10% on the extracted netlist and 25% on the plain one. We record beside it signoff's median error of our constraints against the kit's, which no bound judges.

| Cell, corner | Netlist | Median of delays and slews | Bound | Result | Median of constraints | Run |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1, tt_025C_1v80 | extracted | 9.05% | 10% | pass | 19.7% | CI trial run of this landing, under the time-step scheme, commit 725c444 |
| sky130_fd_sc_hd__dfrtp_1, tt_025C_1v80 | extracted | 8.96% | 10% | pass | 19.7% | CI trial run of the previous landing, over both clock histories, 862 entries |
| sky130_fd_sc_hd__dfrtp_1, tt_025C_1v80 | extracted | 8.96% | 10% | pass | 18.8% | CI trial run of an earlier landing, clock at rest, sample at the 4 ps step |
| sg13g2_dfrbp_2, typ_1p20V_25C | plain | 3.68% | 25% | pass | 4.36% | the committed whole sample with the pulse widths at the pulse loads, `signoff run signoff/sg13g2-samples.toml` on the sample of commit e1ab3be |
| sg13g2_dfrbp_2, typ_1p20V_25C | plain | 3.68% | 25% | pass | 4.32% | the whole sample under the time-step scheme, `signoff run signoff/sg13g2-samples.toml` with the code and sample of commit 39fcb8b |
| sg13g2_dfrbp_2, typ_1p20V_25C | plain | 3.68% | 25% | pass | 4.29% | the whole sample over both clock histories then committed, `signoff run signoff/sg13g2-samples.toml` at commit cd8554a |
| sg13g2_dfrbp_2, typ_1p20V_25C | plain | 3.68% | 25% | pass | 4.21% | the whole sample with the clock at rest alone at the 2 ps step, `signoff run signoff/sg13g2-samples.toml` at commit 076c3d1 |
| sg13g2_dfrbp_2, typ_1p20V_25C | plain | 3.26% | 25% | pass | 4.15% | CI trial run, the whole sample at the 10 ps step that it replaced |
| sg13g2_dfrbp_2, typ_1p20V_25C, narrowed | plain | 3.76% | 25% | pass | 2.51% | CI trial run of this landing, the file with its clock-to-output delays, commit 725c444 |
| sg13g2_dfrbp_2, typ_1p20V_25C, narrowed | plain | 2.51% | 25% | pass | 2.51% | CI trial run of an earlier landing, the file with its pulse widths alone, and signoff gave the same figure for both medians |
| sky130_fd_sc_hd__dfrtp_1, tt_025C_1v80 | extracted | 9.23% | 10% | pass | 18.8% | CI run of the previous landing, 10 ps step |
| sky130_fd_sc_hd__dfrtp_1, ss_100C_1v60 | extracted | 25.08% | 10% | miss, corner left out | 25% | release part, commit 3c0f462 |
| sky130_fd_sc_hd__dfrtp_1, ss_100C_1v60 | plain | 35.90% | 25% | miss, corner left out | 51% | release part over both clock histories, commit 0aef236, 488 entries |
| sky130_fd_sc_hd__dfrtp_1, tt_025C_1v80 | plain | 28.99% | 25% | miss, corner left out | not recorded | release part over both clock histories, commit 66c49df, 4,040 entries |
| sky130_fd_sc_hd__dfrtp_1, ff_n40C_1v95 | extracted | 5.67% | 10% | pass | 12.0% | release part, commit 5ba6840 |

The earlier release parts gave these medians, with the shared reference and three rounds of refinement:

| Cell, corner | Netlist | Entries | Median of delays and slews | Bound | Result | Median of constraints |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1, tt_025C_1v80 | extracted | 674 | 8.70% | 10% | pass | 27.7% |
| sky130_fd_sc_hd__dfrtp_1, tt_025C_1v80 | plain | 1332 | 23.08% | 25% | pass | 54.9% |
| sky130_fd_sc_hd__dfrtp_1, ss_100C_1v60 | extracted | 340 | 25.08% | 10% | miss, corner left out | 27.3% |
| sky130_fd_sc_hd__dfrtp_1, ss_100C_1v60 | plain | 488 | 35.71% | 25% | miss, corner left out | 53.9% |
| sky130_fd_sc_hd__dfrtp_1, ff_n40C_1v95 | extracted | 940 | 5.28% | 10% | pass | 18.5% |
| sky130_fd_sc_hd__dfrtp_1, ff_n40C_1v95 | plain | 2444 | 18.28% | 25% | pass | 38.5% |

On its new grid the CI sample's median of delays and slews moved from 8.70% to 9.23% and its median of constraints from 27.7% to 18.8%, and at the 4 ps step to 8.96% and 18.8%. The new grid holds other points, so the medians are taken over other sets, and we have not split the change between the grid and the reference per point.

In the earlier parts the extracted netlist brought the sky130 medians from 23% to 9% at tt_025C_1v80 and from 18% to 5% at ff_n40C_1v95, and at ss_100C_1v60 both netlists missed. There the kit's CLK-to-Q fall at the smallest slew and load is 667 ps, against 468 ps on the extracted netlist and 303 ps on the plain one, while signoff's own ngspice runs agree with our tables within 5% or 2 ps. The gap therefore lies between the kit's device models at that corner and the kit's own ss_100C_1v60 tables, and we cannot close it from our side. Both corners stand in the pending list with their medians.

The plain library at ff_n40C_1v95 is also left out, for another gate: signoff's arcs check found the CLK-to-Q rise slew between grid points (CLK slew 1.075 ns, load 0.603 fF) at 18.22 ps in the table and 16.14 ps in ngspice, 2.08 ps against 2 ps. Our replay set had no point in that cell of the grid.

### Constraints against the kit

`garace compare` lists our recovery and removal against the kit's at the grid points both tables share. The kit indexes ss_100C_1v60 at 0.01, 2.5 and 5 ns, so only the point at 0.01 ns on both axes is shared there.

| Corner | Netlist | Points | Recovery, median of the absolute difference | Removal, the same | Run |
|---|---|---|---|---|---|
| tt_025C_1v80 | extracted | 9 | 142.4 ps | 63.4 ps | the CI sample over both clock histories, commit dfffe5f |
| tt_025C_1v80 | extracted | 9 | 142.2 ps | 63.4 ps | the CI sample at the 4 ps step with the clock at rest, commit b35c074 |
| tt_025C_1v80 | extracted | 9 | 141.2 ps | 63.4 ps | the CI sample at the 10 ps step, commit b0bbc70 |
| tt_025C_1v80 | extracted | 9 | 136.4 ps | 63.4 ps | earlier release part |
| tt_025C_1v80 | plain | 9 | 253.0 ps | 178.2 ps | earlier release part |
| ss_100C_1v60 | extracted | 1 | 196.9 ps | 203.9 ps | earlier release part |
| ss_100C_1v60 | plain | 1 | 304.9 ps | 336.9 ps | earlier release part |
| ff_n40C_1v95 | extracted | 9 | 63.3 ps | 23.8 ps | earlier release part |
| ff_n40C_1v95 | plain | 9 | 156.3 ps | 96.5 ps | earlier release part |

The CI sample's table at tt_025C_1v80, extracted, in ns (commit dfffe5f, 4 ps step, over both clock histories):

| Constrained slew | Related slew | Recovery, ours | Recovery, kit | Removal, ours | Removal, kit |
|---|---|---|---|---|---|
| 0.01 | 0.01 | -0.1270 | -0.2287 | 0.2440 | 0.3011 |
| 0.01 | 0.5 | -0.2550 | -0.3782 | 0.3570 | 0.4347 |
| 0.01 | 1.5 | -0.3290 | -0.5032 | 0.4270 | 0.5548 |
| 0.5 | 0.01 | -0.0090 | -0.1012 | 0.3950 | 0.4360 |
| 0.5 | 0.5 | -0.1570 | -0.2605 | 0.5050 | 0.5684 |
| 0.5 | 1.5 | -0.2420 | -0.3927 | 0.5710 | 0.6836 |
| 1.5 | 0.01 | 0.3230 | 0.1690 | 0.6690 | 0.7029 |
| 1.5 | 0.5 | 0.1180 | -0.0244 | 0.7730 | 0.8292 |
| 1.5 | 1.5 | 0.0080 | -0.1762 | 0.8310 | 0.9371 |

Against the sample with the clock at rest (commit b35c074), the clock's history moved six of the nine recovery values later by 8 to 32 ps and left the three at a constrained slew of 1.5 ns and every removal value where they were.

Our recovery is 92 to 184 ps later than the kit's at every point, so it asks more margin of a reset release. Our push-out criterion may account for part of that; we did not measure the pass-fail boundary alone. Our removal is 30 to 130 ps shorter than the kit's, so it asks less, and a timing engineer who signs off removal against our library accepts a release closer to the clock edge than the kit allows. signoff's arcs check found the cell working at our removal and disturbed 30% short of it at one grid point, so the value holds for the transistors there. We do not know the criterion the kit's own characterisation used. A unit test checks `garace compare` against a hand calculation at one point (ours 0.4100 ns, kit 0.4000 ns, 10.0 ps) on tables whose axes are in opposite orders.

## Timed paths

`garace paths` times two small netlists of each written cell in OpenSTA and in ngspice, at a clock slew on the delay grid and one between grid points. The clock-to-Q chain is three flops on one clock, Q of each into D of the next. In the reset chain Q of a launching flop drives RESET_B of a capturing flop, so the clear arc is timed (the launching clock to the capturing RESET_B and, through the clear arc, to its Q), and the recovery check on that RESET_B is judged. Each flop has its own clock at one period with a 50% duty cycle, the capturing one offset by a latency. The period gives each CLK pulse at least 1.5 times the library's min_pulse_width at that slew and holds the characterisation's 2 ns capture window before the next capturing edge; the CI cells get 2.18 to 2.46 ns. OpenSTA reports the recovery slack at two offsets, the line through them (slope one) gives the zero-slack offset, and a second run there must report zero slack to 0.5 ps. ngspice bisects the offset to 1 ps with the characterisation's criteria, Q settled to the captured level and its crossing within 10% of the clock-to-Q at a wide offset, the more conservative as the library writes; the pass-fail boundary alone is a figure beside it. The recovery error is |OpenSTA - ngspice| as a share of the launching clock to the capturing RESET_B's release, against the same 10%. The CI times the sky130 cell alone, since the narrowed sg13g2 file has no recovery or clear table; the sg13g2 cell's paths run in the release parts. The sky130 figures come from the CI trial run of this landing at commit 725c444, on the CI sample under the time-step scheme. Against the sample it replaced (`garace paths` at commit 0297725) the clock chain's worst moved from 0.60% to 0.57%, every recovery offset by 0.06 ps, and the recovery errors stayed the same. The sg13g2 figures come from `garace paths` with the code of commit 39fcb8b on the committed whole sample under the time-step scheme, merged in the build folder of its characterisation. Against the sample it replaced (code of commit 7b774dd) every offset moved by 0.04 ps and the worst reset-chain error from 4.45% to 4.43%, and against the sample with the clock at rest alone (code of commit f6f077b) by 0.7 ps or less. The release parts run the same check on their merged library.

| Library | Clock chain | Reset chain | Recovery | Limit |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1, tt_025C_1v80, extracted | 8 paths, worst 0.57% | 6 paths, worst 0.11% (clock 0.0531 ns to capture/RESET_B fall) | 2 checks, worst 0.70% (clock 0.0531 ns) | 10% |
| sg13g2_dfrbp_2, typ_1p20V_25C, plain | 8 paths, worst 0.41% | 6 paths, worst 4.43% (clock 0.0966 ns to capture/Q fall) | 2 checks, worst 2.18% (clock 0.1353 ns) | 10% |

The recovery checks, in ns:

| Library | Clock slew | Period | CLK high, low min | Release arrival | OpenSTA offset | ngspice offset | Error | Pass-fail offset | Its error |
|---|---|---|---|---|---|---|---|---|---|
| sky130, tt_025C_1v80, extracted | 0.0531 | 2.18 | 0.126, 0.193 | 0.28702 | 0.14673 | 0.14873 | 0.70% | 0.09273 | 18.81% |
| | 0.0705 | 2.24 | 0.129, 0.197 | 0.29335 | 0.14586 | 0.14786 | 0.68% | 0.09286 | 18.07% |
| sg13g2, typ_1p20V_25C, plain | 0.0966 | 2.33 | 0.161, 0.161 | 0.26123 | 0.36158 | 0.36658 | 1.91% | 0.34958 | 4.59% |
| | 0.1353 | 2.46 | 0.226, 0.226 | 0.27545 | 0.36690 | 0.37290 | 2.18% | 0.35690 | 3.63% |

The worst recovery check of each release part on the new grids:

| Corner | Netlist | Worst recovery error | Verdict | Run |
|---|---|---|---|---|
| ss_125C_1v62 | plain | 9.27% (clock 0.0231 ns) | pass | release part, commit 83c172d, clock at rest |
| ss_100C_1v60 | extracted | 9.81% (clock 0.0531 ns) | pass | release part, commit 3c0f462 |
| ff_n40C_1v95 | extracted | 8.27% (clock 0.0231 ns) | pass | release part, commit 5ba6840 |
| tt_025C_1v80 | plain | 10.42% (clock 0.0231 ns; OpenSTA 0.0885 ns, ngspice 0.1075 ns, release arrival 0.1824 ns) | miss, cell left out | release part, commit 3c0f462, clock at rest |
| tt_025C_1v80 | plain | 0.55% (clock 0.0231 ns; OpenSTA 0.10632 ns, ngspice 0.10732 ns, release arrival 0.18202 ns) | pass | release part over both clock histories, commit 66c49df |
| ss_100C_1v60 | plain | 10.77% (clock 0.0381 ns) | miss, cell left out | release part, commit 5ba6840, clock at rest |
| ss_100C_1v60 | plain | 0.98% (clock 0.0381 ns; OpenSTA 0.17561 ns, ngspice 0.17861 ns, release arrival 0.30644 ns) | pass | release part over both clock histories, commit 0aef236 |
| ss_125C_1v62 | plain | 0.69% (clock 0.0231 ns) | pass | the committed sample over both clock histories, commit 0297725 |

Every population's errors, as shares of the 10% limit, go into `histograms.txt` and `paths.<population>.png` beside `paths.txt`. A bin holds the shares up to and including its upper edge, so an error of exactly 10%, which passes, counts under the limit.

| Library | Population | <=0.1 | <=0.2 | <=0.3 | <=0.4 | <=0.5 | 0.5 to 0.9 | <=1.0 | past the limit |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1, extracted | clock chain | 8 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| | reset chain | 6 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| | recovery | 0 | 0 | 0 | 0 | 0 | 1 | 1 | 0 |
| sg13g2_dfrbp_2 | clock chain | 8 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| | reset chain | 0 | 4 | 0 | 0 | 2 | 0 | 0 | 0 |
| | recovery | 0 | 1 | 1 | 0 | 0 | 0 | 0 | 0 |

Before the clock's history was searched, the sky130 recovery check lay near the gate, 9.06% on the CI sample, because the capturing flop's clock runs while the flop is held in reset, as a clock does in a design, and the search started from the operating point with CLK low. On the chain's deck at clock slew 0.0531 ns a third flop with the same D and the same released RESET_B, clocked once with CLK low from time zero, had its push-out boundary at an offset of about 0.124 ns, within 1 ps of OpenSTA's 0.1228 ns of that time, and one CLK pulse while that flop was in reset moved the boundary to the chain's 0.149 ns. With the clock's history searched (`garace paths` at commit 0297725), OpenSTA's zero-slack offset was 0.14679 ns against ngspice's 0.14879 ns, 0.70%. The committed sample at ss_125C_1v62 on the plain netlist, the review's case D4, went from 9.27% in its release part (commit 83c172d) to 0.69% (`garace paths` at commit 0297725 on the new sample, OpenSTA 0.17113 ns against ngspice 0.17313 ns at clock slew 0.0231 ns over a release arrival of 0.29153 ns, at a period of 2.08 ns). The pass-fail boundary alone lies 55 to 86 ps before the ngspice offset on sky130 and 16 to 17 ps before it on sg13g2; the push-out criterion sets the value on both cells, as it does in the library.

On the latch sky130_fd_sc_hd__dlrtp_1 the first chain is three latches with GATE and RESET_B held high, so every latch is open, and D of the first one rises and falls. OpenSTA holds GATE and RESET_B at 1 by case analysis, which makes it read each latch as always open and time its D-to-Q arc like a combinational one from D's own arrival. D is launched by a virtual clock at zero with the bench's slew, taken on the D-to-Q table's slew axis as the flop's clock slew is on its clock-to-Q axis. A clock on GATE would instead make each D a latch endpoint and pass data to Q only by borrowing within the open window, which is not the bench. OpenSTA still takes the slew at an open latch's Q from the GATE-to-Q table at GATE's zero slew rather than from the D-to-Q table, which the hand-calculated unit test shows; on the sky130 latch both tables give the output stage's slew. The RESET_B chain runs as on the flops, with GATE as the clock and two changes. The capturing latch's recovery check closes on its falling GATE, so its GATE rests high and falls the offset after each launching edge. Its push-out reference is the release to Q while it is open, timed from the release as the characterisation times it. The period holds the 2 ns capture window in GATE's low phase, since an open latch follows D again half a period after it closes, and the launching D changes in the middle of that phase. The latch's figures stand in the section on the latch, above.

## Doubled-length fault

We chose the transistor by measurement at ss_125C_1v62 on the plain netlist. The step study of that time (`garace step --steps 10 --spice COPY`, before it measured the Q crossing) searched the recovery with a 10 ps step at three grid points, each time from a copy of the kit netlist with one device at twice its length.

| Device doubled (kit's SPICE) | Role | 0.01, 0.01 ns | 1.5, 1.5 ns | 0.0406, 0.0406 ns |
|---|---|---|---|---|
| none | | -154 | -2 | -155 |
| X22 | RESET_B NMOS of the slave NAND, in series with X11 | -148 | -19 | -149 |
| X26 | RESET_B PMOS of the slave NAND | -146 | 0 | -148 |
| X13 | RESET_B NMOS of the master | -154 | -2 | -155 |
| X15 | RESET_B PMOS of the master | -156 | -1 | -157 |
| X27 | master feedback NMOS above X13 | -156 | -1 | -157 |
| X11 | slave NAND input NMOS, on the clock side | -161 | -57 | -162 |

Values are recovery in ps. X22 moves the recovery furthest of the devices RESET_B drives, by 17 ps at the slow corner of the grid, so the fault doubles its length. Magic numbers the devices differently, so the fault finds the transistor by its nets (gate RESET_B, channel on a_1462_47#; X12 in our extraction). It damages a copy of the CI sample's extracted netlist under `build/fault/`, characterises recovery again from it at tt_025C_1v80, and runs replay, which extracts its netlist from the kit's layout afresh. On the new grid, in a copy of the project at commit b0bbc70 on this machine (`make fault-netlist` and then `garace replay`), that replay failed with 40.00 ps against 5 ps at RESET_B recovery_rising (CLK 0.542 ns, RESET_B 1.167 ns), while delays and slews stayed as in the clean run. On the earlier grid it had failed with 48.00 ps. At the 4 ps step, in a copy of the CI trial clone at commit 4d64810, the fault's command (`make fault-netlist`, then `garace replay ... --families recovery --jobs 2`, which replays the recovery family alone and writes no verdict) failed with 40.00 ps against 5 ps at RESET_B recovery_rising, CLK 0.542 ns and RESET_B 1.167 ns, and the same command on the clean copy passed.

## signoff

In the CI trial run of this landing (`.ci/run` in a fresh clone of commit 725c444, held to two cores) all four configurations ended in SIGNOFF PASS. sky130-ci and sg13g2-ci passed rebuilt, and both fresh files equal their committed copies less the run line. signoff's arcs check found every delay and slew within 5% or 2 ps of its own ngspice runs (23 items on sky130, 26 on the narrowed sg13g2 file with its clock-to-output arcs, and 36 on the whole sg13g2 sample of the samples configuration), capacitance and the leakage states within its factor, and each cell working at its recovery, removal and pulse width and disturbed 30% short of them where the file holds them. Its liberty check names the clear arcs as left out of the narrowed sg13g2 file. The faults check caught all four planted faults, the clock-sense fault again on sg13g2_dfrbp_2 as the specification names it.

An earlier trial, at commit 50686a4, had stopped at the narrowed sg13g2 replay, which compared no pulse point because of a labelling fault in replay that commit c4f51b0 mends, and the doubled-length fault then still replayed every family; its command now replays the recovery family alone (below).

| Fault | Caught by |
|---|---|
| recovery and removal swapped, sky130_fd_sc_hd__dfrtp_1 at tt_025C_1v80, extracted | signoff's arcs check on removal |
| pulse-width reduction taking the smallest value | `cargo test --release --locked pulse_reduce`, which printed `test result: FAILED` |
| the RESET_B NMOS of the slave NAND at twice its length, same cell-corner | `garace replay`, which printed `misses the replay gate at RESET_B recovery_rising` |
| clock sense flipped, on sg13g2_dfrbp_2 at typ_1p20V_25C, whose narrowed CI file holds the CLK to Q arcs | signoff's liberty check, the arcs' edge against the function |

On the earlier grids, `make release KIT=sky130` at commit c5460a1, with every part already built, ran each part's own configuration and then the two whole-release configurations.

| Configuration | Verdict |
|---|---|
| the nine parts that keep their cell | SIGNOFF PASS |
| sky130-extracted-ss_100C_1v60, sky130-plain-ss_100C_1v60 | SIGNOFF FAIL on the kit median |
| sky130-plain-ff_n40C_1v95, sky130-plain-ff_125C_1v98 | SIGNOFF FAIL on a CLK-to-Q slew of the arcs check |
| sky130-extracted-ss_n40C_1v62 | SIGNOFF FAIL, with no library, since replay took its one cell out |
| sky130 (extracted, seven corners) | SIGNOFF OPEN, with ss_100C_1v60 and ss_n40C_1v62 dropped and listed |
| sky130-plain (plain, seven corners) | SIGNOFF OPEN, with ss_100C_1v60, ff_n40C_1v95 and ff_125C_1v98 dropped and listed |

The command ended with exit status 1 and named the five failing parts, as it should while the pending list holds their rows. It ran again at commit 5a09e36, where the release corners come from the kit file through `garace corners`, with the same verdicts.
