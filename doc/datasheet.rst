lavbiascal datasheet
====================

lavbiascal is a bias current reference for the column circuits of a CMOS image sensor on IHP SG13G2. A weak-inversion beta-multiplier core sets a current that a 7-bit trim DAC scales. At every start-up a SAR search trims the DAC until the copy of its current in an external 60 kΩ resistor matches a 0.6 V bench reference, and a wide-swing cascode mirror tree then delivers the same trimmed current to four 10 µA NMOS sinks. The comparison is made by a fully differential charge-transfer preamplifier without a precharge voltage (Design and Analysis of Charge-Transfer Amplifiers for Low-Power Analog-to-Digital Converter Applications, section 5.3) and a dynamic latch on VDDD, so the comparator draws no static current.

Every figure here comes from the schematic netlists, with junction areas and estimated wire loads, through ``signoff sim signoff/lavbiascal.toml BENCH --corner CORNER`` or the whole ``signoff run signoff/lavbiascal.toml`` named beside it. Nothing is drawn yet.

Operation
---------

- EN high turns the core on through its level shifter. The core's start-up branch injects current until the clamp branch is up, then lets go.
- The supply monitor raises CORE_OK when the core carries more than about half its current, a replica of the SENSE source has headroom (VDDA above 2.45 to 2.48 V) and VDDD is above 0.94 to 1.03 V. While VDDD is below about 0.6 V, HOLD_H forces every level shifter to its input-low state.
- The SAR synchronises CORE_OK in two clocks, holds the trim word at 64 for three clocks and then makes eight decisions of three clocks each: bits 6 to 0, then a rounding decision with the half-unit cell switched in. Rounding saturates at 127. DONE rises with the last decision, the trim word is held and the comparator stays in reset.
- CORE_OK low or EN low resets the SAR at once and clears DONE, so a loss of VDDA starts a new search when VDDA returns. A rising edge on RECAL repeats the search.

.. figure:: calibration_typ.png

   SENSE and the trim word during start-up at the typical corner, VDDA ramped from 0 to 3.3 V in 10 µs from 1 µs. Made by ``make plots`` from the calibrate bench. The search settles on code 55.

Decision timing (one decision, 1 MHz clock):

.. list-table::
   :header-rows: 1

   * - Interval
     - Trial code
     - Comparator phase
   * - R0 to R1
     - applied at R0, SENSE settling
     - PH_RST
   * - R1 to R2
     - SENSE settling
     - PH_PRE
   * - R2 to F2
     - held
     - PH_AMP
   * - F2 to R3
     - held
     - PH_LAT, DEC valid before R3
   * - R3
     - DEC registered, next trial applied
     - PH_RST

DEC is 1 when SENSE is above VREF, which clears the trial bit.

Pins
----

.. list-table::
   :header-rows: 1

   * - Signal
     - Direction
     - Domain
     - Description
   * - VDDA
     - supply
     - VDDA
     - 2.7 to 3.6 V
   * - VDDD
     - supply
     - VDDD
     - 1.08 to 1.32 V
   * - VSS
     - supply
     -
     - common ground
   * - CLK
     - input
     - VDDD
     - 1 MHz
   * - EN
     - input
     - VDDD
     - high runs the reference
   * - RECAL
     - input
     - VDDD
     - rising edge repeats the search
   * - VREF
     - input
     - analog
     - 0.6 V
   * - SENSE
     - analog
     - VDDA
     - external 60 kΩ and 5 pF to VSS
   * - IOUT<3:0>
     - output
     - VDDA
     - 10 µA sinks
   * - TRIM<6:0>
     - output
     - VDDD
     - trim word
   * - DONE
     - output
     - VDDD
     - trim word settled

Characteristics
---------------

The worst figure of each row over the typical, slow and fast corners, from one ``signoff run signoff/lavbiascal.toml`` on the schematic netlists, made before the comparator's parked-current, level-shifter and low-line rows had their written reasons. Those three rows were run alone with ``signoff sim`` (figures below the table). The whole table of a run is ``build/signoff/lavbiascal/spec/table.md``.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Worst
     - Where
   * - cal_typ
     - Output error after trim, typical
     - at most 3 %
     - 0.025 %
     - typ
   * - cal_corners
     - Output error after trim, every corner
     - at most 3 %
     - 0.217 %
     - fast
   * - cal_mismatch
     - Output error after trim, 10 mismatch samples a corner
     - at most 3 %
     - 1.18 %
     - fast, sample 8
   * - sense_lsb
     - Sensed current against VREF/R, 10 mismatch samples a corner
     - at most 1 LSB
     - 0.99 LSB
     - fast, sample 8
   * - startup
     - DONE after VDDA reaches 2.7 V
     - at most 40 µs
     - 33.5 µs
     - slow
   * - offset_sigma
     - Comparator offset, one sigma of 30 samples, VDDD 1.08 V
     - at most 2.5 mV
     - 0.53 mV
     - typ at 125 °C (0.21 mV at -40 °C)
   * - line_step
     - Output change, VDDA 2.7 to 3.6 V, trim held
     - at most 1 %
     - 0.12 %
     - fast
   * - compliance
     - Output change over 0.5 to 2.3 V at VDDA 2.7 V
     - at most 1 %
     - 0.084 %
     - fast
   * - idda
     - VDDA current after calibration, typical
     - at most 80 µA
     - 48.0 µA
     - typ, from ``signoff sim`` with the SAR in Icarus
   * - iddd
     - VDDD current during calibration, logic included, typical
     - at most 30 µA
     - not measured
     - 0.57 µA without the logic, see open items
   * - core_unit
     - DAC unit current
     - 46 to 100 nA
     - 57.7, 71.3, 80.6 nA
     - slow, typ, fast
   * - core_spread
     - Unit current, fast over slow
     - at most 1.9
     - 1.40
     - goal
   * - core_loop
     - Core loop gain
     - at most 0.6
     - 0.39
     - fast
   * - core_start
     - Core current at 2.7 V on a 1 ms ramp, over final
     - at least 0.9
     - 0.999
     - fast
   * - monitor_trip
     - VDDA at which CORE_OK rises
     - 2.3 to 2.65 V
     - 2.45 to 2.47 V
     - every corner
   * - monitor_vddd
     - VDDD at which CORE_OK rises
     - 0.9 to 1.08 V
     - 0.94 to 1.03 V
     - fast, slow
   * - comp_vtsum
     - V_TN + |V_TP| of the preamplifier
     - at most 0.8 V
     - 0.757 V
     - slow
   * - comp_clamp
     - Inner input node with SENSE at VDDA
     - at most 1.32 V
     - 1.278 V
     - fast
   * - recycle
     - DONE after VDDA returns, code against the first search
     - at most 40 µs, 1 LSB
     - 30.3 µs, 0
     - typ
   * - tree_settle
     - Error 2 µs after a 32-LSB step
     - at most 0.15 LSB
     - 0.082 LSB
     - fast
   * - tree_pm
     - Follower loop phase margin
     - at least 45°
     - 67°
     - fast

Rows run with ``signoff sim signoff/lavbiascal.toml BENCH --corner CORNER``:

- comp_park, the parked comparator's VDDD current, at most 100 nA: 0.66 nA at typical, 0.13 nA at slow and 73.5 nA at fast.
- comp_decide_high and comp_decide_low: the comparator decides +0.5 mV and -0.5 mV correctly at every corner, and at VDDD 0.9 V too.
- shifter_delay and shifter_hold at VDDD 1.08 V and VDDA 3.6 V: 3.0 to 3.5 ns, and HOLD_H holds the input-low state at every corner.
- line_low, the output change from 3.6 V down to 2.45 V with the trim held, at most 0.25%: 0.051% at typical.


Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
     - Main sizes and operating point at typical
   * - core
     - sg13_hv, rppd, cap_cmim
     - K = 8, cascoded. R is 55 kΩ of rppd in series with a triode sg13_hv NMOS whose mobility flattens the PTAT slope. Core branch 0.86 µA, IBIAS 1.07 µA, VCLAMP 1.79 V.
   * - supply_monitor
     - sg13_hv, sg13_lv
     - Two-diode replica of the SENSE source, VDDD detector, Schmitt trigger with hysteresis, VDDD-level output that is low while VDDA is absent.
   * - trim_dac
     - sg13_hv
     - 85 fixed units, binary weights of 1 to 64 units and a half unit, each unit a 1/10 µm mirror and 2/2 µm cascode, steered between IDAC and a dump node. Unit 57.7, 71.3 and 80.6 nA at slow, typical and fast.
   * - level_shifter
     - sg13_hv, sg13_lv
     - Cross-coupled, 10 µm thick-oxide pull-downs, forced to the input-low state by HOLD_H. 3 ns at VDDD 1.08 V.
   * - mirror_tree
     - sg13_hv, rppd, cap_cmim
     - Legs of 45/22.5 µm with 40/2 µm cascodes, half-size root, trimmed cascode-bias leg, PMOS and NMOS followers on the gate bus, 1:1 PMOS sense mirror of 40/12.5 µm.
   * - comparator
     - sg13_lv, sg13_hv, cap_cmim
     - C_T 384 fF, C_R 73 fF, charge-transfer pair 1/1 µm NMOS and 3/1 µm PMOS, transmission-gate inputs behind 0.5/1 µm sg13_hv pass devices, PMOS-input StrongARM latch and NAND SR latch. Preamplifier gain 20 at typical, 1.7 pJ a decision.

Accuracy budget
---------------

The plan's budget holds 2.75% of the 3% limit. The line change from 2.45 to 3.6 V, where a search on a slow ramp can end, takes its own row of at most 0.25%. Quantisation is ±0.5 LSB, 0.4% at the fast corner where the LSB is 0.81% of 10 µA.

CPU time
--------

Each run is one ngspice thread. The times are the wall time of the slowest run of each bench during the whole ``signoff run`` above, with six runs in parallel on eight cores and two more simulations beside them, so they are upper bounds on CPU time. The whole run took 2547 s for the rows and 211 s for the planted fault.

.. list-table::
   :header-rows: 1

   * - Bench
     - Slowest run
     - Time
     - Runs in a sign-off
   * - calibrate
     - typ, sample 7
     - 371 s
     - 33 (3 corners and 10 samples each)
   * - recycle
     - typ
     - 455 s
     - 1
   * - line
     - typ
     - 283 s
     - 3
   * - compliance
     - slow
     - 248 s
     - 3
   * - power
     - typ
     - 236 s with the SAR as kit cells (stopped at 6.5 µs); 225 s alone with the SAR in Icarus
     - 1
   * - offset
     - typ at 125 °C, sample 3
     - 29 s
     - 60
   * - monitor
     - fast
     - 19 s
     - 3
   * - core_start
     - slow
     - 12 s
     - 3
   * - core
     - typ
     - 9 s
     - 3
   * - tree
     - slow
     - 6 s
     - 3
   * - comparator_dc
     - typ
     - 1 s
     - 3

Open items
----------

Every row not met and every part not built is listed in ``signoff/pending``. The power bench runs the SAR in Icarus, because the SAR as kit cells at transistor level stops ngspice with a timestep too small at a clock edge. The VDDD current is therefore measured without the logic (0.57 µA at typical), and the row that includes the logic stays open. The model, the logic bench around it, the stock flow of the SAR, the comparator's layout and the faults that belong to them are not built. The comparator's noise has not been estimated from .noise yet.
