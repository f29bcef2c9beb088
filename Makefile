# jointdelaywatch
CORNER ?= tt_025C_1v80
JOBS ?= $(shell nproc)
BIN = target/release/jointdelaywatch
BENCH = $(BIN) --settings tests/cases/bench/settings.toml --build build/bench
NOTE = made by make liberty (jointdelaywatch liberty $(CORNER)), cache and decks in build/
REPORT_RUN = jointdelaywatch report $(CORNER) on the reference file of signoff run signoff/ci.toml at commit $(shell git rev-parse --short HEAD 2>/dev/null || echo unknown)

.PHONY: all build extract liberty sample baseline bench bench-extract bench-sample report test power signoff map pending check clean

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

# The committed baseline of the whole library
baseline: extract
	$(BIN) baseline $(CORNER) --jobs $(JOBS)

# The bench's own sample baselines, at tt and at the ss corner
bench-sample: build
	$(BENCH) extract
	$(BENCH) baseline tt_025C_1v80 --baselines tests/cases/bench/baselines --jobs $(JOBS)
	$(BENCH) baseline ss_100C_1v60 --baselines tests/cases/bench/baselines --jobs $(JOBS)

bench-extract: build
	$(BENCH) extract

# The sample rerun against its committed baseline must stay silent; the
# bench's tests then copy build/bench
bench: bench-extract
	$(BENCH) diff tt_025C_1v80 --baselines tests/cases/bench/baselines --jobs $(JOBS)
	cargo test --release --locked --test bench -- --test-threads $(JOBS)

test:
	cargo test --release --locked

# OpenSTA's report_power on one fa_2 and on the bus stub's ebufn_2, its
# arrivals through mux2i_1 and fa_2 and its paths through ebufn_2 Z against
# ngspice, and ebufn_2 Z's tables against runs at the net they stand for, on
# the library just built
power: liberty
	cargo test --release --locked --test fa2_power --test sta_arcs --test sta_paths --test z_net --test bus_power

signoff: liberty
	signoff run signoff/ci.toml
	$(BIN) worst-check build/lib/sky130_fd_sc_hd__$(CORNER).lib
	$(BIN) disable-check build/lib/sky130_fd_sc_hd__$(CORNER).lib
	mkdir -p build/report
	$(BIN) report $(CORNER) --run "$(REPORT_RUN)" > build/report/kit_error_$(CORNER).md

# The committed error report, from the reference file of the last signoff run
report: build
	$(BIN) report $(CORNER) --run "$(REPORT_RUN)" > doc/kit_error_$(CORNER).md

# Yosys maps an adder and an accumulator with its register onto every library built
map: liberty
	@for lib in build/lib/sky130_fd_sc_hd__*.lib; do \
		case $$lib in *.only-*) continue ;; esac; \
		for design in adder4 accumulator4; do \
			LIB=$$lib DESIGN=tests/cases/$$design.v TOP=$$design TMPDIR=/tmp \
				yosys -q -l build/map-$$design.log -c tcl/map.tcl || exit 1; \
			echo "$$design on $$lib:"; \
			grep -E "^ +[0-9]+ +[0-9.]+ +sky130_fd_sc_hd__" build/map-$$design.log; \
		done; \
	done

pending: build
	$(BIN) pending signoff/pending

# The test command: unit and ngspice tests, the CI sample, fa_2 power in OpenSTA, the bench, signoff, mapping, the pending list
check:
	@for stage in test liberty power bench signoff map pending; do \
		begin=$$(date +%s); \
		$(MAKE) --no-print-directory $$stage || exit 1; \
		echo "== stage $$stage: $$(( $$(date +%s) - begin )) s"; \
	done

clean:
	rm -rf build
