# CI SAMPLE
# The two cell-corners every landing characterises afresh on the committed grids.
SKY130_CELL   := sky130_fd_sc_hd__dfrtp_1
SKY130_CORNER := ss_125C_1v62
SG13G2_CELL   := sg13g2_dfrbp_2
SG13G2_CORNER := typ_1p20V_25C

JOBS   ?= $(shell nproc)
GARACE := target/release/garace
export TMPDIR ?= /tmp

.PHONY: all build sample unit signoff map paths pending test fault-liberty fault-netlist clean

all: sample

build:
	cargo build --release --locked

# CHARACTERISE, REPLAY, MERGE
sample: build
	$(GARACE) characterise --kit sky130 --corner $(SKY130_CORNER) --cell $(SKY130_CELL) --jobs $(JOBS)
	$(GARACE) characterise --kit sg13g2 --corner $(SG13G2_CORNER) --cell $(SG13G2_CELL) --jobs $(JOBS)
	$(GARACE) replay --kit sky130 --corner $(SKY130_CORNER) --cell $(SKY130_CELL) --jobs $(JOBS)
	$(GARACE) replay --kit sg13g2 --corner $(SG13G2_CORNER) --cell $(SG13G2_CELL) --jobs $(JOBS)
	$(GARACE) merge --kit sky130 --corner $(SKY130_CORNER)
	$(GARACE) merge --kit sg13g2 --corner $(SG13G2_CORNER)

unit:
	cargo test --release --locked

signoff:
	signoff run signoff/sky130-ci.toml
	signoff run signoff/sg13g2-ci.toml

map: build
	$(GARACE) map --lib build/lib/sky130/plain/$(SKY130_CORNER)/garace_sky130_$(SKY130_CORNER).lib
	$(GARACE) map --lib build/lib/sg13g2/plain/$(SG13G2_CORNER)/garace_sg13g2_$(SG13G2_CORNER).lib

paths: build
	$(GARACE) paths --kit sky130 --corner $(SKY130_CORNER) --cell $(SKY130_CELL)
	$(GARACE) paths --kit sg13g2 --corner $(SG13G2_CORNER) --cell $(SG13G2_CELL)

pending: build
	$(GARACE) pending

# Each stage prints its own time, for the performance report.
test:
	@for stage in unit sample signoff map paths pending; do \
	  start=$$(date +%s); \
	  $(MAKE) --no-print-directory $$stage JOBS=$(JOBS) || exit 1; \
	  echo "stage $$stage took $$(( $$(date +%s) - start )) s"; \
	done

# FAULTS
# A planted Liberty-writer fault rewrites one cell's file from its characterised tables and
# merges again; nothing is simulated.
fault-liberty: build
	$(GARACE) liberty --kit $(KIT) --corner $(CORNER) --cell $(CELL)
	$(GARACE) merge --kit $(KIT) --corner $(CORNER)

# A damaged netlist copy: one transistor of the reset-release path at twice its length,
# recovery characterised again from it, and nothing else. Replay, which cuts its netlist
# from the kit afresh, must then miss on recovery.
fault-netlist: build
	sh tests/faults/double_length.sh X22
	$(GARACE) characterise --kit sky130 --corner $(SKY130_CORNER) --cell $(SKY130_CELL) --jobs $(JOBS) --spice build/fault/sky130_fd_sc_hd.spice --only recovery

clean:
	rm -rf build
