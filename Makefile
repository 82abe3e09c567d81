# KIEBAL: benches, tests and records
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CONFIG := signoff/kiebal.toml
CORNERS := tt,slow,fast

.PHONY: setup pa test probes tables ac drive-stop blocks plots layout layout-images extracted crossings ground \
	model sweep area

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
	  signoff extract -D merged= signoff/$$cell.toml $$cell || exit 1; \
	  $(PYTHON) scripts/extracted.py $$cell || exit 1; \
	done

# the Verilog-A model, which the model bench loads
model: build/model/kiebal_pa.osdi

build/model/kiebal_pa.osdi: model/kiebal_pa.va
	mkdir -p build/model
	openvaf $< -o $@

# unit tests, then the whole sign-off; the last line of signoff is the verdict
test: setup extracted model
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

# the model over supply, temperature and sections at each process corner, with its parameters
# from the model bench's block runs, and three points checked against the transistors
sweep: extracted model
	signoff sim $(CONFIG) model --corner $(CORNERS) --samples 0 --out build/sweep/corners | tee build/sweep.log
	$(PYTHON) -m kiebal.sweep --runs build/sweep/corners/spec/model --out build/sweep
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) scripts/sweep_plots.py build/sweep/sweep.csv

# doc/area.md, the macro's area by part, from the drawn cells' sign-off reports and the netlists
area:
	$(PYTHON) scripts/area.py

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

# pa and restart with VSS through nbond down-bonds beside the ideal ground, into doc/ground.md
BONDS := 6,2
ground: extracted
	mkdir -p build/ground
	signoff sim $(CONFIG) pa restart --corner tt,fast --samples 0 -j 2 --out build/ground/ideal \
	  | tee build/ground/ideal.log
	signoff sim $(CONFIG) pa_ground restart_ground --corner tt,fast --at nbond=$(BONDS) --samples 0 -j 2 \
	  --out build/ground/bond | tee build/ground/bond.log
	$(PYTHON) scripts/ground_table.py --ideal build/ground/ideal --bonds build/ground/bond --out doc/ground.md
