PYTHON ?= python3
CONFIG := signoff/chetrim.toml

.PHONY: all test loop signoff plots clean

all: cosim

-include mk/logic.mk

test: cosim filter
	$(PYTHON) -m pytest -q tests

loop: cosim
	signoff sim $(CONFIG) loop --corner tt

signoff: cosim
	signoff run $(CONFIG)

plots:
	$(PYTHON) tools/plot_ring.py
	$(PYTHON) tools/plot_lock.py

clean:
	rm -rf build
