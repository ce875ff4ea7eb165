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
bench. It is not built yet.
