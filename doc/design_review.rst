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
