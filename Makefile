CONFIG := signoff/sram16x16.toml
ARRAY_CONFIG := signoff/sram_array.toml
TIMING_CONFIG := signoff/characterise/sram16x16_timing.toml
TIMING_CORNERS := ss_cold ff_hot
LEAKAGE_CONFIG := signoff/characterise/sram16x16_leakage.toml
BENCHES := pattern critical access power standby droop sag early_inputs sleep_current sleep_function wake_vwl power_up \
	model logic flow
MISMATCH_BENCHES := read_snm write_margin write_margin_dip sense
PYTHON ?= python3
# One thread a process: numpy in a measurement script would otherwise start a BLAS thread a core
# after each of the thousands of mismatch runs.
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1
SAMPLES ?= 10
PYTHON_EXE ?= /opt/eda/bin/python3
PLOT_VENV := build/plotvenv
DATASHEET := build/datasheet
DATASHEET_SAMPLES := 50
TEMPERATURES := -20,0,25,55,85
ACCESS_CSV ?= build/model/access_supply.csv

.PHONY: typical test unit signoff generate layout extract pictures model-params model-sweep datasheet-plots timing-char \
	leakage-char

# BENCHES AT THE TYPICAL CORNER, THREE SIM CALLS SIDE BY SIDE, THEN ONE RESULTS TABLE
# The mismatch benches take SAMPLES fixed-seed samples here; signoff run takes each row's own count.
# signoff sim applies --samples to every bench it runs, so they get a call of their own.
typical: extract
	@mkdir -p build; rm -f build/typical.md
	@signoff sim $(ARRAY_CONFIG) array_read --corner tt -j 1 --out build/typical_array \
		> build/typical_array.log 2>&1 & array=$$!; \
	signoff sim $(CONFIG) $(MISMATCH_BENCHES) --corner tt --samples $(SAMPLES) -j 3 --out build/typical_mismatch \
		> build/typical_mismatch.log 2>&1 & mismatch=$$!; \
	signoff sim $(CONFIG) $(BENCHES) --corner tt -j 4 --out build/typical || exit 1; \
	wait $$mismatch || { cat build/typical_mismatch.log; exit 1; }; \
	wait $$array || { cat build/typical_array.log; exit 1; }
	@for table in build/typical/spec/table.md build/typical_mismatch/spec/table.md build/typical_array/spec/table.md; do \
		test -s $$table || { echo "no results table $$table"; exit 1; }; \
	done
	@cat build/typical/spec/table.md > build/typical.md
	@tail -n +3 build/typical_mismatch/spec/table.md >> build/typical.md
	@tail -n +3 build/typical_array/spec/table.md >> build/typical.md
	@echo; echo "Results at tt (build/typical.md):"; cat build/typical.md

# MEASUREMENT AND NETLIST TESTS, THEN THE WHOLE SIGN-OFF
test: unit extract signoff

unit:
	$(PYTHON) -m pytest -q tests

# Every configuration runs side by side; each log is printed when all have ended, then the pending list.
# A macro run holds about 2.5 GB, so the macro's configuration runs at most MACRO_JOBS at once (fewer
# on a machine with fewer cores; nproc would read the OMP_NUM_THREADS set above); the other
# configurations' runs hold about 1.4 GB.
MACRO_JOBS := 6
signoff: extract
	@mkdir -p build; status=0; pids=""; logs=""; \
	macro_jobs=$$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc); if [ $$macro_jobs -gt $(MACRO_JOBS) ]; then macro_jobs=$(MACRO_JOBS); fi; \
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		case $$config in $(CONFIG)) jobs="-j $$macro_jobs" ;; *) jobs="" ;; esac; \
		log=build/$$(basename $$config .toml).signoff.log; logs="$$logs $$log"; \
		signoff run $$config $$jobs > $$log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for log in $$logs; do echo "== $$log"; cat $$log; done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# SETUP, HOLD AND SHORTEST CLOCK-HIGH PHASE, EVERY DECK AT BOTH CORNERS, THREE RUNS AT A TIME
# A search whose bracket ends hold no change prints no figure, and the missing figure fails the target.
TIMING_PINS := cen wen a0 a1 a2 a3 d0 d15
TIMING_BENCHES := $(foreach pin,$(TIMING_PINS),setup_hold_$(pin)_0 setup_hold_$(pin)_1) min_high
timing-char: extract
	@mkdir -p build; status=0; \
	signoff sim $(TIMING_CONFIG) $(TIMING_BENCHES) --corner $$(echo $(TIMING_CORNERS) | tr ' ' ,) -j 3 \
		--out build/timing > build/timing.log 2>&1 || status=1; \
	cat build/timing.log; \
	for corner in $(TIMING_CORNERS); do \
		for bench in $(TIMING_BENCHES); do \
			case $$bench in min_high) figures=min_high_ns ;; *) figures="setup_ns hold_ns" ;; esac; \
			for figure in $$figures; do \
				grep -Eq "^$$bench $$corner: (.*, )?$$figure=" build/timing.log \
					|| { echo "no $$figure of $$bench at $$corner"; status=1; }; \
			done; \
		done; \
	done; \
	exit $$status

# OFF CURRENT A MICRON OF THE DEVICES THAT STAY ON VDD IN SLEEP, AT EVERY CORNER
leakage-char: extract
	signoff sim $(LEAKAGE_CONFIG) device_leakage --corner $$(echo $(CORNERS) | tr ' ' ,) -j 5 --out build/leakage

generate:
	$(PYTHON) netlist/generate.py
	$(PYTHON) bench/generate.py

# DRAWN BLOCKS (build/layout/*.gds), EACH BY ITS OWN SCRIPT WITH KLAYOUT'S PYTHON MODULE
LAYOUT_SCRIPTS := sram_array precharge write_driver sense_amp wl_droop
layout:
	@for script in $(LAYOUT_SCRIPTS); do echo "$(PYTHON_EXE) layout/$$script.py"; \
		$(PYTHON_EXE) layout/$$script.py || exit 1; done

# THE DROOP STAGE AS THE MACRO'S DECKS SIMULATE IT: MAGIC'S EXTRACTION WITH ITS PARALLEL FINGERS MERGED
# Each mismatch run builds a model for every transistor instance, which took 3.4 of the 3.9 s of a
# read_snm run with the stage's 121 fingers; with the 46 merged devices the run takes 1.5 s. The stage's own
# configuration simulates Magic's netlist as it is.
extract: layout
	signoff extract signoff/wl_droop.toml wl_droop
	$(PYTHON) layout/merge_parallel.py build/extracted/wl_droop.spice build/extracted/wl_droop.merged.spice

# PICTURES OF THE ARRAY AND ONE CELL FOR doc/
pictures: layout
	$(PYTHON_EXE) layout/render.py

# MODEL PARAMETERS AT EVERY CORNER (model/corners/), FROM THE MODEL BENCH'S BLOCK RUNS
CORNERS := tt ss_cold ff_hot sf_hot fs_cold
model-params: extract
	@mkdir -p build/model; pids=""; \
	for corner in $(CORNERS); do \
		signoff sim $(CONFIG) model --corner $$corner -j 1 --out build/model/$$corner \
			> build/model/$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(CORNERS); do \
		cp build/model/$$corner/spec/model/$$corner/sram16x16_corner.svh model/corners/$$corner.svh || status=1; \
		grep -h "^model\|^row" build/model/$$corner.log; \
	done; \
	exit $$status

# ACCESS TIME AGAINST SUPPLY, 1.3 TO 1.95 V, FROM THE MODEL AT EVERY CORNER
model-sweep:
	$(PYTHON) model/sweep.py build/model/access_supply.csv

# DATASHEET CURVES IN doc/, FROM RUNS IN build/datasheet
# Butterflies and margins are taken at the worst points of the read_snm and write_margin rows.
# The margin calls may exit 1 because a code other than the chosen one misses its row, which is
# what the curve shows, so they stop make only on another status. plots.py then fails on any
# point that has no figure.
datasheet-plots: extract $(PLOT_VENV)/installed
	rm -rf $(DATASHEET)
	signoff sim $(CONFIG) read_snm --corner sf_hot --at vdd=1.4 --at temp=-20 --at code1=0,1 --at code0=0 \
		--samples 0 -j 2 --out $(DATASHEET)/butterfly
	signoff sim $(CONFIG) read_snm --corner sf_hot --at vdd=1.4 --at temp=-20 --at code1=0,1 --at code0=0,1 \
		--samples $(DATASHEET_SAMPLES) -j 2 --out $(DATASHEET)/read_snm || test $$? -eq 1
	signoff sim $(CONFIG) write_margin --corner fs_cold --at vdd=1.4 --at temp=85 --at code1=0,1 --at code0=0,1 \
		--samples $(DATASHEET_SAMPLES) -j 2 --out $(DATASHEET)/write_margin || test $$? -eq 1
	signoff sim $(CONFIG) droop --corner ss_cold,ff_hot --at vdd=1.4 --at temp=$(TEMPERATURES) \
		-j 2 --out $(DATASHEET)/droop_1v4
	signoff sim $(CONFIG) droop --corner tt --at vdd=1.8 --at temp=$(TEMPERATURES) -j 2 --out $(DATASHEET)/droop_1v8
	$(PLOT_VENV)/bin/python doc/plots.py --runs $(DATASHEET) --samples $(DATASHEET_SAMPLES) \
		--access $(ACCESS_CSV) --out doc

$(PLOT_VENV)/installed: doc/requirements.txt
	python3 -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install -q --disable-pip-version-check -r doc/requirements.txt
	touch $@
