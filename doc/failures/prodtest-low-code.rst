Production test's low code read at midscale at tt
================================================

In the clean-clone CI run at commit 153da2e, after the DCO was rebuilt
with sampled codes, the production test at tt read a bitstream mean of
0.5 at its low code against the row's 0.49 (prodtest_low_tt and
prodtest_low). Its codes had reached +11.23% and -9.29% from 32 times the
computed null, where the code search had aimed at +10% and -10%. At ss
they reached +10.29% and -9.76% and read 0.625 and 0.25.

Causes
------

**The code search's time step.** The search ran the DCO alone with the
step capped at 0.5 ns, and the whole-circuit runs that use its codes cap
it at 1 ns. With edges placed to within a time step, the ring simulates
faster at the longer cap. For the same two codes at tt (coarse 10 fine 45
and coarse 2 fine 34), the search's own end-point runs at 0.5 ns predicted
+10.03% and -10.02%; the same runs with the cap at 1 ns predicted +11.14%
and -9.33%, within 0.1% of what the whole-circuit runs reached. The coarse
sweep at 1 ns stayed monotonic (14.27 to 21.13 MHz at fine 32 over the 16
coarse codes, against 14.15 to 20.74 MHz at 0.5 ns).

**A decision that the reset fixes.** With the search moved to 1 ns (below)
the low code reached -9.94% at tt and still read 0.5. The bench counted
the eight decisions that follow the one still holding the integrator
reset. The first of them integrates one period of a single reference from
zero, the reference that the decision on the reset integrator chose
(PHI0 in every run here). Inside the density window (0.785 to 1.288 times
the null) PHI0's charge is negative and PHI1's positive at every
frequency, so that decision is 1 (or 0) whatever the code. For a
first-order modulator of density m started at its threshold, the ones
among the next eight decisions then average about 8m + 0.5 rather than
8m. The plan's margin of one decision in eight left that out.

The modulator also runs at a higher density than the bridge's .ac
predicts. A copy of the tt low run at -9.3% carried on for 28 decisions
after the reset: 11 were ones (0.39), and 7 of the last 20 (0.35), against
0.30 from the .ac's charges with PHI0 and PHI1 alone (the null bench's
.ac, odd harmonics to the 15th). Its per-period steps at the latch input
were -12, -21 and -30 mV for PHI0 in a pattern that follows the chop
phase, and +35 to +43 mV for PHI1. The first eight decisions after the
reset had four ones, and each later group of eight two or three.

These runs are copies of the CI run's decks with only the code, the stop
time, the step cap or the saved nodes changed, run in ngspice by hand.

Fix
---

- The code search shares the whole-circuit runs' step cap
  (rcref::dco_frequencies), so a code reaches its target in the run that
  judges it. This also moves the wake bench's code nearer the null in its
  own run. The whole-circuit runs keep the 1 ns cap, because 0.5 ns costs
  about 40% more CPU time (prodtest-code-search.rst).
- The production test runs one drive period longer and counts the eight
  decisions after the one that the reset fixes.

With both, ``signoff sim signoff/rcref.toml prodtest --corner tt`` read
0.75 at +10.21% (code 672) and 0.375 at -9.93% (code 150). The margin at
the low code is one decision of eight. The density above the .ac's, and
the chop-phase pattern in the steps, are not explained yet.

In the clean-clone CI run at commit 77138a9 the test read 0.75 (+10.21%)
and 0.375 (-9.93%) at tt, 0.625 (+9.03%) and 0.25 (-10.04%) at ss, and
0.75 (+10.01%) and 0.25 (-10.17%) at ff. At ss the code search's point
for the high code landed 1% short of its target in the whole circuit.
