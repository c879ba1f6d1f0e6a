CONFIG := signoff/sram16x16.toml
BENCHES := pattern critical access power standby droop read_snm write_margin write_margin_dip sense sag
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: typical test unit signoff generate layout pictures

# BENCHES AT THE TYPICAL CORNER, THEN THE RESULTS TABLE (build/typical.md)
typical:
	@mkdir -p build; rm -f build/typical.md
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
		table=build/signoff/sram16x16.sim.$$bench/spec/table.md; \
		test -s $$table || { echo "no table from $$bench"; exit 1; }; \
		if [ -s build/typical.md ]; then tail -n +3 $$table; else cat $$table; fi >> build/typical.md; \
	done
	@echo; echo "Results at tt (build/typical.md):"; cat build/typical.md

# MEASUREMENT AND NETLIST TESTS, THEN THE WHOLE SIGN-OFF
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || exit 1; \
	done

generate:
	$(PYTHON) netlist/generate.py
	$(PYTHON) bench/generate.py

# ARRAY LAYOUT (build/layout/sram_array.gds), DRAWN WITH KLAYOUT'S PYTHON MODULE
layout:
	$(PYTHON_EXE) layout/sram_array.py

# PICTURES OF THE ARRAY AND ONE CELL FOR doc/
pictures: layout
	$(PYTHON_EXE) layout/render.py
