PYTHON ?= python3
CONFIG := signoff/chetrim.toml

.PHONY: all setup test loop check-bias signoff plots clean

all: cosim

-include mk/logic.mk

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

check-bias: setup
	signoff sim $(CONFIG) bias --corner tt,slow,fast -j 3 --out build/check-bias | tee build/check-bias.log
	test "$$(grep -c 'prop_mean_na_worst=' build/check-bias.log)" -eq 3

signoff: setup cosim
	signoff run $(CONFIG)

# plots from the last sign-off run's folders
RUNS := build/signoff/chetrim/spec

plots:
	$(PYTHON) tools/plot_ring.py $(RUNS)/ring/tt/ring_tuning.csv plots/ring_tuning_tt.png
	$(PYTHON) tools/plot_drift.py $(RUNS)/drift plots/drift.png
	$(PYTHON) tools/plot_coldstart.py $(RUNS)/model/tt/coldstart.csv --out plots/coldstart.png
	$(PYTHON) tools/plot_phase_noise.py $(RUNS)/model/tt/phase_noise.csv plots/phase_noise_tt.png
	$(PYTHON) tools/plot_lock.py --runs $(RUNS)/loop

clean:
	rm -rf build
