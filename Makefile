PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := signoff/iccii_osc.toml signoff/iccii_core.toml signoff/iccii_macro.toml
SHEET_BUILD ?= build/signoff/iccii_osc
SHEET_CORE ?= build/signoff/iccii_core
CROSSINGS := ss_cold_high_supply,ff_hot_low_supply,ss_cold_low_passives,ff_hot_high_passives

define PACKAGES_MET
import importlib.metadata, sys
pins = [line.split("==") for line in open("requirements.txt").read().split()]
sys.exit(any(importlib.metadata.version(name) != version for name, version in pins))
endef
export PACKAGES_MET

.PHONY: test unit python-packages layout layout-png signoff wake-plot datasheet-plots pending clean crossings records disturb-slow pd-entry code-ends thd-codes

test: unit layout signoff

# Python packages of requirements.txt, installed with pip where one is missing or at another version
python-packages:
	@$(PYTHON) -c "$$PACKAGES_MET" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

unit: python-packages
	$(PYTHON) -m pytest -q tests

# Drawn core, into build/gds
layout:
	$(PYTHON_EXE) layout/draw_core.py

layout-png: layout
	$(PYTHON_EXE) layout/plot_core.py

signoff: pending layout python-packages
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

wake-plot: python-packages
	$(PYTHON) tools/wake_plot.py build/wake_tt.png

# Datasheet plots and table from a finished sign-off run (make signoff, or CI's build folder)
datasheet-plots: python-packages
	$(PYTHON) tools/datasheet_plots.py $(SHEET_BUILD) --core $(SHEET_CORE)

clean:
	rm -rf build spec

# Trim and wake at the crossings of the ranges (outside CI)
crossings: python-packages
	signoff sim tools/crossings.toml trim wake --corner $(CROSSINGS) --samples 0 -j 4 --out build/crossings

# Model records at tt, slow_cold and fast_hot beside short transistor runs (outside CI)
records: layout python-packages
	$(PYTHON) tools/records.py

# Disturb bench at slow_cold (outside CI)
disturb-slow: layout python-packages
	signoff sim signoff/iccii_osc.toml disturb --corner slow_cold --samples 0 --out build/disturb_slow

# Power-down entry at tt (outside CI)
pd-entry: layout python-packages
	signoff sim signoff/iccii_osc.toml pd_entry --corner tt --samples 0 --out build/pd_entry

# Wake at the ends of the bank: both at tt, code 0 at fast_hot and code 31 at slow_cold (outside CI)
code-ends: layout python-packages
	@status=0; \
	WAKE_CODE=0 signoff sim signoff/iccii_osc.toml wake --corner tt,fast_hot --samples 0 -j 2 --out build/code_ends/code0 || status=1; \
	WAKE_CODE=31 signoff sim signoff/iccii_osc.toml wake --corner tt,slow_cold --samples 0 -j 2 --out build/code_ends/code31 || status=1; \
	exit $$status

# THD against the code at tt, one wake run a code, into build/thd_codes.png (outside CI)
THD_CODES := 0 3 6 11 16 21 26 31
thd-codes: layout python-packages
	@status=0; for code in $(THD_CODES); do \
	    WAKE_CODE=$$code signoff sim signoff/iccii_osc.toml wake --corner tt --samples 0 --out build/thd_codes/code$$code || status=1; \
	done; \
	$(PYTHON) tools/thd_plot.py $(THD_CODES:%=build/thd_codes/code%) --output build/thd_codes.png && exit $$status
