Production-test codes miss their offsets after the DCO's timed banks
====================================================================

In the clean-clone CI run after the DCO's bank switching was timed to the
ring, the production test reached +12.18% and -3.84% from 32 times the
computed null at tt and +17.63% and -9.46% at ff, against the 8 to 12%
that the bench demands, so it stopped with an error at both corners. At ss
it reached +10.44% and -9.99%.

Cause
-----

Two faults of the simulation, not of the ring, showed up together.

Each retimed bank gate is a small latch, a pass gate and a keeper that is
switched on when the window shuts. Its node held about 4 fF, so its charge
lay below ngspice's charge tolerance (chgtol = 1e-14 C) and the local
truncation error never limited the step there. In a step of 0.5 to 1 ns
across the window's closing edge the Newton solution could land in the
keeper's other state. The gate of an off switch then read 1.8 V, the bank
capacitor was pulled into the node, and the ring ran at the wrong code for
a while. A lone DCO at coarse 10 and fine 32 with the options left at
ngspice's defaults gave three-cycle frequencies from 15.15 to 16.36 MHz;
with gear, reltol = 1e-4 and trtol = 1 it gave 16.2135 MHz with a spread of
0.01%. The kit's own latch (sky130_fd_sc_hd__dlxtp_1) in place of the
keeper flipped the same way, and gear at reltol = 2e-3 flipped it too.

The ring's stage drivers switch within one step of their sense node
crossing its threshold, so every edge is late or early by up to a time
step. The lone DCO with the whole-circuit options (reltol = 2e-3, bypass,
KLU) read 16.55 MHz with a cycle-to-cycle spread of 0.7% at a 1 ns step,
16.20 MHz and 0.3% at 0.5 ns, and 16.18 MHz and 0.01% at 0.3 ns, against
16.19 MHz under gear at reltol = 1e-5. At the 10 ns cap that the
whole-circuit runs used, the code search's sweep was not even monotonic.

Fix
---

- Every retimed bank gate carries a 20 fF MIM hold capacitor. Its charge
  is then above the tolerance. Four lone-DCO runs of 2.5 us at 1 ns steps
  (trapezoidal at reltol = 1e-3, trapezoidal at 2e-3 with and without
  bypass, gear at 2e-3) flipped no keeper. The ring moved by +0.004% at
  coarse 10, fine 32. A lower charge tolerance alone (chgtol = 1e-17 or
  1e-18, no hold capacitors) still flipped keepers in two of five such
  runs, under gear and under trapezoidal integration without bypass.
- The code search (rcref::dco_search) runs under the whole-circuit options
  with the step capped at 0.5 ns.
- The whole-circuit runs cap the step at 1 ns instead of 10 ns.

With the same codes (861 and 488) at tt, the production test reached:

.. list-table::
   :header-rows: 1

   * - Whole-circuit step cap
     - High offset
     - Low offset
     - CPU minutes
   * - 10 ns
     - +10.88%
     - -8.57%
     - 26.2
   * - 1 ns
     - +10.21%
     - -9.76%
     - 24.9
   * - 0.5 ns
     - +9.68%
     - -10.00%
     - 34.7

The means were 0.75 and 0.375 in each run (``signoff sim
signoff/rcref.toml prodtest --corner tt`` on copies with the cap set, CPU
minutes as user time of the whole command, with other simulations running
on the machine).

The search later moved to the whole-circuit runs' 1 ns cap, so that a
code reaches its target in the run that uses it
(prodtest-low-code.rst).
