Design notes
============

Each note is a failure met while the design was built, with its cause and the fix now in the design or the benches.

Core and supply monitor
-----------------------

- **Core stuck near zero current until VDDA reached about 2.1 V on a ramp.** The gates of the triode device and of the NMOS cascode came from the clamp branch, which needs core current, and the start-up branch let go too early. The triode gate now comes from VNC, and the start-up branch lets go only once VNC is up.
- **Replica trip at 3.08 V cold and 2.49 V hot.** One PMOS diode, a resistor and an NMOS detector gave a strongly temperature-dependent trip. Two diodes near their zero-temperature-coefficient densities and a current-mirror detector now trip between 2.45 and 2.48 V at the three corners.
- **CORE_OK rose at 2.16 V and then chattered.** The core detector fired at low current while the replica sink was still small. The VNC-gated start-up brings the core to nominal by about 1.65 V, before the replica trips.
- **Timestep too small with internal nodes at -1.3 V.** The internal nodes of four-device series pull-ups caused it. Each weak pull-up is now one long device (0.3/160 µm).
- **Timestep too small at the CORE_OK transition, with 35 µA of crowbar current.** The gates sat at mid-rail while switching. A long-gate NOR, a Schmitt trigger and 5 fF wire estimates on the monitor nodes fixed the corners that the benches run. With VDDA moved away from the corner's own value the 1 ms ramp still stops in some runs (see the datasheet's open items).
- **Hysteresis by switching the sink's gate coupled charge into ICORE.** That made the core benches fail. The hysteresis now switches a series device.

- **SENSE still falling at the first decision.** The 214 DAC gate units (about 2100 µm²) hung on the core's own weak-inversion diode, a pole of about 2 µs, and the start-up injection pulled VBP 0.33 V below its operating point, so the tail outlasted the hold clocks. A weaker injection was worse (VBPC stayed near VDDA, start-up slipped to about 2.9 V), and a faster VBPC or a smaller VCLAMP capacitor changed nothing. The DAC now has its own cascoded diode of 48 units, fed by a copy of the core's NMOS at four times the core current. SENSE settles by about 14 µs at typical, at a cost of about 3.5 µA of VDDA.
- **Core start-up bench stopped near CORE_OK's trip.** The 1 ms ramp stopped with a timestep too small at the monitor's switching, at one corner or another for maximum steps of 1, 0.5 and 0.2 µs. A 0.25 µs bound runs at the three locked and four crossed corners. The monitor's switching is fragile in this simulator, and CORE_OK also glitches high for about 1 µs at VDDA 1.6 to 1.9 V on the 10 µs ramp, which the SAR's reset absorbs.

- **Column bias rippling with every window test.** In the track run at typ every output moves by about +5 and -3 nA (0.047%) in each test's amplify and latch phases. The comparator's kickback moves VCLAMP by ±7 mV, VCLAMP reaches VNC through the clamp branch's resistor (±1.6 mV), and VNC sets the core's triode degeneration and the DAC's gate diode, so the DAC's current and the outputs follow. The search has the same ripple, but only tracking makes it a standing ripple on the column bias. Two fixes were tried at typ. XCL at 2.4 pF instead of 0.6 pF halved the ripple (+2.4/-0.5 nA), but VCLAMP's slower rise at start-up left the core settling at the first decision (first_settle 0.56 LSB at fast against 0.25). A diode stack of its own under the clamp resistor kept the kick off VNC, but the core bench then stopped with a timestep too small in the core's start-up at typ. Neither was kept, so track_quiet stands at about 0.047% against its 0.05% with the core as it was. The first track run also read the level before the tests too early, while the outputs still settled from the last decision's half unit (1.3 nA), and gave 0.055%; the bench now reads it in the 1.4 µs before the first window switches.

Mirror tree and level shifter
-----------------------------

- **Zero-current lock of the follower loop.** Routing the PMOS follower's drain current into the cascode-bias diode latched the loop off. The cascode bias now has its own PMOS copy of the trimmed bias leg.
- **Oscillation at slow.** The gate-bus follower loop had no compensation. An rppd in series with a cap_cmim from IDAC to VSS adds a zero below crossover, and the phase margin is 67 to 73°.
- **IDAC at 1.8 V at slow.** An NMOS follower alone lifts IDAC by one VGS above the gate bus, which leaves the DAC no headroom. A PMOS follower in front cancels one VGS, and IDAC sits at 0.99 to 1.13 V.
- **Down-step residue of 0.16 LSB at ss and 125 °C.** The crossed-corner run found the gate bus slewing down again on the 4x follower sink, where hot ss devices give the follower less gm, and SENSE then recovered through its own 0.3 µs pole. A 5x sink leaves at most 0.10 LSB at the locked and crossed corners, with 64 to 78° of phase margin.
- **Down-step undershoot of 0.18 LSB at slow.** With 1000 µm² legs the gate bus slewed on a 3x follower sink. A 4x sink brings the residue to 0.08 LSB.
- **Full-size root cost 15 to 20° of phase margin** through channel delay. The root is half size, with its width set for a 1:1 ratio.
- **A cascoded bias leg makes CASC at VSS a stable state.** The bias leg is left without a cascode.
- **Operating point fails at ss and -40 °C.** Newton, gmin and source stepping all fail on the follower loop, which has no DC path at IDAC. A 1 TΩ shunt on every node (rshunt in the sign-off options) gives it one and moves no current by more than a few pA.
- **Level shifter too slow at ss, -40 °C, 1.08 V.** A 0.5 µm thick-oxide pull-down with 1.08 V of gate drive did not switch. The pull-downs are 10 µm wide, which switch in about 3 ns.

Comparator
----------

- **Static current in reset.** With the reference capacitors grounded, each PMOS conducts from VDDD into them. NMOS drain switches, open during reset, break that path.
- **Slow 0.6 V switch.** A short thin-oxide NMOS passing 0.6 V is 2.3 MΩ at ss and -40 °C. Transmission gates with a 0.5 µm NMOS (36 kΩ) settle the gate nodes in a few ns.
- **SR latch half-way after the operating point.** A NOR SR latch came up at 0.72 V drawing 22 µA and loaded the latch outputs unequally. Equal inverters now feed a NAND SR latch, and the benches set its state with a nodeset.
- **229 nA of parked leakage at fast.** At 125 °C a 0.13 µm thin-oxide PMOS leaks 15 nA/µm. The logic PMOS are 0.25 µm long and the drain switches smaller, which gives 73.5 nA.
- **Hold glitch at R1.** A hold derived from the internal reset and precharge signals dropped for 0.6 ns in the non-overlap gap. Hold now comes from PH_RST or PH_PRE directly.
- **Inner SENSE node at 1.342 V** at fast with SENSE at VDDA. The pass devices were reduced from 2/0.5 to 0.5/1 µm, which held it at 1.278 V. That reading, like the later 1.368 V at ff, -40 °C on the extraction, came from a transient operating point that had run only 10 µs (see Benches). Settled, the node sits at 1.11 to 1.22 V at every locked and crossed corner.
- **Offset of 3.6 mV sigma at ff and 125 °C.** The short thin-oxide reset, precharge and drain switches on the floating nodes leak 2 to 5 nA each when hot, exponentially in their V_T mismatch, and the difference of those charges over the amplify phase is an input offset (0.6 fC on C_T is about 1.6 mV). Longer thin-oxide NMOS leak more at this corner, not less. The twelve switches on floating nodes are now thick-oxide (0.5/0.45 µm NMOS, 0.5/0.4 µm PMOS), which leak about 40 times less and still switch in well under a phase at ss and -40 °C.
- **Offset bench at 28 CPU-seconds a sample.** An outward-step search followed by bisection takes about 11 s. With the core in the bench for VCLAMP a decision cost about 2.5 s, so every decision of a sample is now made in one transient, stopped after each latch phase, with the phases' sub-nanosecond edges and twice the default truncation tolerance.
- **Preamplifier gain of 1.5 after extraction.** The first channel-routed layout put 40 to 100 fF of wiring on every dynamic node against 2 to 5 fF estimated, and the gain is about C_T over the grounded capacitance on ni, out, pi and pd. C_T went from 380 fF to 1.2 pF and C_R from 75 to 150 fF, and the layout was redrawn with each side's nets in its own half (29 to 41 fF a node, partners within 0.5 fF), which gave a gain of 7.5 to 10. With the pairs interdigitated it is 5.9 to 7.9.
- **Latch threshold following the load on p1 and p2.** The latch input pair ran in strong inversion, so a load imbalance moved the threshold by about I/gm times its share. A weak 0.5/2 µm tail and a 4/0.5 µm pair cut the shift from 0.65 to 0.25 mV for 2 fF.
- **Offset bench reading DEC too early.** With the weaker latch, DEC 50 ns into the latch phase near threshold still showed the previous decision, so the threshold depended on the search path. DEC is now read at the end of the latch phase, where the SAR registers it.
- **Offset bench's first decision after the transient operating point.** The fallback leaves the SR latch and the latch tail anywhere, and one sample read -0.05 mV instead of 1.15 mV. The first decision of every search is not used.
- **Timestep too small at the latch edge on the VREF input.** VREF came through 1 kΩ with no capacitance. The offset and park benches give the pin 1 pF of pad capacitance.
- **Operating point of core and comparator together at ss and -40 °C.** Gmin and source stepping fail on the pair, while each block alone converges. With the comparator's VCLAMP from a separate source it converges, so the coupling is through VCLAMP alone. The offset and park benches therefore go straight to a transient operating point (optran with no stepping), which converges at every corner tried. The comparator starts in reset, where every dynamic node but the SR latch is driven, and the first decision of a search is not used.

Comparator layout
-----------------

- **TopMetal1 width next to small MIM units (TM1.a).** The strap extension of a small unit stuck out past its own TopMetal1. Every top plate now lands at its unit's middle, and a Metal4 jog reaches the strap.
- **Poly extension touching Activ (Gat.d).** Below 0.3 µm width the PCell moves the gate 30 nm further from the contact. Finger and contact positions are taken from the PCell's own shapes.
- **Trunks against capacitor straps (M3.b, V2.b).** Trunks that reach the capacitor channel are kept 0.6 µm clear of every strap.
- **NWell margin at thick-oxide taps (NW.e1).** 0.6 µm was short of the 0.62 µm rule, so NWell and ThickGateOx margins are 0.7 µm.
- **Pass devices too narrow to interdigitate.** The thick-oxide PCell's least width is 0.3 µm, so a 0.5 µm device cannot be split into two equal fingers. The pass devices are two 0.3 µm fingers each (0.6/1 µm), 20% wider than before.
- **Partner imbalance of 2.8 fF with interdigitated pairs.** Each pair is split into two units a member and drawn A B | A B across the middle gap, each unit facing one of its partner's. Running every pair net on a line of its own across the gap put partner lines at different heights, which gave up to 2.8 fF of imbalance (x and y), 0.85 mV of systematic offset and a gain of 6.4. Joining the halves through the mirrored half-tracks and the capacitor channel's twists brought every partner pair within 0.25 fF and the gain to 7.1 at typical. The wiring grew by 10 to 40 fF a node (30 to 65 fF in all), because every net crosses the gap once more. Narrower gaps and wider line spacing were both worse.
- **Systematic offset from uneven routing.** The first cut coupled out1 and out2 by 47 fF and moved the threshold by -1.5 to -2 mV. The analog rows and trunks are mirrored about the middle, and the set and reset lines of the SR latch belong to neither side, so partner nets differ by under 0.5 fF. inp_i and inn_i still differ by about 11 fF, because inn_i carries three switches in the schematic and inp_i one.

Benches
-------

- **Whole-circuit operating point at a metastable latch.** The SAR's co-simulated outputs are all low at DC, which leaves the comparator with every phase off, its inner nodes held only by leakage and its SR latch at mid-rail, and ngspice needed gmin stepping. Every whole-circuit bench now starts unpowered, with VDDD and EN rising over 0.5 µs, so the operating point is the unpowered circuit and plain Newton iteration finds it.
- **Calibrate bench at 211 CPU-seconds.** XSPICE cuts the truncation tolerance to 1 whenever a code model is loaded. Restoring the simulator's own default of 7 and a stop once DONE can be read gave the same code, error and DONE time at every corner in less time. A 100 ns maximum step saved more, but in the first whole run 7 of 30 calibrate samples and the supply-order bench at slow then stopped with a timestep too small during the VDDA ramp (the kit's PSP devices have no voltage limiting, and their Newton iterates ran away), so every whole-circuit bench keeps a 20 ns step. With that step the supply-order bench stopped instead as VDDD fell (see the next note).
- **Clamp read at 1.37 V on the extraction when cold.** The comparator's DC bench converges only through ngspice's transient operating point, which runs 10 µs by default. At ff and -40 °C the inner input node discharges through sub-pA leakage over about 1 ms, and the extra wiring on it slowed that further, so the bench read a half-settled node. The transient operating point now runs 10 ms, and the node settles at 1.13 V there (1.2 V at slow).
- **Calibrate bench still at about 200 CPU-seconds with the extracted comparator.** About 80% of the time goes into the kit's PSP devices (about 440 of them), at about 4 Newton iterations a timepoint, and the search's phase edges take about 100 timepoints each. The trapezoidal rule halved the iterations at typical but stopped with a timestep too small in the VDDA ramp in 10 of 11 runs at slow, and a truncation tolerance of 40 from the start stopped one mismatch sample at slow there too. The benches now keep 7 through every supply ramp and raise it to 40 once the search starts, which leaves the code, the error and DONE unchanged and saves about 30% of the iterations. With the interdigitated layout one calibrate sample at slow then stopped at 7.8 µs in the VDDA ramp (also with a 10 ns step, later), so the calibrate bench keeps XSPICE's own tolerance of 1 through the ramp, with which it runs. The calibrate and first-decision runs also end a few microseconds after DONE.
- **Supply-order bench stopped at ss and -40 °C as VDDD fell.** When HOLD_H cleared the level shifters at VDDD 0.66 V, EN_H and ENB_H swung rail to rail within a nanosecond. A 20 ns step across that edge left a NaN in the Newton iterate (the kit's PSP devices have no voltage limiting), and no shorter retry recovered from it. The fall and the microsecond after it run at a truncation tolerance of 1, which shortens the steps as HOLD_H starts to move, and the fall takes 5 µs instead of 10 µs, so the bench costs no more than before. With the interdigitated layout the bench then stopped at typ as VDDD rose (17.3 µs), so the supplies' rise runs at a tolerance of 1 too, and the bench finishes at the three corners.
- **Calibrate samples stopped in the search with the window in the circuit.** In the whole CI run after the sense window was added, typ mismatch sample 3 stopped with a timestep too small at 30.04 µs, just after a latch edge, at the search's truncation tolerance of 40. Run alone it stopped at the same point, and finished at 20, 14 and 7 (code 53, 0.26%). At 20, the next whole run stopped slow sample 4 at 42.14 µs, again at a latch edge, which finishes at 40 and at 14 (code 117, 0.43%). The stops move from sample to sample with the tolerance, so they are numerical, not a decision of the circuit. The calibrate bench now searches at 14, and all 33 runs finish there (``signoff sim signoff/lavbiascal.toml calibrate --corner typ,slow,fast``): cal_mismatch 0.865% at slow sample 6, sense_lsb 0.489 LSB at typ sample 1, DONE at most 31.5 µs.
- **Slow-ramp bench stopped at typ at VDDA 1.63 V.** The cause was the bench, not a block. On the 1 ms ramp the core starts regeneratively at about 1.6 V at typ, VCLAMP rising from 0.3 to 1.57 V in about 3 µs, and the supply monitor follows it (dcore falls and o1 rises as the core current arrives), with CORE_OK low as it should be. The bench ran that edge at the simulator's truncation tolerance of 7 with a 500 ns maximum step, accepted a point off the edge at 452.7 µs and then stopped with a timestep too small. A rerun with a 20 ns maximum step passed the same edge at 454 µs with every node continuous. The bench now keeps XSPICE's tolerance of 1 until the clock starts (VDDA 2.25 V) and 7 after it, and the row runs at typ too: 0.54 LSB at typ, with slow and fast unchanged at 0.589 and 0.613 LSB (``signoff sim signoff/lavbiascal.toml slow_ramp --corner typ,slow,fast --samples 0``, about 220 CPU-seconds a run). Once the sense window joined the top, the run at typ stopped again with a timestep too small, at 681.1 µs where CORE_OK rises (VDDA 2.45 V), after the tolerance had returned to 7; slow and fast still finish (0.598 and 0.619 LSB). The bench now keeps the tolerance of 1 for the whole ramp, and the row runs at every corner again: 0.547 LSB at typ, 0.599 at slow and 0.619 at fast (``signoff sim signoff/lavbiascal.toml slow_ramp --corner typ``, and likewise at slow and fast, 428, 481 and 382 CPU-seconds, against about 200 a run before). Keeping 1 only until DONE rose saved nothing, because almost all of the run's time is spent before DONE.
- **Offset bench at 12 to 28 CPU-seconds a sample, and whole-circuit runs that no integration setting shortened.** In the offset bench about 80% of the timepoints fall in the 100 ns after each of a decision's four phase edges, most of them in the first 10 to 15 ns, at about 4.6 Newton iterations each. The trapezoidal rule takes a third to a half fewer iterations there, with thresholds equal to Gear's or one 0.1 mV grid point apart; against Gear at a truncation tolerance of 3, each rule at 14 was one point off on one of two samples. Undamped, it stopped 2 of 180 samples with a timestep too small, and with xmu 0.45 a third; with xmu 0.4 all 210 samples finish, so the offset bench uses that. In the whole-circuit benches the same rule at the search's tolerance of 40 ended fast mismatch sample 9 one code low (code 32 and 0.79 LSB, where Gear at 40 and at 7 both give code 33 and 0.18 LSB); at 14 it took only 3 to 6% fewer iterations than Gear at 40; and with a 100 ns step it stopped two of five first-decision runs in the first VDDA ramp. A 100 ns maximum step with Gear saved about 10% of the iterations but stopped three of 33 calibrate runs in the search (at typ and slow, 24 to 33 µs) and two of three first-decision runs at code 64, one in each VDDA ramp. The whole-circuit benches keep Gear and the 20 ns step.
- **Icarus in d_cosim runs once per ngspice process.** A second transient fails ("This VVP simulation has already run"), so the first-decision bench is one transient, with a sample-and-hold in the stimulus that places VREF from SENSE settled at code 64.
- **Trim search on DC operating points of the whole circuit.** Every operating point needed gmin stepping, took about a minute, and some failed. The line and compliance benches then ran the real search in a transient, at 200 to 285 CPU-seconds a run, most of it in the search.
- **Line and compliance with their own search.** The rows hold the trim, and the comparator and SAR are judged by calibrate, so these benches now leave both out and search the code in their own control loop, one transient with SENSE read against VREF 2 µs after each trial (45 to 58 CPU-seconds a run). A trim source rewritten between trials gave ngspice no breakpoints, and at slow the first code changes stopped with a timestep too small. Each trim input is a flat PWL source whose edges start 10 ns after a decision, which gives the simulator breakpoints at both ends. The codes match the whole-circuit search within one code, and the figures are unchanged.
- **Search state lost between analyses.** ngspice vectors made with ``let`` belong to the current plot and vanish when an analysis starts a new one, so the state of a search is kept in ``set`` variables or made before the first analysis.
- **A comparison inside ``let`` is read as output redirection.** Comparisons are written as ``if`` statements.
- **A missed DONE printed an output error of 0%.** The calibration deck computed its errors from a failed measure. Every figure now depends on DONE having risen in time, and the bench tests run a stand-in whose supply flag never rises.
- **The SAR's d_cosim model found no ports.** The project folder is substituted only in the deck, not in included files, so the model line that names the compiled SAR sits in each deck.
- **A loop-gain probe that missed the loop printed 0.** ngspice makes a new floating node when a probed inner node does not exist, so the injection changed nothing and 0 met the row's maximum. The core deck now prints the loop gain only when the mirror moves by more than 1% of the injected current.
- **Trip voltages printed as 0 when a flag never switched.** The monitor deck printed 0 V, which reads like a measured trip. It now prints nothing.
- **Figures taken from only part of their inputs.** The tree's settling, the shifter's delay and the comparator's gain were each taken as a worst of several measures, and a failed measure dropped out of the comparison. Each is now one expression over every measure, which fails when any one is missing.
- **Offset printed when the search never bracketed the threshold.** A comparator that never decided gave 3776.7 mV. The offset is now printed only when the bisection finishes.
- **A decision flag judged by its DEC voltage.** The park deck measured DEC under the names of the decision flags, so the 4.8 µV left on DEC at fast counted against the -0.5 mV row's maximum of 0. The voltages now have names of their own.
- **The SAR as kit cells stopped the power transient with a timestep too small.** A single kit flip-flop dividing the clock by two showed part of the cause. With the 1 TΩ node shunt of the sign-off options it stopped at a clock edge or toggled the wrong number of times, and without it, it ran correctly. The whole SAR alone still stopped at a clock edge at a relative tolerance of 1e-4, and the whole power run stopped at 25.5 µs at 1e-5. The power bench now runs the SAR in Icarus, and the VDDD current with the logic stays open. Without the shunt, one calibrate sample at slow and the core's 1 ms start-up at typical stopped instead, so the shunt stays in the options of every bench.

Logic and flow
--------------

- **Stock routing tracks took 7.3 CPU-minutes.** With the platform's own tracks and a routing adjustment of 0.05, global routing alone took 130 s. Tracks on the cells' 0.48 by 0.42 µm grid on Metal1 to Metal5 and an adjustment of 0.3 bring the whole flow to about 2.7 CPU-minutes.
- **A 73 by 68 µm core needed four detailed-routing iterations.** At a density of 0.6 it took 3.6 CPU-minutes. The core is 92 by 87 µm at a density of 0.45.
- **OpenSTA's check_setup passed an SDC without output delays.** It returns 1 when it passes, and without -unconstrained_endpoints it passed a constraint file with no output delay at all. The timing script now fails on unconstrained endpoints.
- **Logic-bench targets on a threshold decided by rounding.** Targets exactly at a whole or half code made the expected code ambiguous. Every target lies at least 0.2 code from a threshold.

Model
-----

- **Model one code off at slow and fast.** With the tree as one DC ratio measured at code 64, the model ended at 86 against 87 at slow and 38 against 37 at fast. SENSE carries 70 to 100 nA from the tree's own bias, so the incremental ratio (0.993) lies below the DC ratio (1.001) and the ratio moves with the code. The tree is now its incremental ratio plus an offset current, and the model's code equals the transistors' at the three corners.
- **Mismatch draws repeated or unrepeatable.** The draws repeated the first one while the header kept its seed option, and without a seed the draw at parse time changed from run to run. The draws' header drops the seed, and the deck sets its own seed and rereads the circuit before every draw.
- **Sixteen copies of the core, DAC and tree in one operating point ran over ten minutes.** Each draw is one operating point that reads every leg from its device current, because every mirror conducts whether it is steered to IDAC or to the dump, and IDAC checks the sum.
- **Comparator offset search too costly for the model bench.** A bisection on four comparators over eight decisions took 190 CPU-seconds. The bench takes three instances and two decisions each, which gives the preamplifier's offset alone. The latch's share, divided by the gain, is left out, so the model's offset spread (0.03 to 0.17 mV) is smaller than the offset bench's (0.2 to 0.7 mV). Both are well under an LSB at SENSE.
- **A short EN pulse raised CORE_OK early in the model.** Every rise of EN waited on one shared count, so a rise cut short by EN low stood for the next one. CORE_OK now rises only once EN has stayed high for the whole delay.

VDDD current with the logic
---------------------------

- **The model copy with the low-voltage switches off still stopped the whole circuit.** With gate tunnelling, impact ionisation and GIDL off in the low-voltage MOS parameters alone, the whole circuit with the SAR as kit cells stopped at typ at 3.6 and 8.5 µs. The copy switches them off in the high-voltage parameters too.
- **The whole circuit still stopped on that copy.** It reached 27.0 µs at typ (about 1000 CPU-seconds) and 9.5 µs at slow. The own check therefore runs the SAR as kit cells on its own, loaded by the eight level shifters and about 5 fF on each comparator phase, with DEC and CORE_OK replayed from the co-simulated whole circuit at the same corner, and adds the co-simulated analog share.
- **Wrong codes from the first SAR-alone runs (91 and 118).** CORE_OK was held high from the start and the replayed DEC was out of step with the search. CORE_OK is replayed too.
- **Close PWL edges merged.** Replayed edges printed with six digits fell on one time. They are printed with ten, and a time that does not increase fails.
- **The SAR as cells stuck in its hold state at ff and 125 °C.** Its state flop missed a capture at the hold-to-search edge with the bench's 5 ns clock edges, and the re-encoded state machine never left the state it landed in. With 0.5 ns edges, or with reltol 1e-5 and a 1 ns step, the search runs normally, and OpenSTA gives +0.14 to +0.16 ns of hold slack there, so it is taken for a simulator artefact. The 5 ns edge lies beyond the Liberty's 2.5 ns table, and the kit's own models stop at 3.0 µs on the same run, so it cannot be confirmed there. Synthesis had re-encoded the four states one-hot, so a missed capture could leave a code with no way out; the state register now keeps its two-bit code (an ``fsm_encoding`` attribute in the RTL), every value of which is a state. With it the same 5 ns-edge run at ff searches normally (code 38 and DONE at 30.5 µs, as in the co-simulation), and the own check has a fast figure. With 0.5 ns clock edges the logic draws 0.70, 0.55 and 4.53 µA at tt, ss and ff against 1.20, 0.55 and 7.54 µA with 5 ns edges, so much of its current at tt and ff flows during the slow edges.
- **The first tracking runs stopped at once.** The check's deck includes every block of the top by name, and its list had no sense_window, so ngspice found no such subcircuit. The list has it now, and a test compares it with the instances in the top.
- **The SAR-alone runs passed the check's 40-minute guard.** With 45 register bits instead of 24 and the run going on for 31.5 µs after DONE, the SAR as cells ran for more than 40 minutes at every corner, and the run at tt was stopped there. They take 47 to 56 CPU-minutes a corner. The guard is now 150 minutes, which still ends a run that hangs.

In tracking, both runs keep TRACK high and UPD low and go on for 31.5 µs after DONE. With UPD low no step lands, so the kit cells run the same tests as the co-simulation on the replayed DEC. The tracking figures average VDDD over the nine whole tests from DONE + 4 µs, which leaves out the first test, whose decision is dropped. The report adds the co-simulated analog share in tracking to the cells' current, as in the search. It also fails when the two runs count different latch strobes in that window, or when a run's code at the end differs from its code at DONE.


Background tracking
-------------------

After DONE, with TRACK high, the SAR keeps testing the held code against the window at SENSE. Each test is one decision with the search's own phases. The window is switched at the test's first edge and held until the next test's first edge, where DEC is registered.

- The up test asserts WUP, and DEC low there is a vote to step up. The down test asserts WDN, and DEC high there is a vote to step down.
- A test that votes is repeated. A test that does not vote clears the count and hands over to the other direction.
- Three votes in a row make a step pending. No test runs while a step waits, so the comparator stays parked until the step lands.
- The step restarts the tests at its own edge with a test in the step's direction whose decision is dropped while SENSE settles. The dropped test takes no part in the order, so the test after it has the same direction. The first test after a search is dropped as well.
- A step that would leave 0 to 127 is dropped at its third vote, not held pending, and the tests go on.
- TRACK low stops the tests at the end of the running one, switches the window off and parks the comparator. The pending step and the votes clear, and the code is held. RECAL, EN and CORE_OK act as before and clear the tracker with the search.

With UPD tied high and the target several codes away, the code moves by one every 13 clocks (the dropped test, three votes and the step's clock), far faster than the core drifts.

Votes for a step
~~~~~~~~~~~~~~~~

A false step needs N false votes in a row. The worst target for it lies on a half code, 1/8 LSB from the edge of the 5/8-unit window, which is 0.54 mV at SENSE at typ and about 0.6 mV at fast. The comparator's noise is estimated from .noise at 33 µV rms at typ, and we allow for up to three times that. With one test every 3 µs (1.2·10⁹ tests an hour), the false steps an hour are at most 1.2·10⁹ · pᴺ, where p = Q(0.54 mV / σ) is the chance of one false vote.

=========  ==========  ===========  ===========  ===========
σ          p           N = 1        N = 2        N = 3
=========  ==========  ===========  ===========  ===========
99 µV      2.5·10⁻⁸    30 /h        7·10⁻⁷ /h    2·10⁻¹⁴ /h
132 µV     2.2·10⁻⁵    2.6·10⁴ /h   0.55 /h      1.2·10⁻⁵ /h
165 µV     5.3·10⁻⁴    6.4·10⁵ /h   340 /h       0.18 /h
=========  ==========  ===========  ===========  ===========

One vote fails at three times the estimate. Two votes meet the rule there, but reach one false step an hour at 4.1 times the estimate, which leaves little room, because the noise of a clocked comparator from .noise is itself only an estimate. Three votes stay below one an hour up to 5.3 times the estimate and cost three clocks a step, so we use N = 3 (TrackVotes).

Reversal with the wide window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Let s be the DAC's step from 63 to 64 and L(c) the level of code c, in units. The up test at 63 votes for a target above L(63) + 5/8, and a normal down test at 64 votes for a target below L(64) - 5/8 = L(63) + s - 5/8. For s above 1.25 units both hold in a band of targets, and the code would cycle at every UPD pulse with the full carry glitch on every output.

A test that would reverse the last step therefore asserts WIDE, which makes its window a full unit. After an up step the down tests are wide, and after a down step the up tests are wide. The reversal from 64 then needs a target below L(63) + s - 1, which stays below L(63) + 5/8 for every s up to 1.5 units with 1/8 unit to spare, the same margin that the 5/8 window keeps against a target on a half code. A down step followed by an up reversal is the mirror case. A search clears the last direction, so the first step after it uses the normal windows.

A hold after a reversal was not used, because it still changes the code twice in the carry band, only later. The wide test costs a wider dead band after a reversal: a turning target is followed only once it lies a full unit beyond the code, so the end error can reach 1 LSB plus the comparator's offset (1.42 LSB, about 1.1% at fast) instead of about 1.1 LSB, still well inside the 3% limit.

The logic bench sets the model's weights for a 63-to-64 step of 1.35 and of 1.5 units, puts the target in the middle of the carry band and sees one code change at most in about 300 tests.

UPD slots
~~~~~~~~~

TRACK and UPD are asynchronous and pass two flops each, and UPD a third for its edge.

- A pending step lands on the edge after the synchronised UPD has risen, which is 2 to 3 clocks after UPD rises, and only if the first flop still sees UPD high. A pulse of 3 clocks or more therefore contains its step, and the outputs need 2 µs after it to settle, which is why UPD must be at least 5 clocks wide.
- A pulse that no two rising edges see high (under one clock) gives no step. A pulse between one and three clocks may give a step after its fall.
- Once the synchronised UPD has been high for 32 clocks (HeldClocks), every edge while the first flop still sees UPD high is a slot, so UPD tied high keeps tracking with no limit of one step a pulse. The first such slot comes 34 to 35 clocks after UPD rises, so the code never changes after a pulse of up to 33 clocks has fallen.
- The one exception: with UPD held for more than 33 clocks, a step that is pending when UPD falls can land on the first edge after the fall, within one clock of it. The logic bench shows it, half a clock after a 34-clock pulse.

Flow
~~~~

The SAR grew from 24 to 45 register bits and from 2132 to 4231 µm² of cells after synthesis. Its placed area (4979 µm²) would fill about 62% of the former 92 by 87 µm core, above the placement density of 0.45, so the core is now 121 by 117 µm, 35% used after placement. It routes with no violation after four detailed-routing iterations, with 298.5 ns of setup slack at slow and 0.12 ns of hold slack at fast.

Failures met
~~~~~~~~~~~~

- **Tracker registers as a packed struct in Icarus.** Icarus did not parse a named assignment pattern for the struct's idle value, and warned that every process reading a member was sensitive to the whole struct. The tracker keeps separate registers, cleared in one default block outside the done state.
- **Benches that hung on a faulty tracker.** The SAR's own bench waited for a precharge, and the logic bench for a number of steps, without a bound, so a tracker that never tested or never stepped ran into a watchdog and gave no figure instead of failing checks. Every wait in the tracking cases is bounded by a count of clocks and checked, and the SAR's own bench has a watchdog too.

Sense window
------------

The sense_window cell sources a window into SENSE while WUP is high and sinks one from it while WDN is high. The normal window is 5/8 of a DAC unit, and WIDE adds 3/8 to whichever direction is on, which makes a full unit. Every fraction is built from the DAC's own unit, a 1/10 µm sg13_hv PMOS mirror at VBP under a 2/2 µm cascode at VBPC. A series stack of S unit mirrors carries 1/S of a unit, and strings in parallel add:

- normal window: 1/2 + 1/8, stacks of two and of eight,
- wide extra: 1/4 + 1/8, stacks of four and of eight.

Each leg runs either into its target or into the cell's dump diode, so VBP and VBPC carry the same load in every state. The wide legs reach SENSE through two series switches, one on WUP or WDN and one on WIDE, and either control low opens a dump path. With every control low the cell passes 28 pA into SENSE at ff and 125 °C, under 0.0004 of a unit. It draws five units from VDDA in all (0.36 µA at typ), and it adds 47 unit mirror gates to VBP beside the DAC's 213 and its diode's 48.

The wide window is a full unit because of the design review's finding T3. A test that would reverse the last step uses it, so for any DAC step s between 0.5 and 1.5 units the up-step condition (target above L(c-1) + 5/8) and the reversal condition (target below L(c) - 1) cannot both hold. s - 1 stays below 5/8 with 1/8 of a unit to spare, the margin that the 5/8 window also keeps against a target at a half code. A hold after a reversal was not used, because it still changes the code twice in the carry band. The rows hold each normal window within 1/16 of a unit of 5/8 and each wide window within 1/16 of a full unit, so the two together never fall below 1.5 units.

The sink folds its PMOS legs into a 1:1 NMOS wide-swing cascode mirror, with 1/20 µm mirror devices and 2/2 µm cascodes biased by one unit in a 0.5/40 µm diode. The mirror runs all the time and only its cascoded output is steered, so its gate never recharges. At a few tens of nA matching and speed trade against each other, because the gate's time constant times the square of the pair's sigma depends only on gm/Id and the current. We sized for about 2.8% pair sigma at ss and -40 °C by the kit's mismatch coefficients, with a gate pole of 0.23 µs (0.31 µs for the wide mirror at 3/8 of a unit), well inside the 2 µs that a test allows. A 30-sample mismatch run of the cell alone at ss and -40 °C with ideal bias, outside CI, gave a sigma of 2.4% of the normal down window and 1.0% of the normal up window.

The window bench reads every window about 1.8% above its fraction at every corner (0.635 to 0.638 and 1.018 to 1.021 units). About 0.7% of that is the tree's incremental gain from IDAC to SENSE (0.993 at typ), which the unit at SENSE carries and the window does not, and the rest is the window's legs against the DAC's unit at IDAC.

- **Crowbar from VDDA into SENSE.** The first sink dumped its current into VDDA through an NMOS switch. The level shifter's OUT rises about 1.3 ns before OUTB falls, and while both switches were on about 240 µA ran from VDDA into SENSE. SENSE jumped by 83 mV at every WDN edge and was still 15 mV high 0.5 µs later. Every leg now dumps into one NMOS diode near the SENSE level (0.56 to 0.87 V over the corners and states), which two units of its own keep biased in every state, so an overlap moves only a little charge.
- **Window figures from operating points.** The first bench read each code and window state from its own operating point. With the core, the tree and the comparator together, gmin and source stepping failed at every corner, ngspice's transient fallback took about 20 CPU-s an operating point, and the windows read -0.008 to 1.02 units at typ while the transient of the same run showed every window working. The bench is now one transient from one operating point, with the codes and the window states as phases, each read over the last microsecond of its phase.
- **Whole-circuit runs a third slower with tracking.** The first whole run with tracking took 307.5 CPU-minutes against 191.1 for the landed circuit, measured back to back, far over the 10% that tracking may add. Every whole-circuit run took the same number of time points and iterations as before, and each iteration cost more: recycle at typ took 241 CPU-seconds on the landed circuit, 278 with the window cell emptied and 323 as built, so against the landed run the window's 78 devices cost about 19% and its three level shifters with the tracker's registers about 15%. The calibrate search's tolerance of 14, which the window's latch-edge stops needed, adds 17% to every calibrate run, and the slow ramp's tolerance of 1 doubles that run. The cost does not add device by device: with the window cell emptied and its three level shifters taken out as well, the same run took 207 CPU-seconds, less than the landed circuit, so the sparse solver's ordering of the matrix carries much of it. ngspice's KLU solver ran the circuit as built in 227 CPU-seconds with the same time points and iterations, but in a whole run the calibrate bench's slow mismatch sample 1 stopped with a timestep too small at 12.76 µs in the VDDA ramp, and the power bench's run took 1099 seconds against 234 in the run before (the machine was busier too), so the benches are back on the default solver. Not fixed yet. Collapsing the window's stacks of unit mirrors into single long devices gave 309 CPU-seconds in the same recycle run; the other candidates are one HOLDB for every level shifter, the comparator's extraction with its fingers folded and a search tolerance of 40 with the latch-edge stops mended otherwise. The CPU rule stands in ``signoff/pending`` with these figures.
- **Comparator on SENSE.** With the extracted comparator parked on SENSE the run took 43 CPU-s at typ instead of 25, and no figure moved by more than 0.0005 units, so the bench leaves it out.
- **Operating point at slow.** Without the comparator gmin stepping converges at typ and fast but fails at ss and -40 °C, where the failed steps cost about 12 CPU-s before the fallback. The bench starts the transient operating point at once, and each corner takes 25 to 27 CPU-s.

Model over temperature and tracking records
-------------------------------------------

Temperature fits
~~~~~~~~~~~~~~~~

The model's parameters follow its die temperature ``temp_c``. At each corner the model bench runs the nominal fit deck of core, DAC and tree and the preamplifier's .noise at -40, 27, 85 and 125 °C, with the corner's process and supplies, and the model interpolates every parameter linearly between those four points and holds the end values beyond them. The noise at each temperature is referred to the input by the preamplifier's gain at the corner's own temperature, so it stays an estimate. The mismatch spreads and the comparator's offset are taken at the corner's temperature only. The unit current moves as follows:

=======  =========  =========  =========  =========
Corner   -40 °C     27 °C      85 °C      125 °C
=======  =========  =========  =========  =========
typ      63.58 nA   72.07 nA   76.21 nA   77.00 nA
slow     58.31 nA   66.80 nA   71.40 nA   72.80 nA
fast     69.79 nA   78.12 nA   81.53 nA   81.44 nA
=======  =========  =========  =========  =========

Comparator offset in the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's offset spread came from the preamplifier alone (0.03 to 0.17 mV sigma), because the latch's share was left out, against 0.34 to 0.68 mV from the offset bench. The model bench now runs the offset bench's own deck, which searches the threshold of the whole comparator with a stepped differential input, over 8 mismatch draws at the corner (seeds 301 to 308), at 8 to 28 CPU-seconds a draw. Eight draws know the sigma to about 26%. With twelve (seeds 301 to 312) the sigma was within 9% of the offset bench's at every corner, and the first eight of them give 0.393, 0.277 and 0.691 mV at typ, slow and fast, within 18%, for about 200 CPU-seconds less over the three corners. The model's offset is that of the comparator without mismatch (one more run), because the mean of the draws is only known to about 0.25 mV at fast.

=======  ==========  ==============  ===================================================
Corner   Model σ     Offset bench σ  Offset bench conditions
=======  ==========  ==============  ===================================================
typ      0.401 mV    0.412 mV        tt, VDDD 1.08 V, between 0.342 mV at -40 °C and 0.515 mV at 125 °C, taken linearly at 27 °C
slow     0.325 mV    0.337 mV        ss, -40 °C, VDDD 1.08 V, as the model
fast     0.719 mV    0.658 mV        ff, 125 °C, VDDD 1.32 V, as the model
=======  ==========  ==============  ===================================================

The model runs at the corner's own VDDD, so at typ (1.2 V) no offset-bench figure has the same conditions.

Tracking records
~~~~~~~~~~~~~~~~

Both records run the SAR with its tracker around the model, with the noise estimate drawn at every decision and the offset of the comparator without mismatch.

- track_hold has 14 cases of 1000 window tests each, with UPD tied high so that a pending step lands at once. Each target is approached from both neighbouring codes: a start-up at a lead-in 0.25 unit from the code, then the target 20 µs after DONE. The targets are a half code above the corner's start-up code, and three targets in the carry band at 63 to 64, once with the DAC's measured weights and once with bit 6 raised so that the step is 1.5 units. The band's edges are the up test's threshold at 63 (63 plus 5/8 of a unit) and the normal down test's threshold at 64 (64 less 5/8), and its middle is halfway between them. An edge is the hardest place for noise, because every test there is a coin toss. The figure is the most code changes in any case.
- track_temperature starts up at 27 °C with the trim found there, then ramps the temperature to 125 °C, and in a separate run to -40 °C, in steps of 0.01 °C at 100 µs a degree, and holds the end temperature for 200 µs. Each ramp runs once with UPD pulsed (5 µs high in every 15 µs) and once with UPD tied high. The ramp is compressed about 1000 times against a die that warms by 10 °C a second. The core drifts by at most 0.3 LSB a degree and the tracker takes up to about 30 µs a step with UPD pulsed, so the lag stays under 0.1 LSB. A copy of the model with the trim held from the start-up runs beside it. The bench writes the errors against temperature to ``tracking.dat`` in the run's folder, and ``scripts/plot_results.py temperature_tracking`` draws them.

=======  ==================  ======================  ================  ===============  ==========
Corner   track_hold changes  track_temperature       Tracked output    Held output      Carry step
=======  ==================  ======================  ================  ===============  ==========
typ      1                   0.71 LSB                0.51 %            11.4 %           1.00 unit
slow     1                   0.72 LSB                0.49 %            12.5 %           1.00 unit
fast     1                   0.70 LSB                0.53 %            10.3 %           1.00 unit
=======  ==================  ======================  ================  ===============  ==========

Every case that changes the code changes it once, towards the target, and then holds. The measured weights give a step of 1.00 unit at the carry, because the nominal fit has no mismatch.

Failures met
~~~~~~~~~~~~

- **Model start-up one code high at fast.** With the mean of thirteen offset draws (0.29 mV) the model ended at code 38 against the transistors' 37. At fast the target lies 0.07 LSB below the rounding decision's threshold, and that offset moved it to within 0.01 LSB (54 µV, under one sigma of the noise estimate), so the noise decided the rounding. The mean of the draws is itself uncertain by about 0.2 mV there. The model now takes the offset of the comparator without mismatch (-0.05 mV at fast), which leaves 0.08 LSB, and ends at 37.
- **Model slow in the long records.** The model refreshed its SENSE voltage for readers every 10 ns, which took three quarters of the Icarus time in the hold cases. It is refreshed every 100 ns, and every decision still solves SENSE exactly.
