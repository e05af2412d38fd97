PYTHON ?= python3
CONFIG := signoff/chetrim.toml

.PHONY: all test loop check-bias signoff plots clean

all: cosim

-include mk/logic.mk

test: cosim filter
	$(PYTHON) -m pytest -q tests

loop: cosim
	signoff sim $(CONFIG) loop --corner tt

check-bias:
	mkdir -p build
	signoff sim $(CONFIG) bias --corner tt | tee build/check-bias.log
	grep -q 'prop_mean_na_worst=' build/check-bias.log

signoff: cosim
	signoff run $(CONFIG)

plots:
	$(PYTHON) tools/plot_ring.py
	$(PYTHON) tools/plot_lock.py

clean:
	rm -rf build
