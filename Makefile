PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := signoff/iccii_osc.toml signoff/iccii_core.toml signoff/iccii_macro.toml
SHEET_BUILD ?= build/signoff/iccii_osc
SHEET_CORE ?= build/signoff/iccii_core
CROSSINGS := ss_cold_high_supply,ff_hot_low_supply,ss_cold_low_passives,ff_hot_high_passives

.PHONY: test unit layout layout-png signoff wake-plot datasheet-plots pending clean crossings records

test: unit layout signoff

unit:
	$(PYTHON) -m pytest -q tests

# Drawn core, into build/gds
layout:
	$(PYTHON_EXE) layout/draw_core.py

layout-png: layout
	$(PYTHON_EXE) layout/plot_core.py

signoff: pending layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

wake-plot:
	$(PYTHON) tools/wake_plot.py build/wake_tt.png

# Datasheet plots and table from a finished sign-off run (make signoff, or CI's build folder)
datasheet-plots:
	$(PYTHON) tools/datasheet_plots.py $(SHEET_BUILD) --core $(SHEET_CORE)

clean:
	rm -rf build spec

# Trim and wake at the crossings of the ranges (outside CI)
crossings:
	signoff sim tools/crossings.toml trim wake --corner $(CROSSINGS) --samples 0 -j 4 --out build/crossings

# Model records at tt, slow_cold and fast_hot beside short transistor runs (outside CI)
records: layout
	$(PYTHON) tools/records.py
