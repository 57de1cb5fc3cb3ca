# Recorded signoff reports

Each JSON file is a `build/signoff/<NAME>/report.json` that signoff 1.6c wrote on this machine, trimmed to the items that the verdicts tests read. Trimming kept every item that did not pass and a few that passed, and removed the rest of the `arcs` items. The tests put the hash of the library they build in place of the recorded `inputs`.

| File | Made by | What it holds |
|---|---|---|
| `sg13g2-ci.fault_build.json` | The committed sample `liberty/sg13g2/plain/sg13g2_dfrbp_2.typ_1p20V_25C.lib` put in place as `build/cell/sg13g2/plain/typ_1p20V_25C/sg13g2_dfrbp_2.lib` with a passing replay verdict, `garace merge --kit sg13g2 --corner typ_1p20V_25C --netlist plain`, then `signoff run signoff/sg13g2-ci.toml` | The fault's build could not run, because no characterised model lay in `build/char/` |
| `sky130-plain-ss_100C_1v60.median.json` | `garace characterise` and `garace replay --kit sky130 --corner ss_100C_1v60 --netlist plain --cell sky130_fd_sc_hd__dfrtp_1 --jobs 2` (replay passed at 218 points), `garace merge`, then `signoff run signoff/sky130-plain-ss_100C_1v60.toml` | The kit median at 35.705% against 25%, every other item passing |
| `sky130-plain-ss_100C_1v60.dropped.json` | `make part KIT=sky130 NETLIST=plain CORNER=ss_100C_1v60` on the build above: signoff failed on the median, `garace verdicts` wrote the corner verdict, the merge dropped the library, and this is the second `signoff run` | Every check that needs the library could not run |
| `present.json` | The committed sample `liberty/sky130/plain/sky130_fd_sc_hd__dfrtp_1.ss_125C_1v62.lib` put in place as above and merged, then `signoff run tests/cases/verdicts/present.toml` | A `present` item for a listed cell that was never built and one for a corner without a library |
| `sky130-plain-ss_125C_1v62.arcs.json` | The same sample with its Q `cell_rise` tables scaled by 1.10 and its Q `rise_transition` tables by 1.25 (`scale_table.sh`, twice), merged, then `signoff run signoff/sky130-plain-ss_125C_1v62.toml` | Four failing arcs items of one cell, at +9.6% to +24.2% |
