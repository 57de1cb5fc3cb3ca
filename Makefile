# CI SAMPLE
# The two cell-corners every landing characterises afresh on the committed grids. The whole
# sg13g2 cell still outgrows the CI budget, so CI builds its pulse widths and clock-to-output
# delays (with capacitance and leakage), the latter holding the clock arcs that the clock-sense
# fault flips, and leaves its recovery, removal and clear arcs to the release build. The
# committed whole sample is judged by its samples configuration and by the second simulation.
SKY130_CELL     := sky130_fd_sc_hd__dfrtp_1
SKY130_CORNER   := tt_025C_1v80
SKY130_NETLIST  := extracted
SG13G2_CELL     := sg13g2_dfrbp_2
SG13G2_CORNER   := typ_1p20V_25C
SG13G2_NETLIST  := plain
SG13G2_FAMILIES := pulse,delay

# Single pulse conditions that replay judges against the written widths besides its own points.
POINTS := tests/cases/replay/pulses.toml

# COMMITTED SAMPLES
# Per-cell files that CI does not build afresh. The mapping and path checks judge the two
# sky130 cells with a set pin and the latch as committed, each with the design of its own kind.
SAMPLE_CORNER     := tt_025C_1v80
SET_CELL          := sky130_fd_sc_hd__dfstp_2
SET_RESET_CELL    := sky130_fd_sc_hd__dfbbp_1
LATCH_CELL        := sky130_fd_sc_hd__dlrtp_1
SET_SAMPLE        := liberty/sky130/extracted/$(SET_CELL).$(SAMPLE_CORNER).lib
SET_RESET_SAMPLE  := liberty/sky130/extracted/$(SET_RESET_CELL).$(SAMPLE_CORNER).lib
LATCH_SAMPLE      := liberty/sky130/extracted/$(LATCH_CELL).$(SAMPLE_CORNER).lib

# RELEASE
# The corners come from corners/<kit>.toml and the cells from cells/<kit>/.
SKY130_NETLISTS := extracted plain
SG13G2_NETLISTS := plain

JOBS   ?= $(shell nproc)
GARACE := target/release/garace
export TMPDIR ?= /tmp

.PHONY: all build sample unit second workers signoff map paths pending test release part fault-liberty fault-netlist clean

all: sample

build:
	cargo build --release --locked

# CHARACTERISE, REPLAY, MERGE
sample: build
	$(GARACE) characterise --kit sky130 --corner $(SKY130_CORNER) --netlist $(SKY130_NETLIST) --cell $(SKY130_CELL) --jobs $(JOBS)
	$(GARACE) characterise --kit sg13g2 --corner $(SG13G2_CORNER) --netlist $(SG13G2_NETLIST) --cell $(SG13G2_CELL) --jobs $(JOBS) --families $(SG13G2_FAMILIES)
	$(GARACE) replay --kit sky130 --corner $(SKY130_CORNER) --netlist $(SKY130_NETLIST) --cell $(SKY130_CELL) --jobs $(JOBS) --points $(POINTS)
	$(GARACE) replay --kit sg13g2 --corner $(SG13G2_CORNER) --netlist $(SG13G2_NETLIST) --cell $(SG13G2_CELL) --jobs $(JOBS)
	$(GARACE) merge --kit sky130 --corner $(SKY130_CORNER) --netlist $(SKY130_NETLIST)
	$(GARACE) merge --kit sg13g2 --corner $(SG13G2_CORNER) --netlist $(SG13G2_NETLIST)

unit:
	cargo test --release --locked

# One recovery point of the committed sg13g2 sample with the clock at rest, one of the sky130
# file just built with a clock pulse during the reset, one of the committed set flop sample
# with a clock pulse during the preset, and one of the committed latch sample with a GATE pulse
# during the reset, each against decks of the test's own. The set flop's and the latch's points
# simulate their extracted netlists, which no earlier stage writes, so they are extracted here.
# The list fails when a test is gone or no longer ignored, which would otherwise run nothing.
SECOND := second::sample_recovery_point_is_bracketed_by_a_second_simulation second::recovery_point_after_a_clock_pulse_is_bracketed_by_a_second_simulation second::preset_recovery_point_is_bracketed_by_a_second_simulation second::latch_recovery_point_is_bracketed_by_a_second_simulation
second: build
	$(GARACE) netlist --kit sky130 --corner $(SAMPLE_CORNER) --netlist extracted --cell $(SET_CELL)
	$(GARACE) netlist --kit sky130 --corner $(SAMPLE_CORNER) --netlist extracted --cell $(LATCH_CELL)
	@for test in $(SECOND); do \
	  cargo test --release --locked -- --ignored --exact --list $$test | grep -x "$$test: test" > /dev/null || { echo "$$test is not an ignored test"; exit 1; }; \
	  cargo test --release --locked -- --ignored --exact --nocapture $$test || exit 1; \
	done

# WORKER COUNT
# The CI sample's sky130 cell built with one worker and with three, side by side on four
# cores, must give the same Liberty. Only the run line differs, because it names --jobs and
# --build. FAMILIES narrows both builds, for example FAMILIES=recovery.
WORKERS_BUILD := build/workers
workers: build
	@mkdir -p $(WORKERS_BUILD); pids=""; \
	for jobs in 1 3; do \
	  $(GARACE) characterise --kit sky130 --corner $(SKY130_CORNER) --netlist $(SKY130_NETLIST) --cell $(SKY130_CELL) --jobs $$jobs --build $(WORKERS_BUILD)/jobs$$jobs $(if $(FAMILIES),--families $(FAMILIES)) > $(WORKERS_BUILD)/jobs$$jobs.log 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	failed=0; for pid in $$pids; do wait $$pid || failed=1; done; \
	tail -n 3 $(WORKERS_BUILD)/jobs1.log $(WORKERS_BUILD)/jobs3.log; \
	test $$failed = 0
	for jobs in 1 3; do \
	  sed '/run: garace/d' $(WORKERS_BUILD)/jobs$$jobs/cell/sky130/$(SKY130_NETLIST)/$(SKY130_CORNER)/$(SKY130_CELL).lib > $(WORKERS_BUILD)/jobs$$jobs.lib || exit 1; \
	done
	cmp $(WORKERS_BUILD)/jobs1.lib $(WORKERS_BUILD)/jobs3.lib

# The CI configurations judge what was just built and compare it with its committed copy; the
# samples configurations judge the committed per-cell files as written. The extracted samples
# need their netlists, extracted from the kit's layouts again with no simulation.
signoff: build
	signoff run signoff/sky130-ci.toml
	signoff run signoff/sg13g2-ci.toml
	signoff run signoff/sky130-samples.toml
	signoff run signoff/sg13g2-samples.toml
	for cell in $(SET_CELL) $(SET_RESET_CELL) $(LATCH_CELL); do \
	  $(GARACE) netlist --kit sky130 --corner $(SAMPLE_CORNER) --netlist extracted --cell $$cell || exit 1; \
	done
	signoff run signoff/sky130-extracted-samples.toml

map: build
	$(GARACE) map --lib build/lib/sky130/$(SKY130_NETLIST)/$(SKY130_CORNER)/garace_sky130_$(SKY130_CORNER).lib
	$(GARACE) map --lib build/lib/sg13g2/$(SG13G2_NETLIST)/$(SG13G2_CORNER)/garace_sg13g2_$(SG13G2_CORNER).lib
	$(GARACE) map --lib $(SET_SAMPLE) --design synth/preset.v
	$(GARACE) map --lib $(SET_RESET_SAMPLE) --design synth/set_reset.v
	$(GARACE) map --lib $(LATCH_SAMPLE) --design synth/latch.v

# The narrowed sg13g2 sample has no recovery table for the reset chain's check, so its paths
# run in the release parts. A committed sample's report and verdict go under build/samples/,
# where no merge reads them, and a miss fails the run.
paths: build
	$(GARACE) paths --kit sky130 --corner $(SKY130_CORNER) --netlist $(SKY130_NETLIST) --cell $(SKY130_CELL) --jobs $(JOBS)
	$(GARACE) paths --kit sky130 --corner $(SAMPLE_CORNER) --netlist extracted --cell $(SET_CELL) --lib $(SET_SAMPLE) --jobs $(JOBS)
	$(GARACE) paths --kit sky130 --corner $(SAMPLE_CORNER) --netlist extracted --cell $(SET_RESET_CELL) --lib $(SET_RESET_SAMPLE) --jobs $(JOBS)
	$(GARACE) paths --kit sky130 --corner $(SAMPLE_CORNER) --netlist extracted --cell $(LATCH_CELL) --lib $(LATCH_SAMPLE) --jobs $(JOBS)

pending: build
	$(GARACE) pending

# Each stage prints its own time, for the performance report.
test:
	@for stage in unit sample second signoff map paths pending; do \
	  start=$$(date +%s); \
	  $(MAKE) --no-print-directory $$stage JOBS=$(JOBS) || exit 1; \
	  echo "stage $$stage took $$(( $$(date +%s) - start )) s"; \
	done

# RELEASE PARTS
# One part is one kit, netlist and corner: every cell refined where no grid is committed, or
# where a committed grid lost its recovery and removal tables to a change of bench,
# characterised, replayed, merged and judged by the part's own configuration. A cell whose
# characterisation fails, or whose grid holds a point past the gate, leaves a failing verdict
# and the others go on. A part that was merged is not run again; remove
# build/lib/<kit>/<netlist>/<corner> to redo it. The rows file marks the merge, because a
# corner whose every cell is left out has no library.
# The path check judges each merged cell and the corner is merged again without the cells it
# fails; a path run that ends with no verdict stops the part. When signoff fails, its report
# gives verdicts, the corner is merged again without what they leave out, and signoff runs
# once more. CI does not do this.
KIT_UPPER   = $(shell echo $(KIT) | tr a-z A-Z)
KIT_CELLS   = $(patsubst cells/$(KIT)/%.toml,%,$(wildcard cells/$(KIT)/*.toml))
PART_MERGED = build/lib/$(KIT)/$(NETLIST)/$(CORNER)/left_out.rows
PART_NAME   = $(KIT)-$(NETLIST)-$(CORNER)
PART_GATES  = build/cell/$(KIT)/$(NETLIST)/$(CORNER)/gates

part: build
	@test -n "$(KIT)" -a -n "$(NETLIST)" -a -n "$(CORNER)" || { echo "part needs KIT, NETLIST and CORNER"; exit 1; }
	@if [ -f $(PART_MERGED) ]; then echo "$(KIT) $(NETLIST) $(CORNER) is merged"; else \
	  for cell in $(KIT_CELLS); do \
	    grid=cells/$(KIT)/grids/$(NETLIST)/$$cell.$(CORNER).toml; \
	    if [ ! -f $$grid ]; then \
	      $(GARACE) refine --kit $(KIT) --corner $(CORNER) --netlist $(NETLIST) --cell $$cell --jobs $(JOBS) || exit 1; \
	    else \
	      withdrawn=$$(for group in recovery removal; do grep -q "timing_type = \"$${group}_rising\"" $$grid || printf '%s,' $$group; done); \
	      if [ -n "$$withdrawn" ]; then \
	        $(GARACE) refine --kit $(KIT) --corner $(CORNER) --netlist $(NETLIST) --cell $$cell --jobs $(JOBS) --only $${withdrawn%,} || exit 1; \
	      fi; \
	    fi; \
	    if $(GARACE) characterise --kit $(KIT) --corner $(CORNER) --netlist $(NETLIST) --cell $$cell --jobs $(JOBS); then \
	      $(GARACE) replay --kit $(KIT) --corner $(CORNER) --netlist $(NETLIST) --cell $$cell --jobs $(JOBS) --points $(POINTS); \
	    fi; \
	  done; \
	  $(GARACE) merge --kit $(KIT) --corner $(CORNER) --netlist $(NETLIST) || exit 1; \
	  for cell in $$(sed -n 's/^    "\(.*\)": {$$/\1/p' build/lib/$(KIT)/$(NETLIST)/$(CORNER)/merged.json); do \
	    rm -f $(PART_GATES)/$$cell.paths.json; \
	    $(GARACE) paths --kit $(KIT) --corner $(CORNER) --netlist $(NETLIST) --cell $$cell || test -f $(PART_GATES)/$$cell.paths.json || exit 1; \
	  done; \
	  $(GARACE) merge --kit $(KIT) --corner $(CORNER) --netlist $(NETLIST) || exit 1; \
	fi
	signoff run signoff/$(PART_NAME).toml || { \
	  $(GARACE) verdicts --report build/signoff/$(PART_NAME)/report.json --kit $(KIT) --netlist $(NETLIST) && \
	  $(GARACE) merge --kit $(KIT) --corner $(CORNER) --netlist $(NETLIST) && \
	  signoff run signoff/$(PART_NAME).toml; }

# Every part of one kit, then the whole-release configurations; CORNER and NETLIST narrow it
# to one part. A part that fails does not stop the others, and the run fails at the end. A
# whole-release configuration that fails gives verdicts, every corner of its netlist is merged
# again, and it runs once more.
release: build
	@test -n "$(KIT)" || { echo "release needs KIT=sky130 or KIT=sg13g2"; exit 1; }
	@corners="$(if $(CORNER),$(CORNER),$$($(GARACE) corners --kit $(KIT)))" || exit 1; \
	failed=""; \
	for netlist in $(if $(NETLIST),$(NETLIST),$($(KIT_UPPER)_NETLISTS)); do \
	  for corner in $$corners; do \
	    $(MAKE) --no-print-directory part KIT=$(KIT) NETLIST=$$netlist CORNER=$$corner JOBS=$(JOBS) || failed="$$failed $$netlist/$$corner"; \
	  done; \
	done; \
	if [ -z "$(CORNER)$(NETLIST)" ]; then \
	  for config in $(if $(filter sky130,$(KIT)),signoff/sky130.toml signoff/sky130-plain.toml,signoff/$(KIT).toml); do \
	    signoff run $$config && continue; \
	    name=$$(basename $$config .toml); \
	    case $$name in sky130) netlist=extracted ;; *) netlist=plain ;; esac; \
	    $(GARACE) verdicts --report build/signoff/$$name/report.json --kit $(KIT) --netlist $$netlist && \
	    ( for corner in $$corners; do $(GARACE) merge --kit $(KIT) --corner $$corner --netlist $$netlist || exit 1; done ) && \
	    signoff run $$config || failed="$$failed $$config"; \
	  done; \
	fi; \
	if [ -n "$$failed" ]; then echo "not signed off:$$failed"; exit 1; fi

# FAULTS
# A planted Liberty-writer fault rewrites one cell's file from its characterised tables and
# merges again; nothing is simulated.
fault-liberty: build
	$(GARACE) liberty --kit $(KIT) --corner $(CORNER) --netlist $(NETLIST) --cell $(CELL)
	$(GARACE) merge --kit $(KIT) --corner $(CORNER) --netlist $(NETLIST)

# A damaged netlist copy: the RESET_B device of the slave NAND at twice its length, recovery
# characterised again from it, and nothing else. Replay, which extracts its netlist from the
# kit's layout afresh, must then miss on recovery.
fault-netlist: build
	sh tests/faults/double_length.sh build/netlist/sky130/$(SKY130_NETLIST)/$(SKY130_CELL).spice RESET_B 'a_1462_47#' build/fault/$(SKY130_CELL).spice
	$(GARACE) characterise --kit sky130 --corner $(SKY130_CORNER) --netlist $(SKY130_NETLIST) --cell $(SKY130_CELL) --jobs $(JOBS) --spice build/fault/$(SKY130_CELL).spice --only recovery

clean:
	rm -rf build
