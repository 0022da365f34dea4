# ==========================================================================
# Makefile
# Builds, simulates and signs off divqn
# ==========================================================================

CONFIG      := signoff/divqn.toml
CORE_CONFIG := signoff/core.toml
RF          := lo8g lo5g lo10g
PYTHON      ?= python3
CORNER      ?= tt

.PHONY: all rtl probes test signoff offset10g offset10g-schematic block logic flow model model_mc sweep datasheet clean

# typical figures, the RF benches side by side
all: rtl core-layout
	signoff sim $(CONFIG) $(RF) --corner tt -j 3

# calibration logic for d_cosim
rtl: build/rtl/cal_sar.vvp

build/rtl/cal_sar.vvp: rtl/cal_sar.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# V_CE probe include of the RF benches; cells drawn and extracted are flat
FLAT    := core
probes:
	$(PYTHON) tools/vce_probes.py circuits/receiver.sp benches/rf_bench.inc benches/vce_probes.inc $(addprefix --flat ,$(FLAT))

# project tests, then the whole sign-off
test: rtl core-layout
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory signoff

# Both configurations side by side; the core's log follows the receiver's.
# signoff shares its jobs evenly among the faults, so the receiver gets twice
# the cores: the comparator fault reruns model_mc's 30 samples, which would
# otherwise wait on two jobs while the other faults' cores stand idle.
RECEIVER_JOBS ?= 16
signoff: rtl core-layout
	@mkdir -p build
	@core=0; receiver=0; \
	signoff run $(CORE_CONFIG) -j 2 > build/signoff-core.log 2>&1 & core_job=$$!; \
	signoff run $(CONFIG) -j $(RECEIVER_JOBS) || receiver=$$?; \
	wait $$core_job || core=$$?; \
	echo "---- signoff run $(CORE_CONFIG) ----"; cat build/signoff-core.log; \
	echo "---- signoff/pending ----"; cat signoff/pending; \
	[ $$receiver -eq 0 ] && [ $$core -eq 0 ]

# running offset at 30 mismatch samples, tt, outside sign-off
offset10g: core-layout
	signoff sim $(CONFIG) offset10g --corner tt --samples 30 --out build/offset10g -j 4
	$(PYTHON) tools/mc_summary.py build/offset10g/spec/offset10g 30 | tee build/offset10g/summary.txt

# the same 30 samples on the core's LVS schematic, whose bases are reached
# through its hierarchy
offset10g-schematic: core-layout
	@mkdir -p build/offset10g-schematic
	sed -e 's/xcore\.xmixer_base/xcore.xmixer.base/g' -e 's#\.\./circuits/#../../circuits/#' \
	    benches/offset10g.sp > build/offset10g-schematic/offset10g.sp
	signoff sim benches/offset10g_schematic/schematic.toml offset10g --corner tt --samples 30 --schematic \
	    --out build/offset10g-schematic/sim -j 4
	$(PYTHON) tools/mc_summary.py build/offset10g-schematic/sim/spec/offset10g 30 | tee build/offset10g-schematic/summary.txt

# model at typical, and its 30-sample mismatch run with the table for the datasheet
model: core-layout
	signoff sim $(CONFIG) model --corner tt --out build/model -j 1
	cp build/model/spec/model/tt/blocker_sweep.csv build/model/blocker_sweep.csv

model_mc: core-layout
	signoff sim $(CONFIG) model_mc --corner tt --samples 30 --out build/model_mc -j 8
	$(PYTHON) tools/mc_summary.py build/model_mc/spec/model_mc 30 --csv build/model_mc/offsets.csv \
	    untrimmed_i_mv,untrimmed_q_mv,offset_i_mv,offset_q_mv | tee build/model_mc/summary.txt

# calibration logic bench in Icarus, and the logic through the stock OpenROAD flow
logic:
	$(PYTHON) benches/logic.py

flow:
	SIGNOFF_DIR=$(CURDIR)/build/flow $(PYTHON) flow/flow.py

# datasheet sweep at tt on the extracted core, kept out of sign-off and CI
SWEEP_AT := 5g,6g,7g,8g,9g,10g
sweep: core-layout
	@mkdir -p build/sweep
	@sim=0; table=0; \
	signoff sim benches/sweep/sweep.toml lo_sweep --corner tt --at flo=$(SWEEP_AT) --out build/sweep/sim -j 3 || sim=$$?; \
	$(PYTHON) benches/sweep/sweep_table.py build/sweep/sim build/sweep/lo_sweep.csv $(SWEEP_AT) || table=$$?; \
	$(PYTHON) tools/datasheet_plots.py --only sweep && [ $$sim -eq 0 ] && [ $$table -eq 0 ]

# datasheet table from the last sign-off, then its curves
datasheet:
	$(PYTHON) tools/datasheet_table.py --config $(CONFIG) build/signoff/divqn/spec/values.csv \
	    --config $(CORE_CONFIG) build/signoff/core/spec/values.csv --out doc/datasheet_rows.rst
	$(PYTHON) tools/datasheet_plots.py

# one block testbench at one corner: make block BLOCK=divider CORNER=ss
block:
	$(PYTHON) tools/block_corner.py $(CORNER) build/blocks/$(BLOCK)/$(CORNER)
	cd build/blocks/$(BLOCK)/$(CORNER) && ngspice -b $(CURDIR)/benches/blocks/$(BLOCK)_tb.sp

clean:
	rm -rf build

# --------------------------------------------------------------------------
# core layout
# --------------------------------------------------------------------------

PYTHON_EXE   ?= python3
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CORE_PARTS   := circuits/retimer.sp circuits/mixer.sp circuits/core.sp

.PHONY: core-layout core-schematic core-signoff

core-layout: build/core/core.gds build/core/core.sp

core-schematic: build/core/core.sp

# LVS schematic: one file, no wire capacitors, no includes
build/core/core.sp: $(CORE_PARTS)
	@mkdir -p build/core
	{ echo "* core.sp, generated by make from $(CORE_PARTS); do not edit"; \
	  echo "* Wire capacitors (cw_) and includes are left out, the extraction gives the wiring."; \
	  cat $(CORE_PARTS) | grep -v -i -E '^[[:space:]]*(cw_|\.include)'; } > $@

# the script takes its sizes from the circuits; its tables of current density and
# series resistance go to build/core/tables.txt
build/core/core.gds: layout/core.py circuits/retimer.sp circuits/mixer.sp tools/core_pictures.py
	@mkdir -p build/core doc
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/core.py build/core/core.gds build/core/pictures \
	    > build/core/tables.txt || { cat build/core/tables.txt; rm -f build/core/core.gds; exit 1; }
	$(PYTHON) tools/core_pictures.py build/core/pictures doc/core_layout.png doc/core_centre.png

# drawn core: DRC, LVS, extraction, core_irr and its planted fault
core-signoff: core-layout
	signoff run $(CORE_CONFIG)
