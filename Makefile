PYTHON ?= python3
KIT := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
BUILD := build/sar

.PHONY: all setup sar cells layout test signoff calibrate crossed iddd plots results clean

all: sar cells layout

# SAR FOR D_COSIM
sar: $(BUILD)/sar_cosim.vvp

$(BUILD)/sar_cosim.vvp: rtl/sar.sv benches/sar_cosim.sv | $(BUILD)
	iverilog -g2012 -o $@ $^

# SAR AS KIT CELLS
cells: $(BUILD)/sar_cells.spice

$(BUILD)/sar_cells.v: rtl/sar.sv flow/synth_cells.tcl | $(BUILD)
	LIBERTY=$(LIBERTY) TMPDIR=/tmp yosys -q -c flow/synth_cells.tcl -l $(BUILD)/synth.log

# Every net gets an estimated 2 fF of wire.
$(BUILD)/sar_cells.spice: $(BUILD)/sar_cells.v flow/cells_spice.tcl
	KIT=$(KIT) LIBERTY=$(LIBERTY) NETLIST=$< OUTPUT=$@ WIRE_LOAD=2f \
	    openroad -no_init -no_splash -exit flow/cells_spice.tcl > $(BUILD)/cells_spice.log

# COMPARATOR LAYOUT
# The kit's PCell library writes its preprocessed modules under a fixed name in the temporary
# folder and deletes them, so every KLayout run gets a folder of its own: two layouts built at
# once (the planted faults' builds) otherwise race for the same file.
klayout = tmp=$$(mktemp -d); TMPDIR=$$tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
    klayout -zz $(1); status=$$?; rm -rf $$tmp; exit $$status

layout: build/layout/comparator.gds

build/layout/comparator.gds: layout/comparator.py circuits/comparator.spice | build/layout
	$(call klayout,-rd netlist=circuits/comparator.spice -rd output=$@ -r layout/comparator.py)

doc/comparator_layout.png: build/layout/comparator.gds layout/picture.py
	$(call klayout,-rd layout=$< -rd output=$@ -r layout/picture.py)

$(BUILD) build/layout:
	mkdir -p $@

# PYTHON PACKAGES
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

# CHECKS
test: setup all
	$(PYTHON) -m pytest -q tests

signoff: all
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || exit 1; \
	done

calibrate: all
	signoff sim signoff/lavbiascal.toml calibrate --corner typ --samples 0

# CROSSED CORNERS
# Each block's shortest bench at the crossings of the specification's ranges, outside CI.
CROSSED_BENCHES := core core_start monitor shifter tree comparator_dc comparator_park

crossed: all
	signoff sim signoff/crossed/crossed.toml $(CROSSED_BENCHES) \
	    --corner slow_hot,fast_cold,fast_wcs,slow_bcs --samples 0 -j 2 --out build/crossed | tee build/crossed.log

# VDDD CURRENT WITH THE SAR AS KIT CELLS
# Outside the sign-off, because its header always loads the kit's own models. The SAR as kit
# cells runs on its own, with DEC from the co-simulated run of the whole circuit at the same
# corner: with the analog blocks in, ngspice stops at a clock edge. Both runs keep TRACK high and
# UPD low and go on for ten tests after DONE. Run with -j 3.
IDDD := build/iddd
IDDD_CORNERS := tt ss ff
IDDD_MODELS := $(IDDD)/models/sg13g2_moshv_parm.lib
CIRCUITS := $(wildcard circuits/*.spice)

iddd: $(foreach corner,$(IDDD_CORNERS),$(IDDD)/$(corner)_alone/figures.json $(IDDD)/$(corner)_cosim/figures.json \
          $(IDDD)/$(corner)_leakage.txt) $(IDDD)/tt_kit/figures.json
	cat $(filter %.txt,$^)
	$(PYTHON) scripts/iddd_check.py report $(filter %.json,$^)

$(IDDD_MODELS): scripts/iddd_check.py
	$(PYTHON) scripts/iddd_check.py models $(IDDD)/models

$(IDDD)/%_cosim/figures.json: $(IDDD_MODELS) $(BUILD)/sar_cosim.vvp benches/power_cells.sp benches/logic_cosim.spice \
                              $(CIRCUITS)
	$(PYTHON) scripts/iddd_check.py run --corner $* --logic cosim --models $(IDDD)/models --folder $(@D)

$(IDDD)/%_alone/figures.json: $(IDDD)/%_cosim/figures.json $(BUILD)/sar_cells.spice benches/logic_power.sp \
                              benches/logic_cells.spice circuits/level_shifter.spice
	$(PYTHON) scripts/iddd_check.py run --corner $* --logic alone --models $(IDDD)/models \
	    --decisions $(IDDD)/$*_cosim/decisions.dat --folder $(@D)

# The co-simulated SAR on the kit's own models, for what the copy changes in the analog blocks
$(IDDD)/%_kit/figures.json: $(BUILD)/sar_cosim.vvp benches/power_cells.sp benches/logic_cosim.spice $(CIRCUITS)
	$(PYTHON) scripts/iddd_check.py run --corner $* --logic cosim --folder $(@D)

$(IDDD)/%_leakage.txt: $(IDDD_MODELS) $(BUILD)/sar_cells.spice benches/leakage_cells.sp benches/logic_cells.spice
	$(PYTHON) scripts/iddd_check.py leakage --corner $* --models $(IDDD)/models --folder $(IDDD)/$*_leakage \
	    > $@.part && mv $@.part $@

# DATASHEET PLOTS
# The offset and yield distributions and the tracking curve read the runs of the last whole sign-off, so run `make signoff` first.
PLOTS := build/plots

plots: calibrate doc/compliance.png doc/temperature.png doc/offset.png doc/yield.png doc/tracking.png
	$(PYTHON) scripts/plot_calibration.py build/signoff/lavbiascal.sim.calibrate/spec/calibrate/typ/calibrate.dat \
	    --vddd 1.2 --output doc/calibration_typ.png

doc/compliance.png: benches/tree_dc.sp scripts/plot_results.py
	signoff sim signoff/lavbiascal.toml tree_dc --corner typ,slow,fast --samples 0 --at vdd=2.7 --out $(PLOTS)/tree_dc
	$(PYTHON) scripts/plot_results.py compliance $(PLOTS)/tree_dc/spec/tree_dc/*/tree_compliance.dat --output $@

doc/temperature.png: benches/calibrate.sp scripts/plot_results.py
	signoff sim signoff/lavbiascal.toml calibrate --corner typ --samples 0 --at temp=-40,0,27,85,125 -j 3 \
	    --out $(PLOTS)/temperature
	$(PYTHON) scripts/plot_results.py temperature $(PLOTS)/temperature/spec/calibrate --output $@

doc/offset.png: scripts/plot_results.py
	$(PYTHON) scripts/plot_results.py offset build/signoff/lavbiascal/spec/offset --output $@

doc/yield.png: scripts/plot_results.py
	$(PYTHON) scripts/plot_results.py yield build/signoff/lavbiascal/spec/model/*/yield/run.log --output $@

doc/tracking.png: scripts/plot_results.py
	$(PYTHON) scripts/plot_results.py temperature_tracking build/signoff/lavbiascal/spec/model/*/tracking.dat --output $@

# DATASHEET RESULTS
# The results table of the datasheet, from the report of the last whole sign-off run.
results:
	$(PYTHON) scripts/results_table.py signoff/lavbiascal.toml build/signoff/lavbiascal/report.json \
	    --output doc/results.rst --cpu doc/cpu.rst

clean:
	rm -rf build
