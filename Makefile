PYTHON ?= python3
CONFIG := signoff/chetrim.toml

.PHONY: all setup test loop dither-fine check-bias drift-bands layout layout-plots signoff plots clean

all: cosim

-include mk/logic.mk

# the drawn ring and proportional switch, from their scripts and the kit's PCells
LAYOUT_CELLS := ring prop_switch

layout: $(LAYOUT_CELLS:%=build/layout/%.spice)

# the drawings and the schematics that the sign-off reads stay after the extraction
.SECONDARY: $(LAYOUT_CELLS:%=build/layout/%.gds) $(LAYOUT_CELLS:%=build/layout/%.sp)

build/layout/%.gds: layout/%.py layout/kit.py
	klayout -zz -r $< -rd out=$@

# the extraction that the drawn block's benches simulate, its parallel fingers merged
build/layout/%.spice: build/layout/%.gds build/layout/%.sp tools/reduce_netlist.py
	signoff extract signoff/chetrim_dco.toml -D reduced= --out build/layout/extract $*
	$(PYTHON) tools/reduce_netlist.py build/extracted/$*.spice $@

# views of the drawn blocks, committed under plots/
layout-plots: $(LAYOUT_CELLS:%=build/layout/%.gds)
	for cell in $(LAYOUT_CELLS); do klayout -zz -r layout/plot.py -rd gds=build/layout/$$cell.gds -rd png=plots/layout_$$cell.png || exit 1; done

# The LVS compares the drawing with its schematic less the wire-load estimates, which the
# schematic keeps for the benches that still simulate it.
build/layout/%.sp: blocks/%.sp
	mkdir -p $(@D)
	grep -v '; wire load estimate$$' $< > $@

# the Python packages that the tests and benches import, installed once a clone
setup: build/setup.done

build/setup.done: requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	mkdir -p build
	touch $@

test: setup cosim filter
	$(PYTHON) -m pytest -q tests

loop: setup cosim
	signoff sim $(CONFIG) loop --corner tt

# the loop bench's window in lock at tt, run again at 200 steps a ring cycle, outside the sign-off
dither-fine: setup cosim
	signoff sim $(CONFIG) dither_fine --corner tt --out build/dither-fine | tee build/dither-fine.log

check-bias: setup
	signoff sim $(CONFIG) bias --corner tt,slow,fast -j 3 --out build/check-bias | tee build/check-bias.log
	test "$$(grep -c 'prop_mean_na_worst=' build/check-bias.log)" -eq 3

# drift at the 2.0 and 3.2 GHz bands of each corner, outside the sign-off
DRIFT_BANDS := build/drift/bands

drift-bands: setup
	rm -rf $(DRIFT_BANDS)
	mkdir -p $(DRIFT_BANDS)
	signoff sim $(CONFIG) drift_bands --corner tt,slow,fast -j 2 --out $(DRIFT_BANDS) > build/drift/bands.log 2>&1; \
	  status=$$?; cat build/drift/bands.log; exit $$status
	$(PYTHON) tools/drift_bands_table.py $(DRIFT_BANDS)/spec/drift_bands build/drift/bands.md

signoff: setup cosim
	signoff run $(CONFIG)

# plots from the last sign-off run's folders
RUNS := build/signoff/chetrim/spec

# RING_SCHEMATIC: a ring bench's CSV on another netlist, drawn beside
RING_SCHEMATIC ?=

plots:
	$(PYTHON) tools/plot_ring.py $(RUNS)/ring/tt/ring_tuning.csv plots/ring_tuning_tt.png \
	  $(if $(RING_SCHEMATIC),--schematic $(RING_SCHEMATIC))
	$(PYTHON) tools/plot_drift.py $(RUNS)/drift plots/drift.png
	$(PYTHON) tools/plot_coldstart.py $(RUNS)/model/tt/coldstart.csv --out plots/coldstart.png
	$(PYTHON) tools/plot_phase_noise.py $(RUNS)/model/tt/phase_noise.csv --out plots/phase_noise_tt.png
	$(PYTHON) tools/plot_lock.py --runs $(RUNS)/loop

clean:
	rm -rf build
