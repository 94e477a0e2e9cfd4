lavbiascal datasheet
====================

lavbiascal is a bias current reference for the column circuits of a CMOS image sensor on IHP SG13G2. A weak-inversion beta-multiplier core sets a current that a 7-bit trim DAC scales. At every start-up a SAR search trims the DAC until the copy of its current in an external 60 kΩ resistor matches a 0.6 V bench reference, and a wide-swing cascode mirror tree then delivers the same trimmed current to four 10 µA NMOS sinks. The comparison is made by a fully differential charge-transfer preamplifier without a precharge voltage (Design and Analysis of Charge-Transfer Amplifiers for Low-Power Analog-to-Digital Converter Applications, section 5.3) and a dynamic latch on VDDD, so the comparator draws no static current.

The comparator is drawn (``layout/comparator.py``), and every whole-circuit and comparator figure here simulates its extraction. The other blocks are schematic netlists with junction areas and estimated wire loads. Each figure names the run that made it.

Operation
---------

- EN high turns the core on through its level shifter. The core's start-up branch injects current until the clamp branch is up, then lets go. The trim DAC's gates hang on a cascoded diode of their own, fed at four times the core current, so the core's own diode settles within a few microseconds of start-up and SENSE is settled at the first decision.
- The supply monitor raises CORE_OK when the core carries more than about half its current, a replica of the SENSE source has headroom (VDDA above 2.45 to 2.48 V) and VDDD is above 0.94 to 1.03 V. While VDDD is below about 0.6 V, HOLD_H forces every level shifter to its input-low state.
- The SAR synchronises CORE_OK in two clocks, holds the trim word at 64 for three clocks and then makes eight decisions of three clocks each: bits 6 to 0, then a rounding decision with the half-unit cell switched in. Rounding saturates at 127. DONE rises with the last decision, the trim word is held and the comparator stays in reset.
- CORE_OK low or EN low resets the SAR at once and clears DONE, so a loss of VDDA starts a new search when VDDA returns. A rising edge on RECAL repeats the search.

.. figure:: calibration_typ.png

   SENSE and the trim word during start-up at the typical corner, VDDA ramped from 0 to 3.3 V in 10 µs from 1 µs. Drawn by ``scripts/plot_calibration.py`` (``make plots``) from the calibrate bench's typical run in the first whole CI run of the final design. SENSE is flat at code 64 well before the first decision, and the search settles on code 53.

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

The worst figure of each row over the typical, slow and fast corners, from the final whole ``.ci/run`` on a fresh clone (``signoff run signoff/lavbiascal.toml``, with the comparator's extraction and a 20 ns step in every whole-circuit bench; 280 CPU-minutes, 43 minutes on eight cores). Every calibrate run finished. The supply-order rows are from a rerun of that bench alone with VDDD falling over 10 µs (``signoff sim signoff/lavbiascal.toml supply_order --corner typ,slow,fast``), in which typ and fast finished and slow stopped with a timestep too small as VDDD fell (see open items). The whole table of a run is ``build/signoff/lavbiascal/spec/table.md``.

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
     - 0.38 %
     - typ
   * - cal_corners
     - Output error after trim, every corner
     - at most 3 %
     - 0.38 %
     - typ (0.24 % slow, 0.31 % fast)
   * - cal_mismatch
     - Output error after trim, 10 mismatch samples a corner
     - at most 3 %
     - 0.71 %
     - typ, sample 1
   * - sense_lsb
     - Sensed current against VREF/R, same samples
     - at most 1 LSB
     - 0.53 LSB
     - typ, sample 3
   * - startup
     - DONE after VDDA reaches 2.7 V
     - at most 40 µs
     - 31.5 µs
     - slow (30.3 typ, 30.0 fast)
   * - offset_sigma
     - Comparator offset, one sigma of 30 samples, VDDD 1.08 V
     - at most 2.5 mV
     - 0.51 mV
     - ff at 125 °C (0.26 mV at best)
   * - offset_fast
     - Same at ff, 125 °C, VDDD 1.32 V
     - at most 2.5 mV, goal 1.5 mV
     - 0.49 mV
     - fast
   * - line_step
     - Output change, VDDA 2.7 to 3.6 V, trim held
     - at most 1 %
     - 0.21 %
     - fast
   * - compliance
     - Output change over 0.5 to 2.3 V at VDDA 2.7 V
     - at most 1 %
     - 0.085 %
     - fast
   * - tree_stability
     - Follower loop phase margin
     - at least 45°
     - 71°
     - fast
   * - core_startup
     - Core current at 2.7 V on a 1 ms ramp, over final
     - at least 0.9
     - 0.999
     - fast
   * - idda
     - VDDA current after calibration, typical
     - at most 80 µA
     - 52.6 µA
     - typ, SAR in Icarus
   * - iddd
     - VDDD current during calibration, logic included
     - at most 30 µA
     - not measured
     - open, see below
   * - first_decision, first_settle
     - Target 1.2 codes above code 64; SENSE at the first decision against settled
     - at most 1 LSB; at most 0.25 LSB
     - 0.20 LSB; 0.16 LSB
     - slow; fast
   * - second_decision
     - Target 1.2 codes above code 32 or 96
     - at most 1 LSB
     - 0.47 LSB
     - typ, code 96
   * - slow_ramp
     - Sensed current after a 1 ms VDDA ramp to 3.6 V
     - at most 1 LSB
     - 0.40 LSB
     - slow (0.38 fast)
   * - supply_order rows
     - VDDA first, then VDDD, then VDDD lost after DONE
     - outputs at most 0.1 µA off, trim bits at most 0.5 V, DONE within 40 µs, error at most 3 %
     - 0.0013 µA, 0.4 µV, 30.5 µs, 0.38 %
     - typ and fast (slow stopped)
   * - core_unit
     - DAC unit current
     - 49.02 to 100 nA
     - 58.3, 72.1, 81.5 nA
     - slow, typ, fast (spread 1.40, goal at most 1.9)
   * - core_loop
     - Core loop gain
     - at most 0.6
     - 0.39
     - fast
   * - monitor_trip, monitor_vddd
     - VDDA and VDDD at which CORE_OK rises
     - 2.3 to 2.65 V; 0.9 to 1.08 V
     - 2.45 to 2.47 V; 0.94 to 1.03 V
     - every corner
   * - comp_vtsum, comp_clamp
     - V_TN + \|V_TP\| at slow; inner input node with SENSE at VDDA
     - at most 0.8 V; at most 1.32 V
     - 0.757 V; 1.290 V
     - slow
   * - comp_park, comp_decide
     - Parked VDDD current; decisions at ±0.5 mV
     - at most 100 nA; right
     - 65 nA; right at every corner
     - fast
   * - line_low
     - Output change from 3.6 V down to 2.45 V, trim held
     - at most 0.25 %
     - 0.22 %
     - fast
   * - recycle
     - DONE after VDDA returns, code against the first search
     - at most 40 µs, 1 LSB
     - 29.3 µs, 0
     - typ
   * - tree_settle, tree_match, tree_compliance
     - Residue 2 µs after a 32-LSB step; outputs against SENSE over 30 samples at ss, -40 °C; the tree's own compliance
     - at most 0.15 LSB; 1 %; 1 %
     - 0.083 LSB; 0.55 %; 0.084 %
     - fast; slow sample 5; fast
   * - shifter_delay, shifter_hold
     - Level shifter at VDDD 1.08 V and VDDA 3.6 V
     - at most 100 ns; holds
     - 3.5 ns; holds
     - fast

The comparator's own configuration (``signoff run signoff/comparator.toml``) passes DRC, LVS and extraction, decides ±0.5 mV right at its three corners and catches its planted capacitor-array fault (SIGNOFF PASS, same run).

The first-decision rows were run once at all three corners and all three trial codes outside CI, on the schematic comparator before its capacitors were scaled (``signoff sim signoff/lavbiascal.toml first_decision --corner typ,slow,fast``): codes 65, 33 and 97 (98 at fast), at most 0.51 LSB, and SENSE within 0.16 LSB of settled at the first decision. The old core gave 2.48 LSB there and ended at code 64 with 1.44 LSB.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
     - Main sizes and operating point at typical
   * - core
     - sg13_hv, rppd, cap_cmim
     - K = 8, cascoded. R is 55 kΩ of rppd in series with a triode sg13_hv NMOS whose mobility flattens the PTAT slope. The DAC's gates have their own cascoded 48-unit diode at four times the core current. Core supply 9.2 µA, VCLAMP 1.79 V.
   * - supply_monitor
     - sg13_hv, sg13_lv
     - Two-diode replica of the SENSE source, VDDD detector, Schmitt trigger with hysteresis, VDDD-level output that is low while VDDA is absent.
   * - trim_dac
     - sg13_hv
     - 85 fixed units, binary weights of 1 to 64 units and a half unit, each unit a 1/10 µm mirror and 2/2 µm cascode, steered between IDAC and a dump node. Unit 58.3, 72.1 and 81.5 nA at slow, typical and fast.
   * - level_shifter
     - sg13_hv, sg13_lv
     - Cross-coupled, 10 µm thick-oxide pull-downs, forced to the input-low state by HOLD_H. 3 ns at VDDD 1.08 V.
   * - mirror_tree
     - sg13_hv, rppd, cap_cmim
     - Legs of 45/22.5 µm with 40/2 µm cascodes, half-size root, trimmed cascode-bias leg, PMOS and NMOS followers on the gate bus with a 5 x IBIAS sink, 1:1 PMOS sense mirror of 40/12.5 µm.
   * - comparator
     - sg13_lv, sg13_hv, cap_cmim
     - C_T 1.2 pF, C_R 150 fF, charge-transfer pair 1/1 µm NMOS and 3/1 µm PMOS, thick-oxide switches on every floating node, transmission-gate inputs behind 0.6/1 µm sg13_hv pass devices in two fingers, PMOS-input latch with a weak 0.5/2 µm tail and NAND SR latch. Extracted preamplifier gain 5.9 to 7.9, 4 to 9 pJ a decision.

Comparator layout
-----------------

.. figure:: comparator_layout.png

   The comparator as drawn by ``layout/comparator.py`` (``make doc/comparator_layout.png``), 22432 µm². The capacitor array is at the top.

The script reads ``circuits/comparator.spice`` and places every device with the kit's PCells in rows, with the analog rows mirrored about a middle gap. Each net has one Metal2 track in a channel above its row, Metal3 straps from the terminals and Metal3 or Metal4 trunks in the gap. The transfer and reference capacitors form a 4 x 4 common-centroid array in a ring of shorted dummy units. Each matched pair (charge-transfer, latch, pass and input switch pairs) is split into two units a member and interdigitated A B | A B across the middle gap, each unit facing one of its partner's, with the preamplifier and latch pairs nearest the middle. An earlier two-row common-centroid placement of those pairs doubled the wiring on the dynamic nodes. The extracted wiring is 30 to 65 fF a dynamic node, with partners within 0.25 fF (``signoff extract signoff/comparator.toml comparator``, summing every extracted capacitor on a net).

Accuracy budget
---------------

The plan's budget holds 2.75% of the 3% limit. The line change from 2.45 to 3.6 V, where a search on a slow ramp can end, takes its own row of at most 0.25%. Quantisation is ±0.5 LSB, 0.4% at the fast corner where the LSB is 0.81% of 10 µA.

CPU time
--------

Each run is one ngspice thread. The times are the wall time of the slowest run of each bench in the earlier whole ``.ci/run`` (100 ns step), with eight runs in parallel on eight cores, so they are upper bounds on CPU time. That run took 235 CPU-minutes in all (tests and both configurations) and 37 minutes on eight cores; the final run with a 20 ns step took 280 CPU-minutes and 43 minutes, against the plan's 120 CPU-minutes. A calibrate run took 203 to 211 s in the final run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Slowest run
     - Time
     - Runs in a sign-off
   * - calibrate
     - slow
     - 270 s
     - 33 (3 corners and 10 samples each)
   * - offset
     - fast, -40 °C, sample 29
     - 36 s (23 s a sample on average)
     - 210
   * - recycle
     - typ
     - 345 s
     - 1
   * - slow_ramp
     - slow
     - 264 s
     - 2
   * - first_decision
     - slow, code 64
     - 248 s
     - 5
   * - line
     - slow
     - 220 s
     - 3
   * - supply_order
     - typ
     - 208 s
     - 3
   * - power
     - typ
     - 209 s
     - 1
   * - compliance
     - slow
     - 195 s
     - 3
   * - monitor
     - fast
     - 19 s
     - 3
   * - core_start
     - slow
     - 16 s
     - 3
   * - comparator_park
     - fast
     - 15 s
     - 3
   * - core
     - fast
     - 12 s
     - 3
   * - comparator_dc
     - slow
     - 9 s
     - 3
   * - tree
     - slow
     - 7 s
     - 3
   * - tree_dc
     - slow
     - 2 s
     - 33

Crossed corners
---------------

Each block's shortest bench also runs at four crossings of the specification's ranges (``make crossed``, outside CI). The design review lists what failed there and what was done. Every row holds at the four crossings on the extracted comparator (``signoff sim signoff/crossed/crossed.toml comparator_dc --corner slow_hot,fast_cold,fast_wcs,slow_bcs``: the clamp at 1.11 to 1.22 V).

Open items
----------

Every row not met and every part not built is listed in ``signoff/pending``. The power bench runs the SAR in Icarus, because the SAR as kit cells at transistor level stops ngspice with a timestep too small at a clock edge. The VDDD current is therefore measured without the logic, and the row that includes the logic stays open. The model, the logic bench around it, the stock flow of the SAR and the faults that belong to them are not built. The comparator's noise has not been estimated from .noise yet. The whole sign-off run is over its CPU budget. The supply-order bench stops with a timestep too small as VDDD falls at the slow corner, so its rows are open in ``signoff/pending`` with their figures at typ and fast.
