# garace

garace characterises the asynchronous constraints of flip-flops and latches. For each reset and set pin it finds recovery, removal and minimum pulse width, and it adds the clock-to-Q, clear and preset delays that a usable timing view needs, and a latch's D-to-Q delay. It writes one Liberty file per cell and corner. Every table and value in that file comes from our own ngspice runs on the kit's own device models and netlists. From the kit's Liberty we read only header facts (units, thresholds, slew derating), pin names, cell area and the base index vectors. OpenSTA and Yosys read the result.

We cover the sky130 kit (sky130_fd_sc_hd) and the ihp-sg13g2 kit (sg13g2_stdcell). The specification lists the cells, corners and arcs, and the architecture gives the design. These cells are built so far.

| Cell | Asynchronous pins | Built at |
|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | RESET_B | the sky130 release parts, and in every CI run at tt_025C_1v80 (extracted); the pending list names the corners not built again on the current bench |
| sky130_fd_sc_hd__dfstp_2 | SET_B | tt_025C_1v80 (extracted), committed sample |
| sky130_fd_sc_hd__dfbbp_1 | RESET_B and SET_B, Q and Q_N | tt_025C_1v80 (extracted), committed sample |
| sky130_fd_sc_hd__dlrtp_1 | RESET_B, a latch open while GATE is high | tt_025C_1v80 (extracted), committed sample |
| sg13g2_dfrbp_2 | RESET_B, Q and Q_N | typ_1p20V_25C (plain), committed sample, and its pulse widths and clock-to-output delays in every CI run |
| sg13g2_sdfbbp_1 | RESET_B and SET_B, scan (SCD, SCE), Q and Q_N | not yet; its grid at typ_1p20V_25C (plain) is being refined, and its pending row says which table groups are done |

The pending list names every cell and corner still to be built.

## Design

garace is one Rust binary. It resolves a corner, a cell description and a kit into a job, renders a SPICE deck, and runs the searches in long-lived ngspice sessions on a small pool of workers. The tables it fills are written as per-cell Liberty under `build/cell/<kit>/<netlist>/<corner>/`. Each per-cell file is then replayed at points the search never saw, and the replay writes a verdict beside it. The merge joins the passing cells of one corner into one library under `build/lib/<kit>/<netlist>/<corner>/`.

A cell is characterised on one of two netlists.

| Netlist | Source | Kits |
|---|---|---|
| plain | the cell's subcircuit cut from the kit's SPICE | sky130, sg13g2 |
| extracted | the kit's `.mag` layout extracted afresh by Magic with `extract/extract.tcl`, each net's capacitance lumped to the substrate node | sky130 |

A plain file describes the schematic without the layout's wiring capacitance. It serves the comparison with the kit's tables and is not for signing off a chip, for which the extracted files are used. We extract no sg13g2 layout, so every sg13g2 file is plain.

The extracted netlist keeps the kit subcircuit's port order. garace checks that its ports and transistors (model, nets, width and length) are those of the kit's SPICE and that it carries capacitance, and it stops otherwise. The kit's own sky130 tables were made from extracted layouts, so the sky130 library we ship and the sky130 CI sample use the extracted netlist.

Cell descriptions live in `cells/<kit>/`, one TOML file per cell with pin roles, active levels, function and the legal side states. The named corners, model sections and layout folders of each kit live in `corners/`. Refined index vectors are committed per netlist, cell and corner in `cells/<kit>/grids/<netlist>/`, since the two netlists bend their tables differently.

## The latch

sky130_fd_sc_hd__dlrtp_1 follows D while GATE is high and holds it once GATE falls, so its arcs differ from a flop's.

| Arc | Liberty | How we measure it |
|---|---|---|
| GATE to Q | `rising_edge`, non_unate | GATE opens on D opposite the stored value and Q follows |
| D to Q | `combinational`, positive_unate | GATE held open, D rises and falls in one transient |
| RESET_B to Q | `clear`, positive_unate, both edges | Q falls from a stored 1 with GATE closed at either D or open with D high, the slowest of the three; Q rises on the release with GATE open and D high |
| Recovery and removal of RESET_B | `recovery_falling`, `removal_falling`, related pin GATE | on GATE's closing edge, with D high; recovery's push-out is timed from the release, against the release-to-Q delay with GATE falling 1 ns plus both full ramps after the release |
| Pulse widths | `min_pulse_width` on GATE high and RESET_B low | a GATE low pulse has nothing to fail; the RESET_B pulse is searched with GATE closed, since an open latch takes D again once the pin releases |

GATE rests high, open, before its closing edge. In the second clock history it makes one low pulse during the assertion, 1 ns low between its ramps. A side state with GATE open and the stored value other than D cannot be held, so no search, delay or leakage state uses one.

## The scan flop

sg13g2_sdfbbp_1 captures D while SCE is low and SCD while SCE is high, and has an active-low clear (RESET_B) and preset (SET_B). Its `ff` group takes next_state `(SCE&SCD)|(!SCE&D)` from the cell description. Characterisation clocks the cell once at every level of D, SCD and SCE from both stored values and stops where Q disagrees with that next_state. clear_preset_var1 and clear_preset_var2 come from its own simulation of both pins asserted.

| Arc | How we measure it |
|---|---|
| Recovery and removal of RESET_B and SET_B | searched at SCE 0 and at SCE 1, each in both clock histories, and the largest of the four is written |
| Pin under test and data pins | the pin that SCE selects is driven opposite to the value the pin forces, and the pin it leaves is held at that value, so a capture of the wrong pin shows on Q |
| Pulse widths of CLK high, CLK low, RESET_B low and SET_B low | every side state of the flop at both SCE levels, the largest written |
| CLK to Q and Q_N | one arc without a `when`, the slower of the two SCE levels at each point |
| Clear and preset to Q and Q_N | the slowest of the side states at both SCE levels |

In every side state the data pin that SCE leaves is held opposite to the one it selects. The cell group's comment names the SCE level that set each constraint table's largest entry. Setup and hold of D, SCD and SCE are not built yet.

## Setting up and running

The machine needs ngspice, Magic, Yosys, OpenSTA (as `sta`), the Rust toolchain, the kits under `$PDK_ROOT` and the `signoff` command. Two commands cover normal work.

| Command | What it does |
|---|---|
| `make` | Builds garace and runs the main job on the CI sample. It characterises sky130_fd_sc_hd__dfrtp_1 at tt_025C_1v80 on the extracted netlist and the pulse widths, clock-to-output delays, capacitance and leakage of sg13g2_dfrbp_2 at typ_1p20V_25C on the plain netlist, replays both, and merges the libraries into `build/lib/<kit>/<netlist>/<corner>/`. |
| `make test` | Runs the unit tests, the sample, the second simulation of four recovery points (one of the committed sg13g2 sample with the clock at rest, one of the sky130 file just built with a clock pulse during the reset, one on SET_B of the committed sky130_fd_sc_hd__dfstp_2 sample with a clock pulse during the preset, one on GATE's closing edge of the committed sky130_fd_sc_hd__dlrtp_1 sample with a GATE pulse during the reset), `signoff run` on both CI configurations (each comparing the fresh per-cell file with its committed copy), on the samples configurations of both kits and on the extracted sky130 samples with their netlists extracted again, the Yosys mapping check on the CI libraries, on the set-pin samples and on the latch sample, the timed-path gate on the sky130 sample and on the committed samples of sky130_fd_sc_hd__dfstp_2, sky130_fd_sc_hd__dfbbp_1 and sky130_fd_sc_hd__dlrtp_1, and the print of `signoff/pending`. |

`make workers` builds the sky130 CI cell with one and with three workers into separate build folders and compares the two Liberty files, which must be equal. It takes about as long as the whole CI run, so `make test` does not call it. We run it at every landing that changes the bench or the sessions, and the performance report gives its last run. `FAMILIES=recovery` narrows it.

The whole sg13g2 cell does not fit the CI budget beside the sky130 cell, so CI builds its pulse widths and clock-to-output delays and the release build makes its recovery, removal and clear tables. The committed whole sample of that cell is judged by `signoff/sg13g2-samples.toml` in every CI run, and its timed paths run in the release parts.

CI calls `.ci/run`, which installs what it uses, checks that every tool above is on the path and then calls `make test`. The CI time is recorded in `reports/performance.md`, and the measured errors are in `reports/accuracy.md`.

## Signoff

We need the `signoff` tool to judge the libraries. It checks that OpenSTA and Yosys read them, that the logic agrees with the transistors, and that the arcs agree with fresh ngspice runs. It also compares against the kit medians and runs the planted faults. The CI configurations are `signoff/sky130-ci.toml` and `signoff/sg13g2-ci.toml`, and they name only what CI builds. `signoff/sky130-samples.toml`, `signoff/sky130-extracted-samples.toml` and `signoff/sg13g2-samples.toml` judge the committed per-cell samples as written. A configuration judges every cell it names at every corner it names, so the extracted sky130 samples at tt_025C_1v80 have a configuration of their own. On the extracted netlist the configuration names the very file we characterised (the `extracted` key), and signoff then holds the kit median to the extracted bound.

Only SIGNOFF PASS counts as signed off. SIGNOFF OPEN means that every failure it reports stands in `signoff/pending` by key, with its reason.

## Subcommands

| Subcommand | What it does |
|---|---|
| `characterise` | One cell at one corner into `build/cell/<kit>/<netlist>/<corner>/<cell>.lib`. `--netlist` takes plain (the default) or extracted. `--spice` cuts the cell from another netlist file, `--only` characterises recovery or removal again into the existing tables, and `--families` builds only some arc families for a narrowed sample, whose cell group says so: recovery, removal, pulse, delay (clock to output, and a latch's D to output) and asynchronous (clear or preset to output). |
| `refine` | Per-axis refinement of the constraint, pulse and delay tables, written into `cells/<kit>/grids/<netlist>/`; `--only` names table groups to refine again, and `--from-grid` starts their splitting from the committed grid instead of the kit's base grid. A table not finished yet stands in the grid file as a `[[progress]]` entry with its last finished round and that round's values, and the same command goes on from there, so a refinement may span working sessions. A run of other groups carries such an entry along untouched, and a resumed run adds its own line to the file's header. `--rounds N` stops every table after N finished rounds, the base grid counting as one. Refinement, judging and replay points start from the value the table interpolates there, with a 2 ps bracket whose ends are both simulated. |
| `replay` | Fresh ngspice runs at points the search never saw, on a netlist cut or extracted afresh from the kit, compared with the interpolated tables, and a verdict beside the per-cell file, with the errors of each arc kind as a histogram in PNG and text. `--seed` draws random points instead, as a score for review that writes no verdict, and `--families` replays only some arc families, as a check that writes no verdict either. |
| `netlist` | The cell's netlist into `build/netlist/<kit>/<netlist>/`, cut from the kit's SPICE or extracted from its layout and checked, with no simulation. CI uses it for the committed extracted samples, which signoff simulates on that netlist. |
| `liberty` | The per-cell Liberty written again from the characterised tables in `build/char/`, with no simulation. |
| `merge` | The per-cell files of one corner into `build/lib/<kit>/<netlist>/<corner>/garace_<kit>_<corner>.lib`, by verdict, with the pending rows of what it left out in `left_out.rows` and the hash of each merged file in `merged.json`. |
| `diff` | Every timing table of one cell in two Liberty files, entry by entry, with the largest difference of constraints, delays and slews. It fails where a constraint moved by more than the 1 ps resolution or a delay or slew by 0.25 ps or more, the bounds on which a cost cut is accepted. |
| `compare` | Our recovery and removal tables against the kit's at the grid points both share, as a Markdown table with the median and the largest difference per arc. `--against` takes another Liberty file of the cell instead, such as the committed sample before a change of bench. It is a recorded figure, not a gate. |
| `history` | Recovery and removal at the largest clock slew of each table with the history pulse at the table's sharpest clock slew and at the point's own slew. The two must agree within the 1 ps resolution, or the command fails. |
| `profile` | One typical transient of each arc family at the middle of its grid, recovery and removal near their boundary in both clock histories and the pulse width at its boundary. Each transient's simulated time is split into lead-in, edges and Q's transition, and settle tail, with the time steps ngspice took in each span and the step's CPU. It runs one session, whatever `--jobs` says. |
| `map` | Yosys maps a design of `synth/` (`--design`, `synth/counter.v` by default) with one or more written libraries (`--lib`, given once for each). Every flop must land on a flop cell and every latch on a latch cell, each holding its own asynchronous pins, because dfflibmap otherwise puts a set flop on a clear cell, or a set latch on a clear latch, between inverters. Every scan flop must land on a scan cell. The designs below give each kind of cell a design it can map. |
| `paths` | OpenSTA arrival times on a three-flop chain of the cell, run at both levels of a scan flop's enable, and on a chain through each asynchronous pin, in which one flop's Q drives that pin of the next one, compared with ngspice. Each of those chains also checks recovery on its pin, the capturing clock's offset at zero recovery slack in OpenSTA against the offset at which ngspice just captures, at a legal clock period. On the latch the first chain is three latches held open by GATE, timed from D through each D-to-Q arc, and the recovery check closes on the capturing GATE's falling edge. Every error, a share of the 10% limit, goes into a histogram per population in PNG and text beside `paths.txt`. A verdict for the cell goes under `build/cell/<kit>/<netlist>/<corner>/gates/`. `--lib` judges one per-cell file instead of the merged library, as CI does with the committed samples. |
| `verdicts` | Reads signoff's `report.json` and writes a verdict for each corner it judged and each cell of its library, for the next merge. |
| `corners` | The kit's corners of the specification, shipped then new, from `corners/<kit>.toml`; `make release` walks them. |
| `pending` | Prints `signoff/pending`, and fails on an accuracy gate listed there or on a cell left out that is not listed. |
| `step` | Searches the recovery boundary at three grid points with a 1 ps step, then simulates the passing separation at each print step and largest internal step, and prints the Q crossing's shift against the 1 ps step with the CPU per transient. The kit file records the step it chose and the worst shift. `--loose` studies the time-step scheme instead, at the kit file's steps with each loose cap given: recovery at the same three points and at one point after a clock pulse, removal in both clock histories and a CLK high pulse, each boundary searched again and Q's crossing simulated at the 1 ps boundary. It is a study, so `--force-range` takes it past -40 to 125 C, and its report then ends with a note that the device models are extrapolated there. |

## Mapping designs

| Design | Storage | Kind | Mapped in `make map` with |
|---|---|---|---|
| `synth/counter.v` | four-bit counter and wrap flag | clear flop | each merged library of the CI sample |
| `synth/preset.v` | four-bit shift register seeded by an active-low set | preset flop | the sky130_fd_sc_hd__dfstp_2 sample |
| `synth/set_reset.v` | two-bit status register with an active-low set and reset | clear and preset flop | the sky130_fd_sc_hd__dfbbp_1 sample |
| `synth/latch.v` | four-bit latch of a masked bus, open while gate is high, with an active-low reset | clear latch | the sky130_fd_sc_hd__dlrtp_1 sample |
| `synth/scan.v` | two-bit register chained from scan_in, with an active-low set and reset | clear and preset scan flop | none yet, since no library we write holds sg13g2_sdfbbp_1 (`garace:cell:sg13g2_sdfbbp_1`) |

A library with only sky130_fd_sc_hd__dfstp_2 cannot take the counter, because its flops would land on the set cell between inverters, nor the status register, which Yosys cannot legalise onto a cell with one pin.

Yosys 0.69's dfflibmap maps latches from a library's latch groups, so the latch design goes through the same script as the flops. After synth its latches are `$_DLATCH_PN0_`, open while the gate is high with an active-low clear to 0. Yosys cannot legalise a latch onto a flop cell or a flop onto a latch cell, so a library without cells of the design's storage stops the run. A latch with both a set and a reset, written in the same style, reaches dfflibmap as a plain latch with the set and reset folded into its gate and data, so our designs never leave a `$_DLATCHSR_` type.

### Scan flops

Yosys 0.69's dfflibmap maps a flop whose next_state is one pin, or an enable over the flop's own state. It skips sg13g2_sdfbbp_1, whose next_state `(SCE&SCD)|(!SCE&D)` selects between two pins. We map scan flops in `synth/map.tcl` as follows.

- A library cell is a scan cell where its next_state names more than one pin and not its own state. garace hands these cells to the script.
- Each scan cell has a model in `synth/scan_cells/`, named after it, made of the `$_MUX_` and `$_DFFSR_PNN_` that synth leaves. A scan cell without a model stops the run.
- Yosys reads the libraries' function of the cell with read_liberty and proves it equal to the model on Q before the model is used. clk2fflogic keeps the clock edge in the proof. A garbled next_state, clear, preset or clock edge fails the proof.
- A design marks its scan flops with an input named `scan_enable`. Every load of it must be the select of a `$_MUX_`, and each of those muxes counts as one scan flop.
- extract replaces each scan mux and the flop on its output with the scan cell, before dfflibmap maps the other flops.

garace then requires as many scan cells after mapping as scan flops before it. A scan flop that dfflibmap put on a plain cell with both pins keeps its mux in front and lands on no scan cell, so it fails the check. The proof leaves out the case of clear and preset both active, which clear_preset_var settles and dfflibmap does not read either.

## Timed-path chains

Each asynchronous pin gets its own chain, with every other asynchronous pin of both flops held inactive high. Outputs other than Q, such as Q_N, are left open in every chain.

| Chain | The capturing pin | Start | Capturing D | Arc timed |
|---|---|---|---|---|
| clear (RESET_B) | RESET_B | RESET_B held low from time zero clears both flops | high | clear, Q falls |
| preset (SET_B) | SET_B | SET_B held low from time zero presets the launching flop, whose Q falls at the first launching edge and presets the capturing one | low | preset, Q rises |

In both chains the launching Q rises at the second launching edge and releases the capturing pin, and the recovery check closes on the capturing edge that follows. The clock-to-Q chain starts cleared where the cell has a clear pin and preset otherwise.

A scan flop such as sg13g2_sdfbbp_1 runs the clock-to-Q chain once at each level of its scan enable. Each run is a population of its own, and its paths are named after the level, such as `SCE high, clock 0.4000 ns to ff1/SCD rise`.

| Run | Chain data through | Other data pin of the first flop | Other data pin of the later flops |
|---|---|---|---|
| SCE low | D | SCD, the inverse of D | SCD on one net, held opposite to the level the chain starts from |
| SCE high | SCD | D, the inverse of SCD | D on one net, held the same way |

The inverse is opposite to the selected pin at every capture of the first flop. A later flop that took its held pin would leave the starting level at the first edge, so a wrong selection stops the run. A mirror of each Q would need the previous flop's Q_N, which every chain leaves open. OpenSTA holds the enable and the held net by `set_case_analysis` at the levels that ngspice drives.

The clear and preset chains of a scan flop run with SCE low. SCD of both flops rests at the level the pin forces, which is opposite to the D that each flop takes when its Q leaves that level.

A run with `--lib` on a committed sample cuts or extracts the cell's netlist afresh and keeps it, its report and its verdict under `build/samples/`. The corner's gates folder and merged library stay untouched, so the run cannot take a cell out of the CI sample's merge. The file must name the corner as its default operating conditions, with the corner's voltage and temperature, and say which netlist it was characterised on.

## Flow

1. We resolve the corner, the cell and the kit into a job with its model section, supply, temperature, pins and grid.
2. We cut the cell's subcircuit from the kit netlist, or extract it from the kit's layout with Magic.
3. We render the deck from `decks/cell.sp`.
4. Each worker holds one ngspice pipe session in its own run folder, and each search step is a framed command sequence in that session.
   ngspice holds the kit file's largest step only where it matters, across each measured input edge and Q's answer to it. The deck's two grid sources place a breakpoint every 1.8 kit steps across those spans, and elsewhere the cap is the kit file's loose step. A span runs from the start of the first measured edge to the end of the last one plus Q's response, 0.3 ns and 5 ns per pF of load. A Q crossing that a step measures must lie 50 ps inside its span. If it does not, the span is carried to the crossing plus the response and the step runs again, and a second miss runs it at the kit's step across the whole window.
5. Each constraint is found by bisection, down to the resolution under Limits in force, between a passing and a failing bracket that are both simulated. Recovery and removal are searched in two clock histories, each a table of its own. In the first the clock rests at its idle level from the operating point. In the second it makes one full pulse while the pin is asserted, at the table's sharpest clock slew and 1 ns away from its idle level (high on a flop's clock, low on the latch's GATE), and ends before the first measured edge. The larger of the two is written, and the cell group's comment says which history set each table's largest entry. Every step judges two criteria. The pass-fail criterion asks whether Q settles to the right value. The push-out criterion bounds the delay against its value at a wide margin, and for removal, where Q must not move, it bounds Q's largest glitch instead. We write the more conservative of the two values. Both criteria are judged on Q. Q_N is not judged, and at a written recovery its delay can be pushed out past the limit.
   A pulse width is searched with every output at each load of the kit's clock-to-output index, in every side state, and the largest is written. Each load after the first runs the widest pulse found so far and is searched only where that pulse fails either criterion. Recovery and removal carry the first of those loads, the constraint load, on every output.
   Each history's table is one task, searched row by row in one worker. A point whose upper, left and upper-left neighbours are done starts from the plane through them, upper plus left less upper-left, with a 2 ps bracket. Any other point starts from its nearest finished neighbour with a 16 ps bracket, and the table's first point from the task's start. A start off by more than its bracket widens the bracket by doubling, so the start sets the cost and moves a value only within the resolution.
6. Tables are filled on the committed refined grids in `cells/<kit>/grids/<netlist>/`. A corner without one is refined first, as the section on user-named corners says.
7. Replay simulates unseen points and compares them with the table interpolated as OpenSTA interpolates. It takes each pulse width at both ends of the pulse loads and at the midpoint of every interval between them. With `--points` it also runs the rows of a points file that name its cell, corner and netlist, each one pulse at one side state, slew and load, which miss only where they need more than the written width plus the replay gate. `tests/cases/replay/pulses.toml` holds such rows, and the CI sample and the release parts replay with it. It writes a verdict beside each per-cell file. A replay that stops with an error removes the per-cell file and writes a failing verdict with that error, as a failed characterisation does.
8. Merge takes only cells with a passing verdict. It stops on a missing replay verdict, and it leaves a failing cell out and prints its pending row with the measured error.
9. The path check and signoff judge the merged library. Their verdicts name the per-cell file or library they judged by its SHA-256 hash, and the next merge leaves out a cell, or drops the library, against which a failing verdict stands. A verdict is void once its file changes, so a mended cell comes back.

## User-named corners

Users name the corners they need.

```
garace characterise --kit sky130 --corner ss_125C_1v62 --netlist extracted --cell sky130_fd_sc_hd__dfrtp_1
garace characterise --kit sg13g2 --process slow --vdd 1.08 --temp -40 --cell sg13g2_dfrbp_2
```

A corner is named in the kit's own style, or given by `--process`, `--vdd` and `--temp`. A corner outside -40 to 125 C is refused with an error, and no Liberty is written for it. Where no refined grid is committed for the cell and corner, the command first refines the kit's base grid into `build/grids/<kit>/<netlist>/`, prints the refinement's findings, then characterises on it and replays. Refinement splits for up to six rounds and then judges every final midpoint and cell centre against the replay gate. A grid with a point past the gate gives no Liberty, and its findings stand beside the per-cell file in `<cell>.refinement.txt`. A file that misses the replay gate, or whose replay stops with an error, is removed and the command fails, so the user never gets a file that no gate has checked. A per-cell file reaches a merged library only after it passes replay.

## What we write ourselves, and why

| Part | Why we write it |
|---|---|
| ngspice pipe session | No crate frames ngspice's pipe mode with numbered tags on both stdout and stderr, which is what keeps a stale or failed step from returning a value. |
| Liberty parser and writer | We read only header facts and index vectors from the kit, and we write a small typed tree. We need exact control of names such as `recovery_rising` and of the order of the table axes. |
| Bisection and bilinear lookup | Both are small, and both must match the specification and OpenSTA's interpolation exactly. |
| Extraction check | Magic extracts the layout. We write the Tcl that drives it and the comparison of ports and transistors with the kit's SPICE, because a layout that Magic cannot read still gives it an empty cell and no error. |
| Grid refinement and replay | They carry the project's own rules for splitting intervals and for choosing unseen points. |

The crates we use are clap, serde, serde_json, toml, minijinja for the deck templates, sha2 for the hashes that verdicts carry, and anyhow, with tempfile in the tests. We did not take indicatif, because progress goes to the CI logs as plain lines.

## Limits in force

These limits come from the specification, in the sections Arcs and their definitions and Accuracy.

| Limit | Value |
|---|---|
| Push-out limit on a delay against its wide-margin value | 10% |
| Glitch limit on Q for removal | 10% of the swing |
| Bisection resolution | 1 ps |
| Replay gate for recovery, removal and pulse width | 5 ps at the worst point |
| Replay gate for delays and slews | the larger of 5% and 2 ps |
| Timed-path gate, OpenSTA against ngspice | 10% on the worst path |

## Release build

The release build characterises every cell at every corner of the specification, in parts. A part is one kit, netlist and corner.

```
make release KIT=sky130                                     # every part, then the whole-release configurations
make release KIT=sky130 NETLIST=extracted CORNER=ss_100C_1v60   # one part
```

A part refines each cell whose grid is not committed, characterises, replays and merges it, runs the path check on every merged cell and merges again, and runs its own configuration `signoff/<kit>-<netlist>-<corner>.toml`. When signoff fails, `garace verdicts` reads its report, the corner is merged again without the cells or library that the report failed, and signoff runs once more. A part that was merged is not run again, even where every cell was left out. After every part of a kit is built, `signoff/sky130.toml` (extracted) and `signoff/sky130-plain.toml` (plain) judge all sky130 corners at once. One that fails gives verdicts the same way, every corner of its netlist is merged again, and it runs once more. A refined grid is committed with the part that made it, and the release figures stand in `reports/accuracy.md` with their runs.

## Not built yet

The cells, corners, arcs, studies and faults of the specification that we have not built yet are listed in `signoff/pending`, one row each with its reason. That file is the one list, and `make test` prints it at the end of every run.
