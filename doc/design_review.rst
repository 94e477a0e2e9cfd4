Design review
=============

The plan was read by reviewers who had only the specification and the plan, and who worked concrete cases through it by hand. Each finding below held for the plan. The fix is in the design, and the last column names the test or run that covers it now. Where that test belongs to a part that is not built yet, the row says so, and the part stands in ``signoff/pending``.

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
     - Own rows tree_settle and tree_pm (tree bench); cal_corners
   * - DR3
     - The sinks' headroom was checked at the easy corner, and their cascode bias came from the untrimmed core. The sink needs 0.86 V at fast against the 0.5 V compliance.
     - Blocks compliance
     - The cascode bias comes from a sixth, trimmed leg of the tree. The sinks are sized at ff and 125 °C.
     - compliance at every corner; planted fault ``tests/faults/cascode_bias_leg.patch``
   * - DR4
     - Tracking mismatch was budgeted at the fast corner, where gm/Id is lowest. At ss and -40 °C a leg pair needs 1000 to 1500 µm² a device for ±1% at 3σ.
     - Risks cal_mismatch
     - Matching is budgeted at slow with those areas.
     - cal_mismatch at every corner. A tree mismatch bench is not built yet.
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
     - Own row monitor_trip at every corner; startup. The 1 ms ramp bench is not built yet.
   * - DR8
     - A cross-coupled level shifter holds its last state when VDDD is lost, so EN_H and the trim bits stay set.
     - Robustness
     - HOLD_H from the supply monitor forces every shifter to its input-low state while VDDD is absent.
     - Own row shifter_hold. The supply-order benches are not built yet.
   * - DR9
     - The CPU plan had no margin: about 195 CPU-minutes against 30 minutes of CI.
     - Schedule
     - The power bench starts from a settled state, and faults aim at short rows.
     - CPU time of each bench at its slowest corner, recorded in the datasheet
   * - C1
     - Not a fault. A drawn comparator of kind models would get no DRC, LVS or extraction.
     - None
     - No change. The comparator gets a configuration of kind analog once drawn.
     - ``signoff/comparator.toml``, not built yet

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
     - The comparator's preamplifier gain of 15 to 22 brings its offset sigma to 0.2 to 0.5 mV, about a seventh of an LSB, so no offset trim is needed.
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
     - Own row line_low at every corner. The 1 ms ramp bench judged against one LSB is not built yet.
   * - SR5
     - The levels of the comparator's phases after DONE were not defined, so its dynamic nodes could float, and no row saw a static current on VDDD after DONE.
     - Static current after DONE
     - The SAR parks with PH_RST high and the other phases low, in which every node of the comparator is driven and no path conducts.
     - Own row comp_park (VDDD current of the parked comparator at every corner); ``tests/sar_tb.sv`` checks the parked phases
