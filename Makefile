# Every Python step runs in a virtual environment of the project's own, because a distribution's
# python3 refuses pip outside one.
BASE_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
PDK_ROOT ?= /opt/pdk
CONFIG := signoff/chows.toml
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
KIT_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CORNER ?= tt_1v20_27c
SEED ?= 7
SEEDS ?= 20
FIN ?= 4.9e6
JOBS ?= $(shell nproc)

FLOW_HOME ?= /opt/orfs/flow

export TMPDIR := /tmp
export PDK_ROOT
export FLOW_HOME

.PHONY: setup rtl syn tt check test logic corners mismatch trim crossings model flow plots extract layout clean

setup: build/.setup

build/.setup: requirements.txt
	mkdir -p build
	test -x $(PYTHON) || $(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# controller, for d_cosim and for the kit-cell bench
rtl: build/ctrl/chows_ctrl.vvp

build/ctrl/chows_ctrl.vvp: rtl/chows_ctrl.sv
	mkdir -p build/ctrl
	iverilog -g2012 -gno-specify -s chows_ctrl -o $@ rtl/chows_ctrl.sv $(KIT_VERILOG)/sg13g2_stdcell.v $(KIT_VERILOG)/sg13g2_udp.v 2> build/ctrl/iverilog.log || (cat build/ctrl/iverilog.log; exit 1)

syn: build/syn/chows_ctrl.spice

build/syn/chows_ctrl.spice: rtl/chows_ctrl.sv syn/chows_ctrl.tcl syn/json_to_spice.py | build/.setup
	mkdir -p build/syn
	yosys -q -l build/syn/yosys.log -c syn/chows_ctrl.tcl
	$(PYTHON) syn/json_to_spice.py build/syn/chows_ctrl.json $(KIT_SPICE) chows_ctrl $@

build/tb/chows_ctrl_tb.vvp: rtl/chows_ctrl.sv tb/chows_ctrl_tb.sv
	mkdir -p build/tb
	iverilog -g2012 -gno-specify -s chows_ctrl_tb -o $@ rtl/chows_ctrl.sv tb/chows_ctrl_tb.sv $(KIT_VERILOG)/sg13g2_stdcell.v $(KIT_VERILOG)/sg13g2_udp.v 2> build/tb/iverilog.log || (cat build/tb/iverilog.log; exit 1)

# vvp exits 0 whatever the bench finds, so its summary line is checked here
logic: build/tb/chows_ctrl_tb.vvp
	vvp -n build/tb/chows_ctrl_tb.vvp | tee build/tb/logic.log
	grep -Eq '^[0-9]+ passed, 0 failed$$' build/tb/logic.log

# sixteen DC inputs at typical, untrimmed
tt: setup rtl extract
	signoff sim $(CONFIG) convert --corner tt_1v20_27c

test: setup
	$(PYTHON) -m pytest -q tests

check: setup rtl syn test logic extract
	status=0; \
	signoff run -j $(JOBS) signoff/comparator.toml || status=1; \
	signoff run -j $(JOBS) $(CONFIG) || status=1; \
	echo "open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

corners: setup rtl syn extract
	signoff sim -j $(JOBS) $(CONFIG) convert dc16 gates decision trim_range trim --corner tt_1v20_27c,ss_1v08_0c,ff_1v32_85c

# trim, trim_range and decision with SEEDS mismatch draws at every corner, outside CI
mismatch: setup extract
	signoff sim -j $(JOBS) --out build/mismatch mismatch/mismatch.toml trim trim_range decision --samples $(SEEDS)

# signoff sim draws at least two samples, so SEED picks a pair of mismatch draws
trim: setup extract
	signoff sim -j 2 $(CONFIG) trim --corner $(CORNER) --samples 2 --seed $(SEED)

# comparator and trim pair, placed by hand from the kit's device generators
layout: build/layout/comparator.gds

build/layout/comparator.gds: layout/comparator.tcl layout/extblock.py | build/.setup
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../layout/comparator.tcl < /dev/null > magic.log 2>&1 || (cat magic.log; exit 1)
	@test -s $@ || (cat build/layout/magic.log; exit 1)
	$(PYTHON) layout/extblock.py $@

# Magic lists every finger as a transistor of its own, so the extraction is merged back into
# multi-finger devices for the benches. The wiring budgets are printed from the merged netlist,
# which keeps every extracted capacitor.
extract: layout
	signoff extract layout/extract.toml
	$(PYTHON) layout/merge_fingers.py build/extracted/comparator.spice cells/comparator.spice build/extracted/comparator_merged.spice
	$(PYTHON) layout/wiring.py build/extracted/comparator_merged.spice build/layout/comparator.gds

# each block's shortest bench at the crossings of the process, supply, temperature and passive corners, outside CI
crossings: setup rtl extract
	signoff sim -j $(JOBS) --out build/crossings crossings/crossings.toml sampler_stress dac_step decision convert --corner ss_1v32_0c,ss_1v08_85c,ff_1v08_85c,ff_1v32_0c,ff_wcs_1v20_27c,ss_bcs_1v20_27c
	signoff sim --out build/crossings/trim_range crossings/crossings.toml trim_range --corner ss_1v08_85c

# The matching bench needs mismatch draws, and signoff sim draws at least two, so the model
# runs on the pair that SEED picks.
model: setup extract
	FIN=$(FIN) signoff sim -j 2 $(CONFIG) model --corner $(CORNER) --samples 2 --seed $(SEED)

# controller through the stock OpenROAD flow, timed at the slow and fast corners
flow: setup
	$(PYTHON) -m benches.flow

# datasheet plots, outside CI
# The trim sweep costs about 10 CPU minutes a corner. The model plots read the model bench's
# block figures at ss_1v08_0c from the last make check.
SWEEP_CORNERS := tt_1v20_27c ss_1v08_0c ff_1v32_85c
MODEL_BLOCKS = $(firstword $(sort $(wildcard build/signoff/chows/spec/model/ss_1v08_0c*/blocks.json)))

plots: setup extract
	for corner in $(SWEEP_CORNERS); do \
		signoff sim doc/plots/trim_sweep.toml trim_sweep --corner $$corner --samples 0 --out build/trim_sweep/$$corner || exit 1; \
	done
	$(PYTHON) doc/plots/trim_codes.py build/trim_sweep/*/spec/trim_sweep/*/trim_sweep.csv
	@test -n "$(MODEL_BLOCKS)" || (echo "no block figures of the model bench at ss_1v08_0c: run make check first"; exit 1)
	PYTHONPATH=. $(PYTHON) doc/plots/spectrum.py $(MODEL_BLOCKS)
	PYTHONPATH=. $(PYTHON) doc/plots/linearity.py $(MODEL_BLOCKS)

clean:
	rm -rf build
