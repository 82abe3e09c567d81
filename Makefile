# KIEBAL: benches, tests and records
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CONFIG := signoff/kiebal.toml
CORNERS := tt,slow,fast

.PHONY: setup pa test probes tables ac drive-stop blocks plots layout layout-images extracted crossings

DRAWN := kiebal_stage kiebal_driver kiebal_header

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# Pout and drain efficiency of the whole circuit at tt, with the drawn cells extracted
pa: extracted
	signoff sim $(CONFIG) pa --corner tt --samples 0 | grep -o 'pout_dbm=[^,]*\|drain_eff_pct=[^,]*'

# the drawn core: GDS, Magic's netlist from each cell's analog configuration, then the merge
# that the models configuration simulates
layout: setup
	$(PYTHON) scripts/layout.py $(DRAWN)

# doc/img/layout_*.png, the drawn cells as the datasheet shows them
layout-images: layout
	$(PYTHON) scripts/layout_png.py $(DRAWN)

extracted: layout
	for cell in $(DRAWN); do \
	  signoff extract signoff/$$cell.toml $$cell || exit 1; \
	  $(PYTHON) scripts/extracted.py $$cell || exit 1; \
	done

# unit tests, then the whole sign-off; the last line of signoff is the verdict
test: setup extracted
	$(PYTHON) scripts/probes.py --check
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(wildcard signoff/*.toml); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

probes:
	$(PYTHON) scripts/probes.py

tables:
	$(PYTHON) scripts/tables.py --out tables --work build/tables

# each block's shortest bench at the crossings of the supply, temperature and passive ranges
CROSSINGS := slow_hot,fast_hot_low,slow_fast_passives,fast_slow_passives,split_pa_high,split_pa_low
crossings: extracted
	mkdir -p build/crossings
	for bench in stage driver header ctrl; do \
	  signoff sim crossings/kiebal.toml $$bench --corner $(CROSSINGS) --samples 0 --out build/crossings/$$bench \
	    | tee build/crossings/$$bench.log; \
	done
	$(PYTHON) scripts/crossings_table.py | tee build/crossings/table.md
	signoff sim crossings/kiebal.toml pa --corner slow_hot,fast_hot_low --samples 0 --out build/crossings/pa \
	  | tee build/crossings/pa.log

# block benches at the three corners
blocks: extracted
	for bench in stage driver header ctrl; do \
	  signoff sim $(CONFIG) $$bench --corner $(CORNERS) --out build/blocks/$$bench; \
	done

# drain admittance at f0, 2f0 and 3f0, and a disabled section seen from RFOUT
ac: extracted
	signoff sim $(CONFIG) ac_drain ac_disabled --corner $(CORNERS) --out build/ac

# a leg parked high for 10 ns and restarted, which the design does not protect against
drive-stop: extracted
	signoff sim $(CONFIG) drive_stop --corner $(CORNERS) --out build/drive_stop

# datasheet plots from the last sign-off run's raw files
plots:
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) scripts/plots.py
