Design review
=============

The plan was read by reviewers who had only the specification and the plan, and who worked concrete cases through it by hand. Each finding below held for the plan. The fix is in the design, and the last column names the test or run that covers it now. Where that test belongs to a part that is not built yet, the row says so, and the part stands in ``signoff/pending``. The first cut was reviewed again once it ran, and its block benches were run at crossed corners (last two sections).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With two clocks a bit, the latch and the SAR register act on the same edge, so the SAR registers the previous trial's decision. At typical with code 52 the search ends at 127 or 64.
     - Blocks cal_typ, cal_corners, model_agreement
     - Three clocks a decision: settle for two clocks, amplify from R2, latch on F2, register with the next trial on R3.
     - ``tests/sar_tb.sv`` (every decision against its own trial, and a late decision shown to spoil the codes); cal_typ, cal_corners
   * - DR2
     - The settling budget held only the SENSE pole. Six matched tree gates put 17 to 33 pF on the root node, and 1.1 to 1.8 LSB of a 32-LSB step remain at 1.5 µs.
     - Risks cal_corners, cal_mismatch
     - A source follower drives the root's gate bus. 2.0 µs of settling leaves about 0.12 LSB with every pole counted.
     - Own row tree_settle and the locked tree_stability (tree bench); cal_corners
   * - DR3
     - The sinks' headroom was checked at the easy corner, and their cascode bias came from the untrimmed core. The sink needs 0.86 V at fast against the 0.5 V compliance.
     - Blocks compliance
     - The cascode bias comes from a sixth, trimmed leg of the tree. The sinks are sized at ff and 125 °C.
     - compliance at every corner; planted fault ``tests/faults/cascode_bias_leg.patch``
   * - DR4
     - Tracking mismatch was budgeted at the fast corner, where gm/Id is lowest. At ss and -40 °C a leg pair needs 1000 to 1500 µm² a device for ±1% at 3σ.
     - Risks cal_mismatch
     - Matching is budgeted at slow with those areas.
     - cal_mismatch at every corner; own row tree_match (tree_dc bench, 30 samples at ss and -40 °C)
   * - DR5
     - The trim window was ±4%, the fast unit sat on the 1% LSB limit, and rounding could wrap 127 to 0 (outputs at 42% with DONE high).
     - Risks cal_mismatch, yield
     - The core flattens its PTAT slope. The unit is about 95 nA at fast and 50 nA at slow, and rounding saturates at 127.
     - Own row core_unit (unit current from 46 to 100 nA at every corner); ``tests/sar_tb.sv`` cases at codes 0 and 127
   * - DR6
     - Short thin-oxide devices give V_TN + \|V_TP\| of 1.1 to 1.2 V at ss and -40 °C, so the preamplifier cannot precharge at VDDD 1.08 V, and the latch pair sits below threshold when cold.
     - Risks offset_sigma, cal_corners
     - Long-channel thin-oxide devices and a PMOS latch input pair.
     - Own row comp_vtsum at slow; offset_sigma at -40 °C; cal_corners at slow
   * - DR7
     - CORE_OK at a fixed 2.3 V let a slow ramp calibrate below the supply range, and a PTAT trip moves to 3.05 V at 125 °C.
     - Risks start-up
     - CORE_OK comes from a replica of the tallest stack and trips between 2.3 and 2.65 V. Start-up time is taken from the stimulus.
     - Own rows monitor_trip and slow_ramp (1 ms ramp at slow and fast); startup
   * - DR8
     - A cross-coupled level shifter holds its last state when VDDD is lost, so EN_H and the trim bits stay set.
     - Robustness
     - HOLD_H from the supply monitor forces every shifter to its input-low state while VDDD is absent.
     - Own rows shifter_hold and the supply_order bench's rows (VDDA first, VDDD lost after DONE at every corner; VDDD first is the calibrate bench's own sequence)
   * - DR9
     - The CPU plan had no margin: about 195 CPU-minutes against 30 minutes of CI.
     - Schedule
     - The power bench starts from a settled state, and faults aim at short rows.
     - CPU time of each bench at its slowest corner, recorded in the datasheet
   * - C1
     - Not a fault. A drawn comparator of kind models would get no DRC, LVS or extraction.
     - None
     - No change. The comparator gets a configuration of kind analog once drawn.
     - ``signoff/comparator.toml`` (DRC, LVS, extraction and its decision rows)

Second review
-------------

A second reading of the plan brought five more cases. Each was run on the shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - VDDA is lost after DONE while VDDD, CLK and EN stay up. Only EN low or RECAL cleared DONE, so the old trim stood with DONE high. With EN tied to VDDD at first power-up, no EN low ever reset the logic.
     - Stale trim with DONE high
     - CORE_OK low resets the SAR at once, like EN low, and its release is synchronised.
     - Own rows recycle_cleared and recycle_done (VDDA cut for 7 µs after DONE); calibrate runs with EN high from the start; ``tests/sar_tb.sv`` dips of CORE_OK during and after a search
   * - SR2
     - One LSB at SENSE is about 3.5 mV at slow. A comparator with the plan's 2 mV offset sigma would leave about one part in six outside one LSB, and no row measured the sensed current in LSB.
     - Breaks the one-LSB requirement
     - The comparator's preamplifier gain (7.5 to 10 on the extraction) brings its offset sigma to 0.26 to 0.51 mV, about a tenth of an LSB, so no offset trim is needed.
     - Own row sense_lsb over the mismatch run at every corner; offset_sigma
   * - SR3
     - With EN tied to VDDD and VDDD ramping over 1 ms, CORE_OK rose within microseconds of HOLD_H releasing at 0.6 V, and the search ran with VDDD far below 1.08 V.
     - Wrong code held after VDDD settles
     - The supply monitor holds CORE_OK low until VDDD passes 0.94 to 1.03 V. The comparator decides ±0.5 mV correctly at 0.9 V and the shifters switch in 4 ns at the monitor's trip, at every corner.
     - Own row monitor_vddd (1 ms VDDD ramp at every corner)
   * - SR4
     - On a slow VDDA ramp the search can end just above CORE_OK's trip, and no row limited the output change from there to 3.6 V.
     - Error outside the budget
     - The change is limited to 0.25% from 2.45 V, under the lowest rising trip, to 3.6 V, and the budget carries it.
     - Own rows line_low and slow_ramp at every corner they name
   * - SR5
     - The levels of the comparator's phases after DONE were not defined, so its dynamic nodes could float, and no row saw a static current on VDDD after DONE.
     - Static current after DONE
     - The SAR parks with PH_RST high and the other phases low, in which every node of the comparator is driven and no path conducts.
     - Own row comp_park (VDDD current of the parked comparator at every corner); ``tests/sar_tb.sv`` checks the parked phases

Review of the first cut
-----------------------

The first cut was run whole on a fresh clone and its netlists and benches were read again. Seven findings came out of it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At typical, SENSE was still falling from its start-up overshoot at the bit-6 decision (643.9 mV at 19.5 µs against 638.4 mV settled at code 64). A part whose target lay one or two codes above 64 was judged high and ended at 64 with 1.1 to 1.5 LSB of error.
     - Breaks the one-LSB promise
     - The 214 DAC gate units sat on the core's own weak-inversion diode, a pole of about 2 µs that the start-up injection pulled 0.33 V away. The DAC now has its own cascoded gate bus at four times the core current. SENSE settles by about 14 µs, and DONE comes earlier than before.
     - Own rows first_decision and first_settle (target 1.2 codes above code 64 at every corner), second_decision (codes 32 and 96 at typ); startup
   * - R2
     - At ff and 125 °C the offset was 3.6 to 3.9 mV sigma, against 0.2 mV cold. The thin-oxide switches on the floating nodes leak 2 to 5 nA each when hot, and their mismatch is an input offset.
     - Breaks offset_sigma
     - The twelve switches on floating nodes are thick-oxide and leak about 40 times less. The transfer and reference capacitors were scaled up so that the drawn wiring stays a small part of their load.
     - offset_sigma at tt, ss and ff at both temperatures; own row offset_fast (ff, 125 °C, VDDD 1.32 V)
   * - R3
     - The comparator benches took VCLAMP from an ideal 1.8 or 1.9 V source, while the core gives 1.51 to 1.96 V.
     - A row judged another circuit
     - The offset, park and DC benches instantiate the core, with its outputs loaded as in the whole circuit.
     - offset, comparator_park, comparator_dc (each prints vclamp_v)
   * - R4
     - The unit-current rows accepted 46 nA, but the DAC reaches 10 µA only from 47.1 nA.
     - A row too loose
     - The minimum is 49.02 nA, where 85 fixed and 119 trim units reach 10 µA with 8 codes left. The maximum stays at the 1% LSB limit, which binds before the lower margin.
     - Own rows core_unit_typ, core_unit_slow, core_unit_fast
   * - R5
     - On a slow VDDA ramp the search runs near CORE_OK's trip, and the code is then held up to 3.6 V.
     - Margin of the one-LSB promise
     - A 1 ms ramp to 3.6 V at the slow and fast corners, judged at the end of the ramp.
     - Own row slow_ramp
   * - R6
     - The calibrate bench's operating point converged only through ngspice's transient fallback. The SAR's outputs are all low at DC, so the comparator had every phase off and its SR latch at its metastable point.
     - A latch could start unsettled
     - The whole-circuit benches start unpowered, with VDDD and EN rising over 0.5 µs, so the operating point is found by plain Newton iteration.
     - calibrate, line, compliance, recycle, first_decision, slow_ramp, supply_order (no stepping note in their logs)
   * - R7
     - CI may run on two cores within two hours, and the comparator's extraction and the offset over three corners add to the run.
     - Schedule
     - The whole-circuit benches keep a truncation tolerance of 1 or the simulator's default through every supply ramp and 40 once the search runs (7 in the supply-order bench), and the calibrate and first-decision runs end a few microseconds after DONE (about 30% fewer iterations). The offset bench makes every decision of a sample in one transient, starts at the end of a latch phase and integrates with the trapezoidal rule (xmu 0.4), which took its 210 samples from 5952 CPU-seconds in the whole run on commit 2fd2290 to 3383 in the one on commit 5451ca2. Line and compliance search their own code without the comparator and the SAR (45 to 58 CPU-seconds a run instead of 200 to 285). The cascode-bias fault is caught by the tree's own compliance at DC. In the whole-circuit benches the trapezoidal rule, a 50 or 100 ns step and a larger truncation tolerance through the ramps each stopped runs or moved a code, and were not kept. The budget is still missed. About 440 PSP devices are evaluated at every Newton iteration, about four iterations at each of about 5500 timepoints, so a calibrate run takes 103 to 152 CPU-seconds with eight runs in parallel, and the specification asks for 33 of them; an offset sample takes 8 to 27 CPU-seconds, against the 10 asked, and the specification asks for 180 of them. The whole run took 184 CPU-minutes with the tests on commit 5451ca2, and 249 on the final commit with the same decks on a slower machine.
     - CPU time of each bench in the datasheet; ``cpu_budget`` in ``signoff/pending``

Review of background tracking
----------------------------

The plan for background tracking and for drawing the trim DAC and the mirror tree was read by one reviewer who had the specification, the plan and the landed circuits. Nothing was simulated in the review. Each finding was checked against the plan, the netlists and the kit's model files.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - UPD high for two clocks is seen by the synchroniser 1.5 µs after it rises and the step lands 0.5 µs after it falls, so every output is still a whole code from its final value 2 µs after UPD's edge and the code changes in the active row.
     - Defeats UPD on every step
     - The step lands 2 to 3 clocks after UPD rises, only while the first synchroniser flop still sees UPD high, so UPD must be at least 5 clocks wide. Settling is measured from the code change. With UPD held for 32 clocks or more, a step may land within one clock after UPD falls (see the design notes).
     - Own rows track_settle and track_blanking (track bench); logic bench cases with UPD pulses of 4 and 5 clocks and a step only inside UPD for pulses of 4 to 33 clocks
   * - T2
     - With UPD tied high, one step for each UPD pulse allowed one step in all. From a start-up at 27 °C to 85 °C the code stops at 53 against 46 and the outputs end 5.3% high.
     - Breaks the 3% limit after warm-up
     - No limit of one step a pulse. UPD held high for 32 clocks opens a slot on every edge, and the three votes and the dropped test space the steps 13 clocks apart.
     - Logic bench with UPD tied high; track_temperature with UPD tied high (model)
   * - T3
     - At the major carry a DAC step of 1.35 units with a 5/8-unit window makes the up test at 63 and the down test at 64 vote against each other for a band of targets, with no noise, so the code cycles with the full carry glitch on every output.
     - Limit cycle on a few per cent of parts
     - A test that would reverse the last step uses a window of a full unit (WIDE), so no step between 0.5 and 1.5 units can cycle, with 1/8 unit of margin. A hold after a reversal was not used because it still changes the code twice in the band.
     - track_hold (model, the DAC's measured weights and a forced step of 1.5 units, targets in the carry band); window_wide_up and window_wide_down (window bench); logic bench carry cases
   * - T4
     - The end-error budget took the window at its worst and the offset at 1σ, and mixed offset with noise. At fast a 3σ offset of 2.05 mV with a 5/8 window leaves 1.06 LSB before the code moves, and noise near the window edge would give false steps.
     - Margin of the one-LSB promise in tracking
     - Offset and noise are budgeted apart. Three votes give fewer than one false step an hour up to 5.3 times the noise estimate. The tracking end error is about 1.1 LSB at fast, and up to 1 LSB plus the offset after a reversal.
     - track_hold with the noise estimate and track_temperature (model); track_follow (track bench)
   * - T5
     - A tracking run at three corners and two new drawn blocks in every whole-circuit run would use the whole CPU allowance, and a DAC layout with a node per unit would not match the schematic in LVS.
     - CI may miss its 2-hour limit on two cores
     - Tracking runs on transistors at typ only, in one run whose start-up ends at code 63 and whose VREF step then crosses the carry. Its corners go to the window bench and the model records. The whole run is measured back to back with the landed main.
     - CPU section of the datasheet; ``cpu_budget`` while the rule is not met

Crossed corners
---------------

Each block's shortest bench was run once outside CI (``make crossed``) at four crossings of the specification's ranges, with the rows of the locked corners applied to them. The final run is on the extracted comparator and the final schematics of the other blocks.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Crossing
     - What failed
     - Fix or listing
   * - ss, 125 °C, VDDA 2.7 V, wcs passives
     - tree_settle: 0.16 LSB against 0.15, the gate bus slewing down on its follower sink
     - The follower sinks five IBIAS instead of four. 0.10 LSB at worst over the locked and crossed corners
   * - ff, -40 °C, VDDA 2.7 V, bcs passives
     - core_startup: the 1 ms ramp stopped with a timestep too small near CORE_OK's trip. comp_clamp: the inner input node reaches 1.368 V with SENSE at VDDA on the extraction (1.283 V on the schematic), against 1.32 V
     - The start-up bench's step is bounded (see the design notes). The clamp reading came from a transient operating point cut short at 10 µs while the node discharged through sub-pA leakage; the DC bench now lets it run 10 ms, and the node settles at 1.125 V there and at 1.11 to 1.22 V at every locked and crossed corner (comp_clamp)
   * - ff, 125 °C, VDDA 3.6 V, wcs passives
     - Nothing. monitor_vddd is 0.904 V against its 0.9 V minimum
     - None
   * - ss, -40 °C, VDDA 2.7 V, bcs passives
     - core_startup stopped with a timestep too small at a 0.5 µs step
     - The start-up bench's step is bounded to 0.25 µs
