Whole-circuit run time
======================

The whole-circuit benches simulate rcref_analog on transistors with
rcref_ctrl in d_cosim, at about 3000 circuit equations. Their CPU time is
spent in device evaluation (about 60% of the transient time) and in Newton
iterations, of which there are about eight per accepted time point, and a
third of all time points are rejected. The ring's edges set the time step
whatever the step cap, and the choice of reltol sets most of the cost.

Profile
-------

A 2 us transient at tt, built as the production test's high run (code 600)
and cut short, was run under the settings below, two at a time, on a
machine shared with other simulations. The decks are those that ``make
profile`` builds (``make profile PROFILE_US=6 PROFILE_SETTINGS="before
loose loose_exact"`` for the 6 us runs below), run one by one with ngspice
from a scratch folder.

.. list-table::
   :header-rows: 1

   * - Setting
     - Options
     - CPU s
     - Accepted points
     - Rejected points
   * - In use before
     - reltol = 2e-3, bypass
     - 36.6
     - 2622
     - 1208
   * - KLU
     - reltol = 2e-3, bypass, KLU
     - 33.5
     - 2836
     - 1314
   * - Loose
     - reltol = 5e-3, bypass, KLU
     - 14.3
     - 1304
     - 465
   * - Default reltol
     - reltol = 1e-3, bypass
     - 63.2
     - 3883
     - 1739
   * - No bypass
     - reltol = 2e-3
     - 74.8
     - 2834
     - 1296
   * - Gear
     - reltol = 2e-3, bypass, gear
     - 66.0
     - 4366
     - 1963
   * - No step cap
     - reltol = 2e-3, bypass, no 10 ns cap
     - 41.6
     - 3232
     - 763
   * - 5 ns step cap
     - reltol = 2e-3, bypass, KLU, 5 ns cap
     - 28.9
     - 2762
     - 1277

The step cap does not pay, because the ring's edges come every 10 ns or
so. Device bypass and reltol matter most, and reltol = 5e-3 is 2.5 times
faster than 2e-3 over a 6 us run as well (48.7 against 121.3 CPU s).
reltol also moves the ring, however. Over 6 us at tt the mean clock was
15.84 MHz at 2e-3 and 16.07 MHz at 5e-3, and 16.17 MHz at 5e-3 without
bypass, so the shift comes from reltol and not from bypass. A production-test
run at tt with the options left at ngspice's defaults read offsets of +9.66%
and -10.24%, against +10.40% and -9.15% at 2e-3. A bench whose figure
depends on the clock period therefore keeps 2e-3, and looser options are
used only where a run showed that the figure stays put.

Settings and timelines
----------------------

Each bench keeps the whole circuit and its stimulus. What changed:

- KLU in every whole-circuit deck but the enabled current's.
- The production test ends 0.45 us and a fifth of a period after the last
  strobe it needs (10.2 drive periods after 1 us, against 11.5). Its DCO
  sweep runs as two decks at once.
- The wake bench's decision run ends 0.7 us and a fifth of a period after
  the 16th strobe (15.2 periods after enable, against 18). Its period run
  keeps gear integration without bypass, with KLU added.
- The disabled current uses reltol = 5e-3. It moved the wake bench's count
  of ones from 8 to 10 and the enabled current by 0.8% at tt, so those two
  runs keep 2e-3.
- The enabled current keeps its older options without KLU, because KLU
  alone moved its average from 87.79 to 85.29 uA at tt. The average over
  7.5 us is that sensitive to the time steps, with its 200 ns step cap.

The count of ones in the wake bench moves by one under any change of the
time steps, because the loaded code sits near the null. It read 8 before
and 9 after, within the row's 1 to 15. The disabled current at ff, where
its row applies, read 0.5077 uA under reltol = 5e-3 (``signoff sim
signoff/rcref.toml disabled_current --corner ff``), against 0.5075 uA in
the last clean-clone CI run.

Results at tt
-------------

CPU minutes are user time of ``signoff sim signoff/rcref.toml BENCH --corner
tt``, measured with other simulations running on the machine, before and
after the changes above.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU min before
     - CPU min after
     - Wall min before
     - Wall min after
     - Figures before
     - Figures after
   * - prodtest
     - 19.7
     - 14.6
     - 11.3
     - 7.8
     - means 0.75 and 0.375, offsets +10.40% and -9.15%
     - means 0.75 and 0.375, offsets +10.43% and -9.07%
   * - wake
     - 21.8
     - 16.0
     - 16.8
     - 10.6
     - bias error 0.104%, period error 0.150%, 8 ones
     - bias error 0.104%, period error 0.163%, 9 ones
   * - enabled_current
     - 5.0
     - 5.0
     - 5.0
     - 5.0
     - 87.79 uA
     - 87.79 uA (same deck)
   * - disabled_current
     - 1.9
     - 0.7
     - 1.9
     - 0.7
     - 0.00307 uA
     - 0.00306 uA

The sum at tt falls from 48.4 to 36.3 CPU minutes, a quarter less, and
the longest bench at tt from 16.8 to 10.6 minutes of wall time. That is short of what CI needs, because the only large saving
measured, reltol = 5e-3, moves the ring's frequency by more than the
production test and the wake bench can take.

Null and DCO benches
--------------------

The null bench runs its transients with KLU, which took 18% off one
transient at tt (135 against 165 CPU seconds, alone on the machine) with
the same charge to ten digits. One null run (.ac and two transients) costs
about 4.5 CPU minutes, so the three corners and five samples cost about
36. The DCO benches grew with the DCO's timed bank switching (doc on the
DCO code sweep bench): the dco bench costs 17 to 29 CPU minutes a corner
and dco_glitch about 9.

Clean-clone CI
--------------

The clean-clone run of .ci/run after these changes took 51 minutes of wall
time and 363.4 CPU-minutes on 8 cores, as .ci/run printed them, against
the 30 minutes and 200 CPU-minutes that CI aims at. signoff/integrator.toml
took 98 s and signoff/rcref.toml 3006 s. The aim is not met, and stands in
signoff/pending as ci_time. On a 2-core machine the same run would take
about three hours, over CI's 120-minute limit.

Second pass
-----------

The DCO's retimed bank gates got hold capacitors and the whole-circuit
runs a 1 ns step cap (failures/prodtest-code-search.rst), which cost no CPU
time in the production test at tt. The other changes:

- The wake period is read on the DCO alone (rcref::dco_deck, the dco
  bench's options, 4 us from enable) instead of a whole-circuit run of
  7.3 us under gear. Nothing but vdda and the code pins feeds the ring,
  and the whole-circuit figure was mostly time-step error (0.163% at tt
  there, 0.0011% on the DCO alone in ``signoff sim signoff/rcref.toml wake
  --corner tt``). The bias error 1 us after enable comes from the decision
  run, which starts from the same disabled state.
- The code search reads four cycles at each coarse code and eight at the
  two fine ends, in runs that stop at the last edge needed down to 7 MHz,
  instead of ten cycles in 2.5 us runs.
- dco_glitch changes the code at the fourth rising edge and runs 6.5 cycles
  past it, against the eighth edge and 9.5 cycles. At tt it read 0.9998
  against 0.9997 before (5.5 CPU minutes).
- The dco bench stops each code 0.4 periods after its last n2 edge with 6%
  margin, against 0.7 periods and 10%. At tt it read a fine span of 1.8493,
  a fine step of 0.136% and a re-centre jump of 0.5423%, against 1.8472,
  0.1350% and 0.5407% in the run before, with the hold capacitors added.

Each ngspice process of a command bench leaves its user and system seconds
in NAME.cpu beside its log. The table sums them for each bench and corner
from the clean-clone run of .ci/run at commit 9fb6908, in which the
benches of every corner ran at once, 15 ngspice processes on 8 cores at the
peak.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - Total
   * - dco
     - 34.9
     - 37.4
     - 34.2
     - 106.6
   * - prodtest
     - 24.9
     - 26.0
     - 26.0
     - 76.9
   * - wake
     - 22.3
     - 22.3
     - 21.3
     - 65.9
   * - null (tt with five samples)
     - 32.1
     - 6.3
     - 5.5
     - 43.9
   * - dco_glitch
     - 5.7
     - 6.9
     - 4.0
     - 16.6
   * - enabled_current
     - 11.1
     -
     -
     - 11.1
   * - disabled_current
     -
     -
     - 2.4
     - 2.4

Those sum to 323.4 CPU minutes, and .ci/run printed 333.3 CPU-minutes and
47 minutes of wall time, against 363.4 and 51 before. The rest is the
plain-deck benches, the layout, extraction and the logic tests. A second
clean-clone run at commit fdef09c, which changed only documents, took 44
minutes and 310.1 CPU-minutes, and its benches summed to 299.5 (dco 98.6,
prodtest 72.7, wake 62.4, null 38.9), so one run's CPU time moves by about
7% with the machine's load. The aim of 200 CPU-minutes and 30 minutes is
still missed.

The whole-circuit transients set the floor. At about 0.5 CPU minutes a
simulated microsecond under this load, the production test's two runs
(17 to 25 us each), the wake decisions (24 to 37 us) and the enabled
current (14 us) take about 120 CPU minutes over the three corners, with
no run shorter than its row needs. The dco bench needs gear, reltol =
1e-4, trtol = 1 and a 0.25 ns step cap to resolve a 0.1% fine step: a
0.5 ns cap saved 11% of a four-code run and moved single fine steps by up
to 8%. Running the codes of the dco bench one after another in a single
transient, with the code changed through the timed banks, read periods
within 0.003% of the restarted runs, and would save about a third of the
bench. The third pass builds it.

Third pass
----------

Where the whole-circuit time goes was measured on 2 us of the production
test's high run at tt (code 731, reltol = 2e-3, bypass, KLU, 1 ns cap),
with ngspice's own counts, in a scratch copy:

.. list-table::
   :header-rows: 1

   * - Deck
     - Equations
     - Iterations
     - Accepted points
     - Rejected points
   * - Whole circuit
     - 4068
     - 21371
     - 3173
     - 847
   * - Whole circuit, clk from a pulse source in place of rcref_dco
     - 2595
     - 11280
     - 3097
     - 258
   * - rcref_dco alone, the same options
     - 1543
     - 10633
     - 2029
     - 29

The whole run takes about as many iterations as its two parts take on
their own, and every one of them is paid with the whole matrix, so the
ring's edges cost the rest of the circuit as much again as its own
events do. Loading the matrix took two thirds of the time. None of the
settings below cut the iterations without moving a figure:

- Step caps of 2, 5 and 20 ns: 21671, 22369 and 22608 iterations, since
  more points were rejected.
- trtol = 14: the run did not change at all. vntol = 100 uV with
  abstol = 100 pA: 20868 iterations.
- reltol = 3e-3: 18076 iterations, and 5e-3: 14871. Under 5e-3 in the
  production test and its code search, at each corner in a copy of the
  project, the means read 0.625 and 0.25 at tt, 0.5 and 0.25 at ss, which
  misses prodtest_high, and at ff the high code reached +13.96%, outside
  the bench's 8 to 12%. The wake bench's decision run alone under 5e-3
  took 30% less CPU at tt, but its count of ones moved from 9 to 7 and
  its bias error from 0.44% to 0.90% (10 ones and 0.126% at ff, ss not
  finished), so it kept 2e-3.
- In the null bench, device bypass moved the null at tt from +0.156% to
  +0.077%, and bypass with reltol = 2e-3 to +0.058%. A 60 ns step cap in
  place of a quarter DCO cycle left the accepted points at 24119 against
  24148, because the clock edges set the step, and moved the null to
  +0.162%. The null bench is unchanged.

The DCO benches are where the time could go:

- The dco bench and the code search of the production test and wake
  benches run their codes one after another in a single transient
  (dco-bench.rst). A code sequencer in d_cosim moves the code on every
  few clock cycles, and each code's period is read after a settling
  cycle. The dco bench holds each code for three cycles and reads one,
  the search four and eight.
- The DCO options gained device bypass and KLU, which kept the fine
  steps' error against a reference at reltol = 1e-5 (4.0% rms against
  5.8%) and saved about a quarter of the CPU time. The wake bench's period
  run and the dco_glitch bench use them too, and the options now live in
  the bench package (rcref::dco_options, rcref::dco_tmax_ns).
- A chained dco_glitch bench, with the change delayed inside the
  sequencer to set its phase, stopped with "time reversal in Icarus Shim
  VPI": when ngspice rejects a time step after Icarus has run ahead to a
  delayed event, the co-simulation cannot go back. The bench keeps its
  restarted runs.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Before (CPU min)
     - After (CPU min)
     - Figures before
     - Figures after
   * - dco, tt
     - 33.2
     - 15.4
     - span 1.7802, step 0.1257%, jump 0.0888%
     - span 1.7797, step 0.1229%, jump 0.0895%
   * - dco, ss
     - 34.3
     - 17.0
     - span 1.7609, step 0.1141%, jump 0.1349%
     - span 1.7607, step 0.1174%, jump 0.1348%
   * - dco, ff
     - 31.1
     - 14.2
     - span 1.7953, step 0.1134%, jump 0.0871%
     - span 1.7968, step 0.1200%, jump 0.0887%
   * - dco_glitch, tt
     - 5.6
     - 3.5
     - 0.9998
     - 0.9995
   * - dco_glitch, ss
     - 6.1
     - 4.7
     - 0.9994
     - 0.9997
   * - dco_glitch, ff
     - 3.4
     - 3.7
     - 0.9983
     - 0.9980
   * - prodtest code search, tt
     - 2.6
     - 1.7
     - codes 731 and 282 (offsets +9.90% and -9.85%), means 0.875 and 0.25
     - codes 733 and 282 (offsets +10.06% and -10.07%), means 0.75 and 0.375
   * - wake period run and code search, tt
     - 6.5
     - 3.4
     - period error 0.0011%, code 537, 10 ones, bias error 0.0098%
     - period error 0.0012%, code 534, 9 ones, bias error 0.44%

"Before" sums the NAME.cpu files of the clean-clone CI run at commit
fdef09c, "after" those of ``signoff sim signoff/rcref.toml BENCH --corner
CORNER`` in a copy of the project, with two to ten other ngspice runs on
the machine. The production test's whole-circuit runs, which did not
change, took 12% less there (18.3 against 20.9 CPU minutes at tt), so
part of each drop is the lighter load. The chained search moved the
codes by a step or two (731 to 733 for the production test's high code at
tt, 537 to 534 for the wake bench's), and the production test's means
moved with them by one decision in eight. The wake bench's bias error is
the beta multiplier's resistor voltage read at one instant, on which the
ring's and the driver's edges ride, so it moves with the code as well.

The clean-clone run of .ci/run at commit 5028ef8, with every corner at
once, took 40 minutes of wall time and 261.6 CPU-minutes, against 44 and
310.1 at fdef09c. Its ngspice runs summed as below (CPU minutes).

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - Total
     - At fdef09c
   * - prodtest
     - 24.5
     - 25.6
     - 24.6
     - 74.7
     - 72.7
   * - dco
     - 19.1
     - 20.4
     - 18.5
     - 58.0
     - 98.6
   * - wake
     - 19.5
     - 20.2
     - 15.6
     - 55.3
     - 62.4
   * - null (tt with five samples)
     - 30.8
     - 5.8
     - 4.9
     - 41.5
     - 38.9
   * - dco_glitch
     - 3.1
     - 3.7
     - 2.6
     - 9.4
     - 15.0
   * - enabled_current
     - 9.0
     -
     -
     - 9.0
     - 9.7
   * - disabled_current
     -
     -
     - 2.2
     - 2.2
     - 2.2

The benches summed to 249.9 against 299.5. The code searches fell from
about 3 to 2 CPU minutes a bench and corner, and the wake period run from
2.8 to 3.7 CPU minutes a corner to 2.2 to 2.8. The whole-circuit runs took about 20% more CPU
than in the lighter runs above (the production test's high run at tt:
659.9 s against 547.5 s), and with the null they are now 163 of the 250
minutes.

A second clean-clone run, at commit d6ba648, which added only the
chained-run reader's tests and documents, took 34 minutes and 218.4
CPU-minutes, with every figure the same. Its benches summed to 206.4
(prodtest 62.7, wake 43.8, dco 44.1, null 39.6, dco_glitch 7.8, enabled
current 6.9, disabled current 1.6), and the production test's high run at
tt took 548.0 CPU seconds, as in the lighter runs above. The same work
thus cost 17% less CPU than at 5028ef8: the machine's speed under a full
load varies from run to run by about that much, which is why the
comparisons above are made within one run where they can be. A third
run, at commit 806ca8f, which shared a check of table rows between two
measurement procedures, took 36 minutes and 246.1 CPU-minutes with every
figure the same (benches 234.9, the production test's high run at tt
623.2 CPU seconds).

This is the third recorded attempt, and the aim of 30 minutes and 200
CPU-minutes is still missed. At the lengths that their rows need, the
whole-circuit transients (the production test's two runs of 17 to 25 us,
the wake decisions of 24 to 37 us, the enabled and disabled currents) and
the null's 14 transients of 35 us cost 163 CPU-minutes at 5028ef8 and
140 at d6ba648 on their own. The DCO benches took 87 and 66 (at 5028ef8:
dco 58, the code searches 12, dco_glitch 9 and the wake period runs 7),
because a fine step of 0.1% must be resolved to a few percent at every
code, and the plain-deck benches, the layout and the tests 12. Options that cut the whole-circuit
or null runs further moved their figures (above). The aim stands in
signoff/pending with the best figure, 218.4 CPU-minutes and 34 minutes
at d6ba648.

Configurations side by side
---------------------------

``make signoff`` starts ``signoff run`` on every configuration in
signoff/ at once, each with its own log (build/NAME.signoff.log), and
waits for all of them before it prints each log's tail, its verdict, its
exit code and its wall time. signoff/integrator.toml takes about three
minutes and keeps few cores busy, so it runs beside signoff/rcref.toml
rather than ahead of it. The target fails unless every verdict is SIGNOFF
PASS or SIGNOFF OPEN and every exit code is zero.

Null ratio
----------

A CPU total taken on a shared machine moves with its load, by 17% between
two runs of the same benches above. .ci/run therefore also prints the
total as a multiple of the CPU time of one null transient in the same
run, because the load slows both alike. The transient is the null
bench's run at 0.98 times the computed null at tt, from the nominal run
and not a mismatch sample, and its CPU time is its user and system
seconds. signoff leaves that run in
build/signoff/rcref/spec/null/tt/, and the transient's time in
null_0.98.cpu there. The last three lines of .ci/run are the wall time,
the CPU total in CPU-minutes, and that ratio with the transient's CPU
seconds. They are printed whether or not the checks pass. A missing,
unreadable or garbled file fails the run, because the ratio would
otherwise go unreported (.ci/null_ratio.tcl, tested on made-up run
folders by tests/ci.test).

The wall time, CPU total and ratio of the configurations side by side
are recorded here after the clean-clone run of .ci/run.

Clean-clone runs with the rebuilt DCO
-------------------------------------

.. list-table::
   :header-rows: 1

   * - Commit
     - Wall (min)
     - CPU total (CPU-minutes)
     - tt null transient (CPU s)
     - CPU total over the transient
     - Verdicts
   * - 153da2e
     - 61 (3659 s)
     - 415.9
     - 162.4
     - 153.6
     - rcref FAIL (prodtest_low at tt, failures/prodtest-low-code.rst), integrator PASS
   * - 77138a9
     - 50 (3002 s)
     - 345.7
     - 147.0
     - 141.1
     - rcref OPEN, integrator PASS (265 s wall beside rcref's 2999 s)
   * - c1e81e9
     - 48 (2885 s)
     - 321.2
     - 124.8
     - 154.4
     - rcref OPEN, integrator PASS, every figure as at 77138a9 (the commits between change a comment and documents)
   * - 64c2b48
     - 61 (3712 s)
     - 342.6
     - 121.7
     - 168.9
     - rcref PASS, integrator PASS, with the model, logic and flow benches and all four faults
   * - 1fbd23d
     - 55 (3308 s)
     - 323.5
     - 104.1
     - 186.5
     - rcref PASS, integrator PASS, every figure as at 64c2b48 (the commits between change documents, the datasheet's table generator and the pending text)
   * - 448d8cf
     - 115 (6948 s)
     - 760.9
     - 321.9
     - 141.8
     - rcref FAIL (model_null at ff, failures/chop-edge.rst), integrator PASS
   * - b38146d
     - 39 (2380 s)
     - 258.6
     - 94.8
     - 163.7
     - rcref PASS, integrator PASS, with the chop register's two-count lead
   * - 1ed2b31
     - 43 (2606 s)
     - 281.7
     - 97.8
     - 172.9
     - rcref PASS, integrator PASS, every figure as at b38146d (the commits between change documents, a comment in rcref_ctrl and a check in the wake test)

The run at 77138a9 ran the production test one drive period longer than
the run at 153da2e. Its benches took, in CPU-minutes from their .cpu
files summed over corners: prodtest 110.7, wake 85.8, dco 65.5, null 37.7
(tt, ss, ff and five samples), dco_glitch 16.6, enabled current 14.1 and
disabled current 1.8, 332.2 in all. The production test's high run at tt
took 1027.3 CPU seconds, against 548.0 to 659.9 for the DCO before the
rebuild (above). The whole-circuit runs thus cost about 1.7 to 1.9 times
what they did, and the dco bench about 1.8 times (dco-bench.rst), while
the null, which holds no DCO, costs the same. The wall time, 50 minutes,
is close to the CPU total over 8 (43 minutes).

This is a fourth recorded run over the aim of 30 minutes and 200
CPU-minutes. A clean-clone run at 78f6ec7, before the DCO was rebuilt,
took 74 minutes and 479.4 CPU-minutes on a slower machine whose tt null
transient took 240 CPU seconds, a ratio of 119.9; the run at 77138a9 has
a ratio of 141.1. The rebuilt DCO, which the range and tracking rows
needed, made every run that holds it dearer. No option or length of
those runs was loosened to win it back.

Fifth record
------------

The run at 64c2b48 adds the model bench at three corners, the logic and
flow benches, the routed logic's build (3.7 CPU minutes on one thread)
and two faults, the model fault rerunning the model bench at every
corner. Its benches took, in CPU-minutes from their .cpu files summed
over corners:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - Total
   * - prodtest
     - 29.3
     - 31.5
     - 28.9
     - 89.7
   * - wake
     - 23.2
     - 25.4
     - 23.0
     - 71.6
   * - dco
     - 18.9
     - 20.5
     - 18.5
     - 57.9
   * - null (tt with five samples)
     - 24.1
     - 4.1
     - 3.7
     - 31.9
   * - model
     - 7.9
     - 7.9
     - 8.0
     - 23.8
   * - dco_glitch
     - 5.0
     - 5.3
     - 4.6
     - 14.9
   * - enabled_current
     - 11.7
     -
     -
     - 11.7
   * - disabled_current
     -
     -
     - 1.8
     - 1.8

Those sum to 303.3, and the faults took 440 s of wall time beside them.
The model bench's two transistor null transients are about 41% of its
time, its DCO spot codes 29% and its offset and gain runs 25%, and the
model itself runs in Icarus in under a minute. The benches that existed
before cost 9% less than in the run at 77138a9 with the same decks, which
is the machine's load, so the model and its fault were paid for out of
that spread and not by a saving. The wall time, 61 minutes, includes
three trim searches of the datasheet that ran on the same machine for
part of the run. The run at 1fbd23d, alone on the machine, took 55
minutes and 323.5 CPU-minutes, with the same figures. This is the fifth
recorded run over the aim of 30 minutes and 200 CPU-minutes, and over the
ceiling of 240 CPU-minutes.

The run at 448d8cf ran on a machine whose tt null transient took 321.9
CPU seconds, 2.6 times that of the run at 64c2b48, and took 115 minutes,
5 minutes short of CI's cut-off; its ratio of 141.8 is in line with the
other runs. The run at b38146d, with the chop register's lead and the null
bench's stimulus from rcref_ctrl, took in CPU-minutes from its .cpu files
summed over tt, ss and ff: prodtest 63.7, wake 50.0, dco 40.5, null 26.1
(tt with five samples), model 20.6, dco_glitch 12.7, enabled current 10.5
and disabled current 1.2, 225.3 in all, with the faults taking 371 s of
wall time beside them. Its ratio of 163.7 lies between those of the runs
at 64c2b48 and 1fbd23d, and the run at 1ed2b31 gave every figure alike
in 43 minutes and 281.7 CPU-minutes. Neither made a change aimed at the
run time, and both are over the aim of 30 minutes and 200 CPU-minutes
and over the ceiling of 35 minutes and 240 CPU-minutes.
