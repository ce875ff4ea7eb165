Design review
=============

The plan was read against the specification before design. Concrete cases
were worked through it (headroom, range, stability and start-up at the
worst corner, the logic's sequences, the CPU time of the longest run), its
budgets were recomputed, and each fault is listed with its failing case. A
second reading of the plan added the cases R2-1 to R2-4. The first cut was
then read block by block against the specification and rerun in part (the
null at every corner and its mismatch samples, production test at tt, and a
scratch copy with a booster offset), which added R3-1 to R3-8. A reading
of the design with the integrator drawn added R4-1 to R4-4, and the
rebuilt DCO was read again by a reader who had no part in it, which added
R4-5 to R4-8. The production test's failure in the clean-clone run after
that added R4-9. Each row
gives the failing case, its severity, the fix, and the test or run that
covers it. Rows whose part is not built yet say so, and the part stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - An .ac taken with the chopper static sees 25 to 40 fF behind the
       input chopper through about 60 kohm, which puts the reference null
       0.65 to 1.05% low.
     - high
     - The null bench takes its .ac with the gates of the input chopper at
       vcm, so every switch is open and only the network ahead of the
       switches counts.
     - The null bench (benches/null.tcl). ``make dr1`` reruns it at tt and
       ss on the schematic of a copy with 30 fF added on the OTA side of the
       input chopper (tests/cases/dr1_added_capacitance.patch). Its figures
       and the two causes found are in failures/dr1-chopper-capacitance.rst.
   * - DR-2
     - The ring stops within a cycle of en falling, so a synchroniser on
       that clock never sees en low, there is no hold or integrator reset
       on wake, and a short last edge can corrupt the code.
     - high
     - The ring and analog blocks run on en OR run. run clears at n = 16
       once the synchronised en is low, a wake flag set on that edge holds
       the loop for four periods after wake, and rst_int is asserted in the
       first.
     - tests/ctrl_wake_tb.sv stops the clock with en low at five counter
       phases and checks run, the kept code, rst_int and the hold (make
       test). The wake bench wakes the whole circuit from its disabled state.
       ``make wake-closed-loop`` wakes the whole circuit in closed-loop
       mode with Cint precharged to the rails and en falling at two counter
       phases, and held the code within 1 of the kept code at tt, ss and ff
       (wake-closed-loop.rst).
   * - DR-3
     - The 10-bit code drops about 2.4% at every coarse boundary.
     - medium
     - Coarse and fine are separate fields in rcref_ctrl. Fine at 52 or
       above steps coarse up and fine down by 36, fine below 12 the
       reverse, and the code clamps at both ends.
     - The dco bench prints f(c, 63)/f(c + 1, 0) for every coarse code.
       ``make dr3`` (at e1bab1e) scales the typical model's DCO table by
       0.949 so that the lock falls at fine 62 of coarse 8. The loop
       re-centres and settles at 9,26, stays within -0.070% of its
       settled frequency from first lock on, and every code step is a
       move of at most two fine codes or a re-centre.
   * - DR-4
     - The model's phase offset misses skew, finite gain and parasitics,
       0.33 to 0.40% against a 0.3% row.
     - medium
     - Skew becomes a model parameter from a timing run.
     - The model bench at tt, ss and ff puts the model null -0.09, -0.16
       and -0.09% from the transistors' (model.rst). On a copy with
       0.29 ns of added skew at tt the model null moved +0.117% and the
       transistors' +0.161%.
   * - DR-5
     - A 0.1% fine step from 9 fF MIM units on a full ring node needs over
       8 pF and 160 uA.
     - high
     - Each fine unit has three units from its bottom plate to vss, so
       its switch moves a quarter of a unit, and it sits on n1, whose
       stage is stage 2 scaled by three. A fine step is then a twelfth of
       a unit on n2 (R3-6).
     - The dco bench prints the ring's supply current and the largest fine
       step.
   * - DR-6
     - Logic power at the flow's 40 MHz clock overstates the total.
     - medium
     - Logic power is reported at the DCO's typical period with activity
       from the RTL workload.
     - enabled_current prints the analog current, the routed logic's
       current from OpenROAD at the period measured in its own run, that
       period and the activity source (a gate-level run of a locked loop).
       In the clean-clone CI run at 64c2b48: 109.45 uA and 62.63 uA at
       57.45 ns, 172.08 uA in all against 180. The logic is 28 uA over its
       budget of 35, because all 98 flip-flops are clocked every cycle
       (doc/failures/logic-power.rst).
   * - DR-7
     - The CPU total of the checks left out faults and the model's DCO
       table.
     - medium
     - Faults aim at short benches, the DCO table comes from bank weights,
       CI is held to 140 CPU-minutes.
     - make signoff prints the wall time of each configuration. The clean-clone
       CI run took 62 minutes on 8 cores, and after three passes 34 to 40
       minutes and 218.4 to 261.6 CPU-minutes. With the rebuilt DCO, the
       model, the routed logic and all four faults, the run at 64c2b48
       took 61 minutes and 342.6 CPU-minutes, over the budget (pending
       ``ci_time``, ci-time.rst).
   * - DR-8
     - At 27 C with res and cap low, 16 MHz needs 0.72 times the null and
       the density reaches 0 at 0.78.
     - medium
     - The datasheet states the trimmable window and the code clamps.
     - The logic bench drives the code into both clamps on dies whose
       lock lies beyond the DCO's range, and it never wraps (Loop logic,
       section Logic bench). ``make dr8`` (at 38a1262) trims a tt die at
       27 C with res and cap low, and one with both high, by the
       one-point procedure on the model. The high die reaches 15.996 MHz
       at trim 108 and code 927. The low die stops at 18.246 MHz, trim -92
       and code 1, because its DCO's range starts at 18.24 MHz, above
       16 MHz, before the density window's end (datasheet, Trimmable
       window).
   * - DR-9
     - A trim write near the update edge can mix bits across a carry.
     - low
     - trim passes a synchroniser and loads at n = 16 when two samples
       agree.
     - The logic bench toggles trim between 127 and -128 on every edge
       from n = 0 to 4 for 1200 periods and changes it on every edge for
       64 periods. The code moves by at most one step a period, and the
       toggled word is never loaded (Loop logic, section Logic bench).
   * - DR-10
     - The attenuator's 1 Mohm load raises the null to 1.075/(2 pi R C).
     - note
     - The frequency plan carries it.
     - The measurement tests check 1.0755 for the loaded ideal bridge, and
       the null bench's .ac includes the attenuator.
   * - R2-1
     - An asynchronous wake flag set from en can load some code bits and
       hold others when en falls in the setup window of an update.
     - high
     - The wake flag is set on the edge that clears run and by reset. Until
       then only the synchronised en holds the loop, so raw en reaches no
       code register's enable.
     - rcref_ctrl as written, and tests/ctrl_wake_tb.sv.
   * - R2-2
     - drv and chin leave the logic through separate flip-flops and wires,
       so 0.6 ns of skew at the slow corner adds 0.29% to the null error.
     - high
     - drv, chin and chout are retimed by three matched kit flip-flops in
       rcref_driver on one short clock net, beside the drivers.
     - The driver bench prints the skew, and the null bench holds the
       retiming flip-flops. The routed-logic skew row waits for the flow.
   * - R2-3
     - A 3 us disable hardly stops the ring, because run stays high up to a
       drive period, so the wake bench measures an interrupted ring.
     - medium
     - The wake bench starts from the disabled circuit's DC operating point,
       with en low, run low after reset and every bias node parked, which
       is the state a long sleep settles to.
     - The wake bench fails when the ring gives an edge before en rises.
       The code kept across a disable is checked in tests/ctrl_wake_tb.sv.
   * - R2-4
     - A modulator stuck after wake can still give 1 to 15 ones in 16
       decisions.
     - medium
     - The wake bench loads a code near 32 times the computed null in test
       mode right after enable and then releases the loop.
     - The wake bench fails unless the last eight of the first 16
       decisions hold both 0 and 1.
   * - R3-1
     - The boosters held x1, x2, y1 and y2 on the Cint side of the output
       and load choppers, so a booster offset reached Cint unchopped. 5 mV
       at one nmos-cascode booster moved the tt null by 0.61%, and the five
       mismatch seeds spread from -3.33% to +1.06%.
     - high
     - The output chopper sits between the boosted cascodes and Cint, and
       the load chopper is gone, so the pair, loads and every booster lie
       between the choppers.
     - ``make offsets`` (the contribution table in null-error-paths.rst),
       the null_error_mismatch row in CI, and ``make mismatch`` over 20
       seeds.
   * - R3-2
     - The null at ss was +0.71% and moved 0.80% with 30 fF behind the input
       chopper. At ss the nmos halves of the input switches are off.
     - high
     - The null's .ac closed the chopper at ss, because a retiming
       flip-flop settled in the other state. The gates are now parked at
       vcm through resistors and checked, and the pmos switches are 8 um
       wide.
     - ``make dr1`` at tt and ss (failures/dr1-chopper-capacitance.rst) and
       null_error at every corner on the extracted core.
   * - R3-3
     - rcref_ctrl changes the code just after clk rises, when n3 crosses its
       threshold, and a coarse capacitor switched onto n3 pulled it back
       under, so the ring gave a 6.8 ns cycle against 65 ns.
     - high
     - Each node's bank gates take the code through a pass gate open only
       while that node is low and away from its next edge, with a keeper
       between windows (failures/dco-code-glitch.rst).
     - The dco_glitch bench flips the largest coarse and fine bits at twelve
       phases of the ring at every corner (row dco_glitch, at least 0.9 of
       the settled period). The timed banks first put the production
       test's codes off their offsets, because a keeper could flip within
       one long time step. Each bank gate now has a 20 fF hold capacitor,
       and the whole-circuit runs and the code search cap their steps
       (failures/prodtest-code-search.rst), so prodtest meets its rows at
       every corner.
   * - R3-4
     - A clean-clone run of .ci/run took 57 minutes of wall time and 376
       CPU-minutes on 8 cores, so a 2-core machine would pass CI's
       120-minute limit.
     - high
     - The whole-circuit benches got shorter timelines and KLU where a run
       showed the figure stays put, the DCO sweep runs in two processes,
       and the null transients use KLU.
     - .ci/run prints its wall time and CPU total. The clean-clone run took
       51 minutes and 363.4 CPU-minutes, after a second pass (the wake
       period on the DCO alone, shorter searches and stops) 47 minutes and
       333.3 CPU-minutes, and after a third (the DCO code sweeps chained in
       single runs) 34 to 40 minutes and 218.4 to 261.6 CPU-minutes in three
       runs of the same benches, so the aim is not met (pending ``ci_time``). The per-bench figures are in
       ci-time.rst.
   * - R3-5
     - A load or test request at n = 31 set reset_next on the edge that
       cleared it, so rst_int never followed.
     - medium
     - A request that arrives at the period end goes straight to rst_int
       on that edge.
     - tests/ctrl_loop_tb.sv sweeps load and test entry over all 32 counter
       phases and checks for exactly one rst_int period after each (make
       test). On the old logic it fails at n = 31.
   * - R3-6
     - The coarse step counts 28.9 to 38.8 fine codes over the codes and
       corners, while the re-centre shift is 38, so a re-centre jumps the
       frequency by up to 0.7%.
     - medium
     - Every bank weight is a count of identical MIM units, the fine bank
       sits on n1, and stage 1 is stage 2 scaled by three, so the coarse
       step is 36 fine steps at every code and corner and the shift is 36
       (failures/dco-recentre-jump.rst).
     - The dco bench prints the largest re-centre jump at every corner
       (row dco_recentre_jump, at most 0.2%).
   * - R3-7
     - A supply dip that stopped the beta multiplier while en stayed high
       left it at zero current for good, because the start-up fired only
       on a rising en.
     - medium
     - The keeper on the start-up's sense node is replaced by a long
       series stack gated by pdiode, which rises whenever the core stops,
       so the kick fires again (failures/bias-restart.rst).
     - The bias bench dips vdda to 1.0 V and to 0.4 V for 2 us with en high
       at every corner (rows bias_dip and bias_deep_dip), and bounds the
       start-up branch's current once started (bias_startup_current).
   * - R3-8
     - prodtest printed the offsets its codes reached but never checked
       them, so a code search clamped at the end of the range would pass
       unseen.
     - low
     - The bench fails unless the high code reaches +8 to +12% and the low
       code -12 to -8% from 32 times the computed null
       (rcref::test_offset_pct).
     - tests/measure.test (known answer, both edges, wrong sign both ways,
       a clamped search, garbled input), and prodtest at every corner.
   * - R4-1
     - The ring ran at 0.876 and 1.078 times 32 times the null at ss and ff
       (1.003 at tt), because the MIM units' edge and its inverters' delay
       did not follow the bridge. A die trimmed to 16 MHz at 27 C at ss
       asks 16.47 MHz at -40 C, above the top code (15.20 MHz), so the code
       clamps and the clock runs about 8% slow.
     - high
     - lvt sense and driver chains, drivers at 1% of the stage resistor, MOS
       capacitors on each node that lose capacitance where the inverters
       slow down, and stage 1 scaled by four
       (failures/dco-tracking.rst).
     - The dco bench runs the null's .ac at its corner and at 27 C and
       prints tracking_pct and range_margin_steps (row dco_range_margin, at
       least 1 coarse step, met at tt, ss and ff). ``make crossed`` records
       both at the four crossings and the supply sensitivity at tt, ss and
       ff (crossed-corners.rst).
   * - R4-2
     - The fine bank's switched-out plates were precharged to vdda while
       disabled, so switching every fine unit in at n1's first window
       pulled n1 to -0.61 V at ff, 2.6 V across the stage 2 sense's gate.
     - high
     - Every bank switch is held closed while disabled, and the code
       reaches each node's switches as that node's first window after
       enable shuts, with the node low. The precharge is gone
       (failures/dco-fine-kick.rst).
     - dco_glitch switches every fine unit in as the first change after
       enable and watches n1, n2 and n3 in every run (rows dco_node_min and
       dco_node_max, 0.3 V beyond the rails, met at tt, ss and ff).
   * - R4-3
     - signoff starts a configuration's runs in row order, and the
       production test and null came first, so the DCO and wake runs began
       about 20 minutes into CI and set its end.
     - medium
     - The locked rows are ordered longest bench first, and make signoff
       runs both configurations at once.
     - .ci/run prints its wall time, its CPU total and that total over the
       null bench's tt transient at 0.98 (ci-time.rst).
   * - R4-4
     - The driver, bridge_ac and latch benches ran in no row, so their
       figures (drv to chin skew, the bridge's own null, the latch's
       resolution) could break unseen.
     - medium
     - The driver's skew and output resistance and the latch's resolution
       time have rows of the project's own with the plan's limits, each
       deck watches its nets against the rails, and the bridge's own null
       is printed by the null bench, whose bridge_ac deck is removed.
     - Rows driver_skew, driver_rout, latch_resolve and the node-voltage
       rows of both decks, at every corner.
   * - R4-5
     - With lvt pull-ups in the ring's chains that are off while disabled,
       the DCO alone drew 2.85 uA disabled at ff, 1.98 V and 85 C, against
       1 uA for the whole macro.
     - high
     - Those pull-ups are standard threshold at L = 0.35 um, and the lvt
       sense pfets of stages 2 and 3 sit under headers that en turns off.
       The DCO alone then draws 74 nA in the same check, against 554 nA with
       standard pull-ups at L = 0.15 um and no headers.
     - disabled_current at ff on the whole circuit.
   * - R4-6
     - A switch that moves as its window opens leaves its plate floating
       with the node at 0.4 to 0.6 V, so the plate later falls to -0.33 V
       and forward-biases the switch's drain.
     - medium
     - Each node's window opens as its driver turns it upwards, at its
       lowest point, and shuts once it has crossed its sense threshold, and
       the code is sampled while every window is shut, so a window never
       passes a code change. A master and slave latch on each bank gate did
       the same, but doubled the dco bench's CPU time (22 against 12
       CPU-minutes at tt), and was not kept.
     - dco_glitch watches every switched plate (row dco_plate_min, at
       least -0.3 V).
   * - R4-7
     - The code gates and the fine bank's plate capacitors shared the
       instance names xgf0 to xgf5.
     - low
     - The code gates are xcodec and xcodef, the plate capacitors xcg.
     - Netlist as written.
   * - R4-8
     - The rebuilt DCO draws about 58 uA at tt at code 8,32 against the
       plan's 50 uA.
     - low
     - The budget is carried by the enabled_current row, whose limit
       (180 uA with the routed logic) still holds the analog total.
     - enabled_current at tt prints the analog total.
   * - R4-9
     - The production test counted the decision after the integrator
       reset, which one reference's charge from zero fixes at every
       frequency inside the density window, so the low code read four
       ones of eight (0.5) at tt; its code search also ran at a shorter
       time step than the whole circuit and put the codes about 1% high.
     - high
     - The bench counts the eight decisions after that one, one period
       longer, and the search shares the whole-circuit step cap
       (failures/prodtest-low-code.rst). The margin at the low code stays
       one decision.
     - prodtest_low and prodtest_high at every corner.
   * - R4-10
     - chin and chout moved two counts after the drive, and the model null
       missed the transistors' by up to +0.42%.
     - high
     - Chop leads two counts, like the drive (failures/chop-edge.rst).
     - Null bench clocked by rcref_ctrl; model_null; tests/ctrl_wake_tb.sv.
