PYTHON ?= python3
CONFIG := signoff/ctdsm.toml
# the drawn cells, each with its own layout script and extraction (target gds-CELL)
DRAWN := ota dac comparator cap_bank

.PHONY: all deps tables loop cosim gds $(addprefix gds-,$(DRAWN)) sim model overload spectrum flow crossed mc budget test clean

all: cosim

# python packages that the tests import, installed once on a fresh machine
deps:
	$(PYTHON) -c "import numpy, pytest, gdstk, scipy" 2>/dev/null || $(PYTHON) -m pip install -q -r requirements.txt

tables:
	$(PYTHON) -m ctdsm.gmid

loop:
	$(PYTHON) -m ctdsm.loop

# rtl

COSIM_DIR := build/cosim
COSIM_SRC := rtl/cal_sar.sv rtl/cal_sar_cosim.sv

cosim: $(COSIM_DIR)/cal_sar.so

# vlnggen names the library after its first .v source, so the wrapper is linked in as cal_sar.v
$(COSIM_DIR)/cal_sar.so: $(COSIM_SRC)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s $(abspath rtl/cal_sar_cosim.sv) $(COSIM_DIR)/cal_sar.v
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module cal_sar_cosim cal_sar.v $(abspath rtl/cal_sar.sv)
	test -f $@

# the drawn cells, each from its netlist, and their extractions with parallel fingers joined
gds: $(addprefix gds-,$(DRAWN))

gds-ota:
	$(PYTHON) layout/ota.py --netlist circuits/ota.sp --out build/gds/ota.gds
	$(PYTHON) layout/extract.py --netlist circuits/ota.sp --gds build/gds/ota.gds --out build/pex/ota.spice

gds-dac:
	$(PYTHON) layout/dac.py --netlist circuits/dac.sp --out build/gds/dac.gds
	$(PYTHON) layout/extract.py --netlist circuits/dac.sp --top dac --gds build/gds/dac.gds --out build/pex/dac.spice

gds-comparator:
	$(PYTHON) layout/comparator.py --netlist circuits/comparator.sp --out build/gds/comparator.gds
	$(PYTHON) layout/extract.py --netlist circuits/comparator.sp --top comparator --gds build/gds/comparator.gds --out build/pex/comparator.spice

# the banks of the integrators and the replica's, from one unit cell
gds-cap_bank:
	$(PYTHON) layout/cap_bank.py --netlist circuits/cap_bank.sp --top cap_bank --out build/gds/cap_bank.gds
	$(PYTHON) layout/extract.py --netlist circuits/cap_bank.sp --top cap_bank --gds build/gds/cap_bank.gds --out build/pex/cap_bank.spice
	$(PYTHON) layout/cap_bank.py --netlist circuits/rep_bank.sp --top rep_bank --out build/gds/rep_bank.gds
	$(PYTHON) layout/extract.py --netlist circuits/rep_bank.sp --top rep_bank --gds build/gds/rep_bank.gds --out build/pex/rep_bank.spice

# the stock OpenROAD flow of cal_sar on one core, outside signoff, with its figures at the end (build/flow)
flow:
	@echo "make flow: cal_sar through the stock OpenROAD flow on sky130hd, timed at its slow and fast corners (about 2.5 minutes on one core)"
	bash flow/cal_sar/run.sh

sim:
	@echo "make sim: builds cal_sar for d_cosim and the extracted OTA, then converts a dc input of 0.25 of full scale"
	@echo "with the whole modulator at typical (about 3 minutes on one core; figures print at the end)"
	@$(MAKE) --no-print-directory cosim gds
	signoff sim $(CONFIG) conversion --corner tt --at vin=0.25

# the model at typical with nominal devices: its block runs, then the peak SNDR
model:
	@echo "make model: the model's block runs and its SNDR sweep at typical (about 1 minute on one core)"
	@$(MAKE) --no-print-directory cosim gds
	signoff sim $(CONFIG) model --corner tt --samples 0

# the input past full scale for 3 us after calibration and back to 0.3 of full scale, at typical, outside CI
overload:
	@echo "make overload: the whole modulator at typical driven to 1.3 of full scale and back (about 4 minutes on one core)"
	@$(MAKE) --no-print-directory cosim gds
	signoff sim $(CONFIG) overload --corner tt --out build/overload
	@cat build/overload/spec/overload/tt/post.log

# a sine of 2048 record clocks on the whole modulator, outside CI, at ss_cold unless SPECTRUM_CORNER names another
SPECTRUM_CORNER ?= ss_cold
spectrum:
	@echo "make spectrum: the whole modulator at $(SPECTRUM_CORNER) converting a -3.59 dBFS sine at 97.7 kHz, 2048 bits after calibration,"
	@echo "with its SNDR and harmonics (about 15 minutes on one core; figures print at the end)"
	@$(MAKE) --no-print-directory cosim gds
	signoff sim $(CONFIG) spectrum --corner $(SPECTRUM_CORNER) --samples 0 --out build/spectrum
	@cat build/spectrum/spec/spectrum/$(SPECTRUM_CORNER)/post.log

# each block's shortest bench at every crossing of the specified range, outside CI
crossed: cosim gds
	$(PYTHON) -m ctdsm.crossed

# the ota's headroom and conductance budget at the four hardest crossings and the locked corners, outside CI
BUDGET_CORNERS := ff_lv_hot_ph,fs_lv_hot_ph,ss_lv_cold_ph,ff_hv_hot_pl,tt,ss_cold,ff_hot
budget: cosim gds
	$(PYTHON) -m ctdsm.crossed --write-only --out build/crossed
	signoff sim build/crossed/crossed.toml ota_budget --corner $(BUDGET_CORNERS) --samples 0 --out build/budget
	$(PYTHON) -m ctdsm.budget --collect build/budget/spec/ota_budget > build/budget/budget.md
	cat build/budget/budget.md

# long mismatch sweeps at the three locked corners, outside CI; the spread goes to build/mc/spread.md
MC_CORNERS := tt,ss_cold,ff_hot
# the sweep's configuration carries the locked rows alone and adds a sampled cmfb row
mc: cosim gds
	$(PYTHON) -m ctdsm.sweep --out build/mc/mc.toml
	signoff sim build/mc/mc.toml ota_dc cmfb --corner $(MC_CORNERS) --samples 100 --out build/mc/ota
	signoff sim build/mc/mc.toml calibration --corner $(MC_CORNERS) --samples 30 --out build/mc/calibration
	$(PYTHON) -m ctdsm.spread --by-corner build/mc/ota/spec/values.csv build/mc/calibration/spec/values.csv > build/mc/spread.md
	cat build/mc/spread.md

# the modulator's configuration runs on one core less than the machine has, and the drawn cells' own
# configurations one after another on the last core. Each signoff run takes every core unless told, and
# sixteen runs on eight cores cost half as much cpu again as eight (doc/failures.md, Benches). The logs are
# printed whole, one after the other, and any run failing fails the target
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELL_CONFIGS := $(filter-out signoff/ctdsm.toml,$(CONFIGS))
CORES ?= $(shell nproc)
test: deps cosim gds
	$(PYTHON) -m pytest -q tests
	@mkdir -p build/logs
	@jobs=$$(( $(CORES) > 2 ? $(CORES) - 1 : 1 )); \
	echo "signoff run -j $$jobs signoff/ctdsm.toml (log in build/logs/signoff-ctdsm.log)"; \
	( signoff run -j $$jobs signoff/ctdsm.toml > build/logs/signoff-ctdsm.log 2>&1; echo $$? > build/logs/signoff-ctdsm.status ) & \
	( for config in $(CELL_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "signoff run -j 1 $$config (log in build/logs/signoff-$$name.log)"; \
	    signoff run -j 1 $$config > build/logs/signoff-$$name.log 2>&1; echo $$? > build/logs/signoff-$$name.status; \
	  done ) & \
	wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/logs/signoff-$$name.log; \
	  test "$$(cat build/logs/signoff-$$name.status)" = 0 || { echo "signoff run $$config failed"; status=1; }; \
	done; exit $$status

clean:
	rm -rf build
