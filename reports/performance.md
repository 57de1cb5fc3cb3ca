# Performance

We record what the CI sample costs, so that each landing sees its budget against the specification's 60 minutes on two cores.

## CI time

The run below is `.ci/run` in a fresh clone of commit 530ffca, with an empty HOME and the process held to two cores (`taskset -c 0,1`, so `nproc` gave 2 and every garace command ran with `--jobs 2`). Other work ran on the machine's remaining cores at the same time. It ended green.

| Figure | Value |
|---|---|
| Whole `.ci/run`, installs and crate downloads included | 37.7 min |
| `make test` alone | 2256 s (37.6 min) |
| CPU time of the whole run | 70.5 min |

`make test` timed its own stages.

| Stage | Seconds |
|---|---|
| unit: release build and unit tests, crates fetched afresh | 133 |
| sample: both cells characterised on their committed grids, replayed and merged | 1726 |
| signoff: both configurations, with the four faults (325 s of them on sky130, 34 s on sg13g2) | 382 |
| map | 1 |
| paths | 14 |
| pending | 0 |

An earlier run of the same kind, at commit 10c9e8c before the doubled-length fault existed, took 32.6 min. We stay under the architecture's 50-minute mark, so no arc of the second cell moves to the release build.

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

Values are recovery in ps. Both kits keep a 10 ps step, which stays within the 1 ps resolution of the 1 ps step. The architecture asks for less than 0.25 ps of movement; a 1 ps bisection cannot resolve that, so that figure is not measured.

## Refinement

Refinement is the release build's cost and does not run in CI. The grids in `cells/<kit>/grids/` came from these runs on this machine, with other jobs sharing its eight cores.

| Run | Jobs | Wall | CPU |
|---|---|---|---|
| `garace refine --kit sky130 --corner ss_125C_1v62 --cell sky130_fd_sc_hd__dfrtp_1` | 3 | 19.6 min | 48.6 min |
| the same with `--only pulse` | 3 | 2.3 min | 4.3 min |
| `garace refine --kit sg13g2 --corner typ_1p20V_25C --cell sg13g2_dfrbp_2` | 6 | 15.1 min | 77.4 min |

The sky130 grids of recovery, removal and the delays were refined while recovery and removal still began with a preamble that released and asserted RESET_B again. The CI replay of the tables characterised on them passes, as the accuracy report shows.
