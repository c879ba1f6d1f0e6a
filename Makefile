CONFIG := signoff/sram16x16.toml
ARRAY_CONFIG := signoff/sram_array.toml
BENCHES := pattern critical access power standby droop sag
MISMATCH_BENCHES := read_snm write_margin write_margin_dip sense
PYTHON ?= python3
SAMPLES ?= 10
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: typical test unit signoff generate layout pictures

# BENCHES AT THE TYPICAL CORNER, THREE SIM CALLS SIDE BY SIDE, THEN ONE RESULTS TABLE
# The mismatch benches take SAMPLES fixed-seed samples here; signoff run takes each row's own count.
# signoff sim applies --samples to every bench it runs, so they get a call of their own.
typical: layout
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
test: unit layout signoff

unit:
	$(PYTHON) -m pytest -q tests

# Every configuration runs side by side; each log is printed when all have ended
signoff: layout
	@mkdir -p build; status=0; pids=""; logs=""; \
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		log=build/$$(basename $$config .toml).signoff.log; logs="$$logs $$log"; \
		signoff run $$config > $$log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for log in $$logs; do echo "== $$log"; cat $$log; done; \
	exit $$status

generate:
	$(PYTHON) netlist/generate.py
	$(PYTHON) bench/generate.py

# ARRAY LAYOUT (build/layout/sram_array.gds), DRAWN WITH KLAYOUT'S PYTHON MODULE
layout:
	$(PYTHON_EXE) layout/sram_array.py

# PICTURES OF THE ARRAY AND ONE CELL FOR doc/
pictures: layout
	$(PYTHON_EXE) layout/render.py
