# lavbiascal

lavbiascal is a self-calibrating bias current reference for a CMOS image sensor on IHP SG13G2. At every start-up it trims a beta-multiplier core with a 7-bit current DAC until the copy of its current in an external 60 kΩ resistor matches a 0.6 V bench reference. It then delivers four 10 µA cascoded NMOS column-bias sinks, and with TRACK high it keeps the trim right as the die temperature moves, stepping it only while UPD (the sensor's row blanking) is high. The comparison is made by a fully differential charge-transfer preamplifier without a precharge voltage and a dynamic latch on the 1.2 V supply, so the comparator draws no static current.

```
            VDDA domain, sg13_hv                                    VDDD domain, sg13_lv
 EN ────────────[level_shifter]── EN_H            HOLD_H (VDDD absent) to every level_shifter
          ┌──────┐ VBP,VBPC ┌──────────┐  IDAC ┌─────────────┐── IOUT<3:0>  (4 x 10 uA sinks)
          │ core │───┬─────▶│ trim_dac │──────▶│ mirror_tree │── SENSE ──┬── 60 kOhm ── VSS
          └──────┘   │      └──────────┘       └─────────────┘     │     └── 5 pF (off chip)
           │ ICORE   │  ┌──────────────┐ window 5/8 or 1 unit      │
           │         └─▶│ sense_window │───────────────────────────┤
           │            └──────────────┘                           ▼
           │ VCLAMP ───────▲─────────▲──────────────────────▶┌────────────┐◀── VREF
  ┌────────▼─────┐  WUP_H,WDN_H,WIDE_H  T_H<6:0>, HALF_H     │ comparator │
  │supply_monitor│       [level_shifter x11]                 └────────────┘
  └──────────────┘     ▲ WUP, WDN, WIDE, TRIM<6:0>, HALF            │  ▲
           │ CORE_OK  ┌─────┐ ◀──────── DEC ──────────────────────┘  │
           └────────▶ │ sar │ ── PH_RST, PH_PRE, PH_AMP, PH_LAT ─────┘
                CLK ─▶│     │ ── TRIM<6:0>, DONE
         RECAL, EN ──▶│     │
        TRACK, UPD ──▶└─────┘
```
## Results

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Output error after trim, every corner | at most 3 % | 0.33 % | typ | transistors, extracted comparator |
| Output error after trim, 10 mismatch samples a corner | at most 3 % | 0.87 % | slow, sample 6 | transistors, extracted comparator |
| Sensed current against VREF/R, mismatch | at most 1 LSB | 0.49 LSB | typ, sample 1 | transistors, extracted comparator |
| DONE after VDDA reaches 2.7 V | at most 40 µs | 31.5 µs | slow | transistors, extracted comparator |
| Comparator offset sigma, VDDD 1.08 V, tt, ss and ff at -40 and 125 °C | at most 2.5 mV | 0.68 mV | ff, 125 °C | extracted comparator |
| Output change, VDDA 2.7 to 3.6 V | at most 1 % | 0.21 % | fast | transistors |
| Output change over 0.5 to 2.3 V | at most 1 % | 0.085 % | fast | transistors |
| Follower loop phase margin | at least 45° | 71° | fast | transistors |
| Core current at 2.7 V on a 1 ms ramp, over final | at least 0.9 | 0.999 | fast | transistors |
| VDDA current after calibration | at most 80 µA | 53.1 µA | typ | transistors, extracted comparator |
| VDDD current during calibration, logic included | at most 30 µA | 15.59 µA (own check, open); 16.34 µA in tracking | ff | transistors on a model copy, see `signoff/pending` |
| Model's final code against the transistors | at most 1 LSB | 0 LSB | every corner | model |
| Model yield within 3 %, 1000 draws (stretch) | at least 99 % | 100 % | every corner | model |
| Logic bench failures; unknown outputs after reset | 0; 0 | 0; 0 | Icarus | model and SAR |
| Tracking: sensed current after following VREF from code 63 across the major carry to 66 | at most 1 LSB | 0.003 LSB | typ | transistors, extracted comparator |
| Tracking: code changes while UPD is low | none | 0 | typ | transistors, extracted comparator |
| Tracking: largest output change during window tests | at most 0.05 % | 0.048 % | typ | transistors, extracted comparator |
| Tracking: outputs 2 µs after the 63 to 64 step, against their final value | at most 0.1 % | 0 % (as printed) | typ | transistors, extracted comparator |
| Window against the DAC unit at SENSE, normal; wide | 0.5625 to 0.6875; 0.9375 to 1.0625 units | 0.635 to 0.638; 1.018 to 1.021 | every corner | transistors, schematic |
| Tracking records: code changes in 1000 tests at a half code and in the carry band | at most 1 | 1 | every corner | model with the SAR |
| Tracking records: sensed error over ramps from 27 °C to 125 °C and to -40 °C | at most 1.1 LSB | 0.72 LSB (held trim: 12.5 % output error) | slow | model with the SAR |
| Sensed current at the end of a 1 ms VDDA ramp | at most 1 LSB | 0.619 LSB | fast | transistors, extracted comparator |
| Route violations; setup and hold slack, slow and fast, 5 % derate | 0; at least 0 ns | 0; 298.5 ns; 0.12 ns | fast for hold | OpenROAD flow |

Every figure comes from one whole `.ci/run` on a fresh clone of commit 62d757b, which ended SIGNOFF OPEN for the IP, with every row measured and met but the VDDD current with the logic, and SIGNOFF PASS for the comparator's own configuration. The VDDD row is open with its own check (a 'tool:' row in `signoff/pending`, which CI prints). The same list holds the CPU rule for background tracking, which that run does not meet: the whole run took 307.5 CPU-minutes against 191.1 for the landed commit before tracking, measured back to back (see the datasheet's CPU section).

## Pins

| Pin | Direction | Domain | Description |
|---|---|---|---|
| VDDA | supply | VDDA | 2.7 to 3.6 V |
| VDDD | supply | VDDD | 1.08 to 1.32 V, comparator and logic |
| VSS | supply | | common ground |
| CLK | input | VDDD | 1 MHz |
| EN | input | VDDD | high runs the reference; low resets the search and turns the outputs off |
| RECAL | input | VDDD | rising edge repeats the search |
| TRACK | input | VDDD | high keeps the trim tracking the temperature after DONE; low holds the trim found at start-up |
| UPD | input | VDDD | high while the column bias may change (row blanking), at least 5 clocks; tie high without blanking |
| VREF | input | analog | 0.6 V bench reference |
| SENSE | analog | VDDA | external 60 kΩ and 5 pF to VSS |
| IOUT<3:0> | output | VDDA | 10 µA cascoded NMOS sinks, 0.5 to 2.3 V compliance |
| TRIM<6:0> | output | VDDD | trim word |
| DONE | output | VDDD | high when the trim word is settled |

## Use

The project needs the machine's EDA tools on PATH (ngspice with d_cosim and Icarus Verilog's libvvp, Icarus Verilog, Yosys with read_slang, KLayout, OpenROAD and OpenSTA), the IHP SG13G2 kit under `PDK_ROOT`, OpenROAD-flow-scripts with its ihp-sg13g2 platform under `FLOW_HOME`, Python 3 and the sign-off command `signoff`. The sign-off is the project's judge. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.

Whole-circuit calibration at the typical corner (prints the trim code, the DONE time and each output's error):

    make calibrate

The comparator's layout (build/layout/comparator.gds, drawn with KLayout's Python and the kit's PCells):

    make layout

Each block's shortest bench at the crossed corners, outside CI:

    make crossed

The VDDD current with the SAR as kit cells at transistor level, on a run-time copy of the kit's models (outside CI, about 60 to 70 CPU-minutes a corner):

    make -j 3 iddd

The datasheet's plots and its results and CPU tables, from the last whole sign-off run (`make signoff` first):

    make plots results

Tests:

    make test

CI runs `.ci/run`, which installs the Python packages, runs `make test`, then `signoff run` on every configuration in `signoff/` and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the analog top `lavbiascal.spice` |
| layout/ | the comparator's klayout.db script and its picture |
| rtl/ | the SAR in SystemVerilog |
| benches/ | ngspice testbenches and the SAR's d_cosim wrapper |
| model/ | the real-number model of core, DAC, sense pin and comparator, its block decks and start-up bench |
| flow/ | the SAR through the kit's stock OpenROAD flow, and its mapping onto kit cells for the VDDD check |
| scripts/ | the model, logic, flow and VDDD benches' commands, and the datasheet's plots and tables |
| signoff/ | sign-off configurations (the whole IP, the drawn comparator, and the crossed corners outside CI), the locked limits and the pending list |
| tests/ | pytest, Icarus benches of the SAR and of the logic around the model, stand-in tops, planted faults |
| doc/ | datasheet (with its generated results and CPU tables), design review, design notes |
