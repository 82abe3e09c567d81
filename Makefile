# KIEBAL: benches, tests and records
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CONFIG := signoff/kiebal.toml
CORNERS := tt,slow,fast

.PHONY: setup pa test probes tables ac drive-stop blocks plots

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# Pout and drain efficiency of the whole circuit at tt, schematic
pa: setup
	signoff sim $(CONFIG) pa --corner tt --samples 0 | grep -o 'pout_dbm=[^,]*\|drain_eff_pct=[^,]*'

# unit tests, then the whole sign-off; the last line of signoff is the verdict
test: setup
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

# block benches at the three corners
blocks:
	for bench in stage driver header ctrl; do \
	  signoff sim $(CONFIG) $$bench --corner $(CORNERS) --out build/blocks/$$bench; \
	done

# drain admittance at f0, 2f0 and 3f0, and a disabled section seen from RFOUT
ac:
	signoff sim $(CONFIG) ac_drain ac_disabled --corner $(CORNERS) --out build/ac

# a leg parked high for 10 ns and restarted, which the design does not protect against
drive-stop:
	signoff sim $(CONFIG) drive_stop --corner $(CORNERS) --out build/drive_stop

# datasheet plots from the last sign-off run's raw files
plots:
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) scripts/plots.py
