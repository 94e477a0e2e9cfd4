PYTHON ?= python3
KIT := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
BUILD := build/sar

.PHONY: all sar cells test signoff calibrate clean

all: sar cells

# SAR FOR D_COSIM
sar: $(BUILD)/sar_cosim.vvp

$(BUILD)/sar_cosim.vvp: rtl/sar.sv benches/sar_cosim.sv | $(BUILD)
	iverilog -g2012 -o $@ $^

# SAR AS KIT CELLS
cells: $(BUILD)/sar_cells.spice

$(BUILD)/sar_cells.json: rtl/sar.sv flow/synth_cells.tcl | $(BUILD)
	LIBERTY=$(LIBERTY) TMPDIR=/tmp yosys -q -c flow/synth_cells.tcl -l $(BUILD)/synth.log

$(BUILD)/sar_cells.spice: $(BUILD)/sar_cells.json scripts/cells_to_spice.py
	$(PYTHON) scripts/cells_to_spice.py $< $(KIT)/spice/sg13g2_stdcell.spice \
	    --top sar --name sar_cells --wire-load 2f --output $@

$(BUILD):
	mkdir -p $@

# CHECKS
test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || exit 1; \
	done

calibrate: all
	signoff sim signoff/lavbiascal.toml calibrate --corner typ --samples 0

clean:
	rm -rf build
