lavbiascal datasheet
====================

lavbiascal is a bias current reference for the column circuits of a CMOS image sensor on IHP SG13G2. A weak-inversion beta-multiplier core sets a current that a 7-bit trim DAC scales. At every start-up a SAR search trims the DAC until the copy of its current in an external 60 kΩ resistor matches a 0.6 V bench reference, and a wide-swing cascode mirror tree then delivers the same trimmed current to four 10 µA NMOS sinks. The comparison is made by a fully differential charge-transfer preamplifier without a precharge voltage (Design and Analysis of Charge-Transfer Amplifiers for Low-Power Analog-to-Digital Converter Applications, section 5.3) and a dynamic latch on VDDD, so the comparator draws no static current. After start-up a background tracking mode keeps the trim right as the die temperature moves, and steps it only while the sensor's row blanking allows.

The comparator is drawn (``layout/comparator.py``), and every whole-circuit and comparator figure here simulates its extraction. The other blocks are schematic netlists with junction areas and estimated wire loads. A real-number model with the SAR in the loop carries the yield, and the SAR goes through the kit's stock OpenROAD flow. Each figure names the run that made it and whether it comes from the transistors, the extracted comparator or the model.

Operation
---------

- EN high turns the core on through its level shifter. The core's start-up branch injects current until the clamp branch is up, then lets go. The trim DAC's gates hang on a cascoded diode of their own, fed at four times the core current, so the core's own diode settles within a few microseconds of start-up and SENSE is settled at the first decision.
- The supply monitor raises CORE_OK when the core carries more than about half its current, a replica of the SENSE source has headroom (VDDA above 2.45 to 2.48 V) and VDDD is above 0.94 to 1.03 V. While VDDD is below about 0.6 V, HOLD_H forces every level shifter to its input-low state.
- The SAR synchronises CORE_OK in two clocks, holds the trim word at 64 for three clocks and then makes eight decisions of three clocks each: bits 6 to 0, then a rounding decision with the half-unit cell switched in. Rounding saturates at 127. DONE rises with the last decision, the trim word is held and the comparator stays in reset.
- CORE_OK low or EN low resets the SAR at once and clears DONE, so a loss of VDDA starts a new search when VDDA returns. A rising edge on RECAL repeats the search.

.. figure:: calibration_typ.png

   SENSE and the trim word during start-up at the typical corner, VDDA ramped from 0 to 3.3 V in 10 µs from 1 µs. Drawn by ``scripts/plot_calibration.py`` from the calibrate bench's run at typ and 27 °C made for the temperature plot below, on the interdigitated layout. SENSE is flat at code 64 well before the first decision, and the search settles on code 54.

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

Background tracking
-------------------

The untrimmed core moves by about 27 codes from -40 to 125 °C, so a trim held from a start-up at 27 °C leaves the outputs 10.3 to 12.5% off at the far end of the range (the model's records below). With TRACK high after DONE, the SAR keeps testing the held code and steps it by one code during row blanking, so the trim follows the die temperature and the column bias never moves while a row is read.

- A window test is one decision with the search's own phases. The sense_window cell sources 5/8 of a DAC unit into SENSE for an up test (WUP) or sinks it for a down test (WDN). The window acts on SENSE after the mirror tree, so no output moves during a test.
- DEC low in an up test is a vote to step up, and DEC high in a down test a vote to step down. A test that votes is repeated, and three votes in a row make a step pending. A test that does not vote hands over to the other direction.
- A pending step is applied while UPD is high, one code at a time and saturating at 0 and 127. The test after a step is dropped while SENSE settles.
- A test that would reverse the last step uses a window of a full unit (WIDE), so the code cannot cycle between two codes for any DAC step between 0.5 and 1.5 units.
- DONE stays high. TRACK low stops the tests at the end of the current one, switches the window off and parks the comparator. RECAL repeats the search, and EN or CORE_OK low resets everything. With TRACK tied low the IP behaves as without tracking.

UPD timing (1 MHz clock):

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - UPD pulse width
     - at least 5 clocks
   * - Code change after UPD rises
     - 2 to 3 clocks, never after a pulse of up to 33 clocks has fallen
   * - Outputs within 0.1% of their final value
     - 2 µs after the code changes
   * - UPD held high for 32 clocks or more (or tied high)
     - a step lands as soon as it is pending, at most one step every 13 clocks; a step pending when such a UPD falls can land within one clock of the fall
   * - Latency of a step with UPD tied high
     - 13 clocks (a dropped test, three votes and the step's clock)
   * - Window test rate
     - one every 3 clocks while TRACK is high and no step is pending

End error in tracking, at fast where the LSB is largest (4.89 mV at SENSE): the window's half width (5/8 LSB), the comparator's offset at 3σ (about 0.42 LSB) and the window's mismatch (a few per cent of the window) add to about 1.1 LSB, 0.86% of the output. After a reversal the dead band is a full unit, so a turning temperature is followed from 1 LSB plus the offset (about 1.1% at fast). Noise is budgeted apart: three votes give fewer than one false step an hour up to 5.3 times the preamplifier's .noise estimate (33 µV rms at typ, an estimate because ngspice has no periodic noise analysis).

.. figure:: tracking.png

   Worst output error against the die temperature with the trim held from a start-up at 27 °C and with tracking, UPD pulsed 5 clocks in every 15, at the three corners, with UPD pulsed and tied high (the model's track_temperature records from the model bench runs at each corner while tracking was built, ``make doc/tracking.png`` after a whole sign-off run, drawn by ``scripts/plot_results.py``). Beyond 85 °C at fast the core's drift flattens and no step is needed.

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
   * - TRACK
     - input
     - VDDD
     - high keeps the trim tracking after DONE; tie low for a trim held from start-up
   * - UPD
     - input
     - VDDD
     - high while the column bias may change (row blanking), at least 5 clocks; tie high without blanking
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

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
     - Note
   * - VDDA
     - 2.7 to 3.6 V
     - CORE_OK holds the search until about 2.45 V
   * - VDDD
     - 1.08 to 1.32 V
     - comparator and logic
   * - Junction temperature
     - -40 to 125 °C
     -
   * - CLK
     - 1 MHz
     - three clocks a decision, 30 clocks from CORE_OK to DONE
   * - VREF
     - 0.6 V
     - about 1 pF of pad capacitance on the pin
   * - SENSE
     - 60 kΩ and 5 pF to VSS
     - off chip
   * - IOUT<3:0>
     - 0.5 to 2.3 V
     - compliance at VDDA 2.7 V

Corners: typ is tt, 27 °C, VDDA 3.3 V, VDDD 1.2 V; slow is ss, -40 °C, VDDA 2.7 V, VDDD 1.08 V with wcs passives; fast is ff, 125 °C, VDDA 3.6 V, VDDD 1.32 V with bcs passives.

Results
-------

Every row of the specification and every own row, with its worst figure over the corners that it names, from one whole ``.ci/run`` on a fresh clone of commit 62d757b (``signoff run signoff/lavbiascal.toml`` within it, 52.2 minutes and 307.5 CPU-minutes with the tests on eight cores). That run ended SIGNOFF OPEN: every row was measured and met but iddd, which stays open with its own check (see Open items). The table is generated by ``scripts/results_table.py`` from that run's report (``make results``). The Source column says what was simulated: the whole circuit's transistors with the extracted comparator, the comparator's extraction with the core beside it, a block's schematic, the model against the transistors, Icarus, or the flow.

The tracking rows of the model (track_hold and track_temperature) print the held trim beside the tracked one. Over the ramps from 27 °C to 125 °C and to -40 °C the tracked trim keeps SENSE within 0.709, 0.719 and 0.699 LSB at typ, slow and fast (0.51, 0.49 and 0.53% at the outputs), while the trim held from the start-up at 27 °C lets the outputs move by 11.4, 12.5 and 10.3%.

.. include:: results.rst

The comparator's own configuration (``signoff run signoff/comparator.toml``, same CI run) checks DRC, LVS and extraction, the decisions at ±0.5 mV at its three corners, and its two planted layout faults: SIGNOFF PASS in the same run.

.. figure:: temperature.png

   Trim code and worst output error after the start-up search at the typical process corner and VDDA 3.3 V from -40 to 125 °C, extracted comparator (``make doc/temperature.png``: ``signoff sim signoff/lavbiascal.toml calibrate --corner typ --samples 0 --at temp=-40,0,27,85,125``, drawn by ``scripts/plot_results.py``).

.. figure:: compliance.png

   IOUT0 against its voltage at VDDA 2.7 V, the mirror tree alone fed by DAC-type units, at the three corners (``make doc/compliance.png``: the tree_dc bench's DC sweep, drawn by ``scripts/plot_results.py``).

.. figure:: offset.png

   Comparator input offset of the 30 samples at each process corner and temperature of offset_sigma, VDDD 1.08 V, extracted comparator (``make doc/offset.png`` from the runs of the final CI run).

.. figure:: yield.png

   Worst output error of the model's 1000 mismatch draws at each corner (``make doc/yield.png`` from the model bench's runs in the final CI run).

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
   * - sense_window
     - sg13_hv
     - Up and down windows of 5/8 of a DAC unit (stacks of two and eight unit mirrors under unit cascodes) and a WIDE leg of 3/8 more, each steered between SENSE and its own dump diode. The down legs fold through 1/20 µm NMOS wide-swing cascode mirrors. 0.635 and 1.018 units at SENSE, five units from VDDA (0.36 µA at typical).
   * - comparator
     - sg13_lv, sg13_hv, cap_cmim
     - C_T 1.2 pF, C_R 150 fF, charge-transfer pair 1/1 µm NMOS and 3/1 µm PMOS, thick-oxide switches on every floating node, transmission-gate inputs behind 0.6/1 µm sg13_hv pass devices in two fingers, PMOS-input latch with a weak 0.5/2 µm tail and NAND SR latch. Extracted preamplifier gain 5.9 to 7.9, 4 to 9 pJ a decision.

Comparator layout
-----------------

.. figure:: comparator_layout.png

   The comparator as drawn by ``layout/comparator.py`` (``make doc/comparator_layout.png``), 22432 µm². The capacitor array is at the top.

The script reads ``circuits/comparator.spice`` and places every device with the kit's PCells in rows, with the analog rows mirrored about a middle gap. Each net has one Metal2 track in a channel above its row, Metal3 straps from the terminals and Metal3 or Metal4 trunks in the gap. The transfer and reference capacitors form a 4 x 4 common-centroid array in a ring of shorted dummy units. Each matched pair (charge-transfer, latch, pass and input switch pairs) is split into two units a member and interdigitated A B | A B across the middle gap, each unit facing one of its partner's, with the preamplifier and latch pairs nearest the middle. An earlier two-row common-centroid placement of those pairs doubled the wiring on the dynamic nodes. The extracted wiring is 30 to 65 fF a dynamic node, with partners within 0.25 fF (``signoff extract signoff/comparator.toml comparator``, summing every extracted capacitor on a net).

Model
-----

``model/lavbiascal_model.sv`` is a real-number model of the core, the trim DAC, the sense pin and the comparator, with ``rtl/sar.sv`` in the loop. The DAC current is the unit current times the fixed units, the weights of the bits that are set and the half unit. SENSE carries the tree's incremental ratio times that current plus the tree's own offset current, and settles to it through one time constant. The comparator decides SENSE against VREF plus its offset and a noise sample at each latch phase.

The model bench (``scripts/model_bench.py``) takes every parameter from block simulations at the corner: the unit current and each weight from one operating point of the core and DAC, the tree's ratio, offset current and time constant from its operating point and AC gain, the comparator's offset from the offset bench's deck (the whole comparator, preamplifier and latch, with its stepped input) without mismatch and over 8 mismatch draws, and its input noise from .noise of the preamplifier held in amplify. The noise is an estimate, because ngspice has no periodic noise analysis. The core, DAC and tree fits and the noise are taken at -40, 27, 85 and 125 °C at the corner's process and supplies, and the model follows its die temperature (``temp_c``) through them, linearly between the four points. The bench then runs the transistor calibration of the calibrate bench at the same corner and prints the model's code against it (model_agreement). Over 1000 draws of the spreads that its block runs measured, it prints the share of draws whose outputs lie within 3% (the stretch row yield) and the share within one LSB at SENSE.

The model's offset sigma from the eight draws is 0.393, 0.277 and 0.691 mV at typ, slow and fast, against the offset bench's 0.412 (its -40 and 125 °C figures taken linearly to 27 °C), 0.337 and 0.658 mV, within 18% at every corner (the draws of the model bench runs at each corner while this was built, ``signoff sim signoff/lavbiascal.toml model``, whose first eight seeds the bench keeps).

The model also carries tracking's records at every corner, with ``rtl/sar.sv``'s tracker in the loop and the noise estimate drawn at every decision:

- track_hold: 14 cases of 1000 window tests each, UPD tied high, every target approached from both neighbouring codes. The targets are a half code above the corner's start-up code, and three targets in the band at the major carry (the up-test edge at 63 + 5/8, the normal down-test edge at 64 - 5/8 and the middle), once with the DAC's measured weights and once with bit 6 raised so the step from 63 to 64 is 1.5 units. The figure is the most code changes in any case.
- track_temperature: a start-up at 27 °C, then separate ramps to 125 °C and to -40 °C, each with UPD pulsed 5 clocks in every 15 and with UPD tied high. The ramps are compressed to 100 µs a degree, about a thousand times a die slewing at 10 °C a second, and hold 200 µs at the end. The figure is the worst sensed error with tracking in LSB. The held trim's worst output error is printed beside it.

Logic and flow
--------------

``tests/logic/logic_tb.sv`` is a self-checking Icarus bench around the model and the SAR (``scripts/run_logic.py``, bench logic). It covers a normal start-up, RECAL during a search and after DONE, EN low during a search, CORE_OK late and dropping during a search, targets at both ends of the span and one to two codes either side of the first decisions' thresholds (codes 64, 32 and 96), saturation at 0 and 127, and the registration of every decision for its own trial. Its tracking cases cover TRACK with UPD low (votes but no step), UPD tied high, UPD pulses of 4 and 5 clocks, a step only inside UPD for pulses of 4 to 33 clocks at several phases to the clock, TRACK falling during a test, RECAL, EN low and CORE_OK low while tracking, saturation at 0 and 127, the dropped test after a step, the major carry with steps of 1.35 and 1.5 units, and a target at a half code with noise. A reset test in the same run counts every output that is unknown after reset, with TRACK and UPD high through reset.

``scripts/run_flow.py`` (bench flow) takes the SAR through the kit's stock OpenROAD flow (``flow/config.mk``, ``flow/sar.sdc``) at the slow and fast Liberty corners with a 5% derate. The SAR with its tracker has 45 register bits and 4231 µm² of cells, in a core of 121 by 117 µm at a placement density of 0.45. Setup and hold slack come from one OpenSTA session per corner on the routed netlist and its parasitics, and the route's violations from the detailed router's log. The input and output delays are 20% of the 1 µs clock each, which sets the setup slack.

VDDD current with the logic
---------------------------

The iddd row asks for the average VDDD current during calibration with the logic included. The sign-off's header always loads the kit's own models, on which the SAR as kit cells at transistor level stops ngspice at a clock edge, so the power bench co-simulates the SAR and the row stays open with a 'tool:' reason in ``signoff/pending``. An own check stands beside it (``make -j 3 iddd``, ``scripts/iddd_check.py``, outside CI). It makes a run-time copy of the kit's MOS parameters (under ``build/``, never committed) with gate tunnelling, impact ionisation and GIDL switched off, runs the SAR as kit cells from Yosys and OpenROAD's ``write_cdl`` on that copy, loaded by the level shifters and with DEC and CORE_OK replayed from the co-simulated whole circuit at the same corner, and adds the co-simulated analog share.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase
     - Analog share
     - Logic
     - Total, limit 30 µA
     - Code and DONE, cells against co-simulation
   * - tt, 27 °C, 1.2 V
     - search
     - 1.03 µA
     - 2.04 µA
     - 3.07 µA
     - 54 at 31.5 µs, both
   * - tt, 27 °C, 1.2 V
     - tracking
     - 1.38 µA
     - 2.05 µA
     - 3.43 µA
     - 9 tests, code 54 kept, both
   * - ss, -40 °C, 1.08 V
     - search
     - 0.56 µA
     - 0.85 µA
     - 1.41 µA
     - 87 at 34.5 µs, both
   * - ss, -40 °C, 1.08 V
     - tracking
     - 0.84 µA
     - 0.89 µA
     - 1.73 µA
     - 9 tests, code 87 kept, both
   * - ff, 125 °C, 1.32 V
     - search
     - 1.67 µA
     - 13.92 µA
     - 15.59 µA
     - 38 at 30.5 µs, both
   * - ff, 125 °C, 1.32 V
     - tracking
     - 2.13 µA
     - 14.21 µA
     - 16.34 µA
     - 9 tests, code 38 kept, both

In tracking both runs hold TRACK high and UPD low, so the code stays and the cells run the same window tests as the co-simulation. The average is taken over nine whole tests from 4 µs after DONE. The search figures are the average from EN to DONE, with the SAR of 45 register bits that tracking needs (2.04, 0.85 and 13.92 µA of logic against 1.20, 0.55 and 7.54 µA for the 24 bits before). At ff the logic draws 14.2 µA in tracking, above the plan's estimate of about 8 µA, and the total of 16.3 µA stays under the 30 µA limit.

The switched-off currents cost 18.8 nA of the SAR's 38.1 nA of reset leakage at tt (0.9% of the logic's current), 2.1 nA at ss and 182 nA of 5874 nA at ff, and change the analog blocks' VDDD current at tt by 0.2% (1.060 against 1.062 µA in the search and 1.420 against 1.422 µA in tracking on the kit's own models). The clock has the benches' 5 ns edges; with 0.5 ns edges the logic draws 0.70, 0.55 and 4.53 µA at tt, ss and ff, so much of its current at tt and ff flows during the slow edges (the share of each cell was not separated). The figures are from ``make -j 3 iddd`` on the SAR with its tracker and its two-bit state register (about 60 to 70 CPU-minutes a corner) (see the design notes: with the one-hot state that synthesis chose before, the SAR as cells missed a capture at ff and never left its hold state).

Accuracy budget
---------------

The plan's budget holds 2.75% of the 3% limit. The line change from 2.45 to 3.6 V, where a search on a slow ramp can end, takes its own row of at most 0.25%. Quantisation is ±0.5 LSB, 0.4% at the fast corner where the LSB is 0.81% of 10 µA.

CPU time
--------

Each run is one ngspice thread, with the runs of a sign-off in parallel. Background tracking has to pay for itself: the whole ``.ci/run`` may grow by at most 10% over the landed one before it. Both were measured back to back on this machine with ``/usr/bin/time``, each on a fresh clone with an empty HOME and nothing else running:

.. list-table::
   :header-rows: 1

   * - Commit
     - CPU-minutes
     - Minutes on eight cores
     - Tests
   * - 68f2c20, landed before tracking
     - 191.1
     - 30.5
     - 163 in 170 s
   * - 62d757b, with tracking
     - 307.5
     - 52.2
     - 208 in 307 s

Tracking's run is 61% over the landed one, against the 10% allowed, so the rule is not met and stands in ``signoff/pending``. Against the landed run, the growth of 116 CPU-minutes is spread as follows (each bench's runs summed, from the run folders of both runs):

- 52 CPU-minutes in the calibrate bench, whose 33 runs are each 62% slower. The window cell adds 78 devices to the whole circuit, and its three level shifters and the tracker's registers add more, which costs 34% a whole-circuit run at the same number of time points (recycle at typ: 241, 278 and 323 CPU-seconds for the landed circuit, the circuit with the window cell emptied and the circuit as it is, each the deck that ``signoff sim signoff/lavbiascal.toml recycle --corner typ`` wrote, run by ngspice alone, the cell emptied in a copy). The search's truncation tolerance of 14, which the window's latch-edge stops needed, costs 17% more than 40 (216 CPU-seconds for ``signoff sim signoff/lavbiascal.toml calibrate --corner typ --samples 0`` against 184 for its deck with 40).
- 19 in the slow-ramp bench, which keeps XSPICE's tolerance of 1 for the whole ramp and now runs at typ too.
- 12 in the model bench (fits at four temperatures, the whole comparator's offset and the tracking records), 9 in the new track bench and 1.3 in the new window bench.
- 15 in the other whole-circuit benches (first_decision, supply_order, recycle and power), 6 in the offset bench and 2.3 in the tests.

The cost of a whole-circuit run does not add device by device. With the window cell emptied and its three level shifters taken out too, recycle took 207 CPU-seconds, less than the landed circuit, so much of it is the sparse solver's ordering. ngspice's KLU solver ran the circuit as built in 227 CPU-seconds, but a whole run with it stopped on a calibrate mismatch sample at slow in the VDDA ramp and took 1099 seconds for the power bench's run against 234, so the benches stay on the default solver while that is open (see the design notes).

The table gives each deck bench's runs in the whole run of commit 62d757b, as the wall time from each run's deck to its log with eight runs on eight cores, so each is an upper bound on that run's CPU time. It is generated by ``scripts/results_table.py`` (``make results``) from the run folders.

.. include:: cpu.rst

Crossed corners
---------------

Each block's shortest bench also runs at four crossings of the specification's ranges (``make crossed``, outside CI). The design review lists what failed there and what was done. Every row holds at the four crossings on the extracted comparator (``make crossed`` after the interdigitated layout: the clamp at 1.11 to 1.22 V, tree_settle at most 0.10 LSB, monitor_trip 2.31 to 2.63 V).

Open items
----------

Every row not met is listed in ``signoff/pending``, which CI prints. The iddd row needs the SAR as kit cells at transistor level, which stops ngspice on the kit's own models, so it stays open with a 'tool:' reason and the own check above stands in (15.59 µA at worst in the search and 16.34 µA in tracking, at ff). The CPU rule for background tracking stands there too, with the measured growth of 61% (see CPU time).
