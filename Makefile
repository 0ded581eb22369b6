PYTHON ?= python3
CONFIG := signoff/ctdsm.toml

.PHONY: all tables loop cosim sim test signoff clean

all: cosim

tables:
	$(PYTHON) -m ctdsm.gmid

loop:
	$(PYTHON) -m ctdsm.loop

# rtl

cosim:

sim: cosim
	signoff sim $(CONFIG) conversion --corner tt --at vin=0.25

test: cosim
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

clean:
	rm -rf build
