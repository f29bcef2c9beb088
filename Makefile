# jointdelaywatch
CORNER ?= tt_025C_1v80
JOBS ?= $(shell nproc)
BIN = target/release/jointdelaywatch
NOTE = made by make liberty (jointdelaywatch liberty $(CORNER)), cache and decks in build/

.PHONY: all build extract liberty sample test signoff map pending check clean

all: liberty

build:
	cargo build --release --locked

extract: build
	$(BIN) extract

liberty: extract
	$(BIN) liberty $(CORNER) --jobs $(JOBS) --note "$(NOTE)"

# The committed sample is the library just built
sample: liberty
	cp build/lib/sky130_fd_sc_hd__$(CORNER).lib liberty/

test:
	cargo test --release --locked

signoff: liberty
	signoff run signoff/ci.toml
	$(BIN) worst-check build/lib/sky130_fd_sc_hd__$(CORNER).lib

# Yosys maps a small design onto the library just built
map: liberty
	LIB=build/lib/sky130_fd_sc_hd__$(CORNER).lib DESIGN=tests/cases/adder4.v TOP=adder4 TMPDIR=/tmp \
		yosys -q -l build/map.log -c tcl/map.tcl
	@grep -A6 "Chip area" build/map.log || grep -A8 "Number of cells" build/map.log | tail -8

pending: build
	$(BIN) pending signoff/pending

# The test command: unit and ngspice tests, the CI sample, signoff, mapping, the pending list
check:
	@for stage in test liberty signoff map pending; do \
		begin=$$(date +%s); \
		$(MAKE) --no-print-directory $$stage || exit 1; \
		echo "== stage $$stage: $$(( $$(date +%s) - begin )) s"; \
	done

clean:
	rm -rf build
