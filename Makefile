# ==========================================================================
# Makefile
# Builds, simulates and signs off divqn
# ==========================================================================

CONFIG  := signoff/divqn.toml
RF      := lo8g lo5g lo10g
PYTHON  ?= python3
CORNER  ?= tt

.PHONY: all rtl probes check-probes test signoff block clean

# typical figures
all: rtl
	@for bench in $(RF); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

# calibration logic for d_cosim
rtl: build/rtl/cal_sar.vvp

build/rtl/cal_sar.vvp: rtl/cal_sar.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# V_CE probe blocks of the RF benches
probes:
	$(PYTHON) tools/vce_probes.py circuits/receiver.sp $(addprefix benches/,$(addsuffix .sp,$(RF)))

# project tests, then the whole sign-off
test: rtl
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory signoff

signoff: rtl
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

# one block testbench at one corner: make block BLOCK=divider CORNER=ss
block:
	$(PYTHON) tools/block_corner.py $(CORNER) build/blocks/$(BLOCK)/$(CORNER)
	cd build/blocks/$(BLOCK)/$(CORNER) && ngspice -b $(CURDIR)/benches/blocks/$(BLOCK)_tb.sp

clean:
	rm -rf build
