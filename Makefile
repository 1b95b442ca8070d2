CONFIG := signoff/faixel.toml
PYTHON ?= python3

.PHONY: all show test check signoff clean
all: gmid

include gmid/gmid.mk

# 1616 e- at every stage at typical, and its plot
show:
	signoff sim $(CONFIG) show --corner tt
	$(PYTHON) doc/plot_show.py build/signoff/faixel.sim.show/spec/show/tt/show.txt doc/chain_tt.png

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)

# What CI runs: build from source, the tests, then the whole sign-off
check: gmid test signoff

clean:
	rm -rf build
