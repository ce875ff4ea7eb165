DCO code sweep bench
====================

The dco bench (benches/dco.tcl) runs rcref_dco alone as it sits on the macro: enable through a kit buffer, each code pin from a source through 1 kohm, and a kit buffer with 20 fF on clk. Every code is a transient of its own from enable, with gear integration, reltol = 1e-4, trtol = 1 and the step capped at 0.25 ns (see the failure note on DCO bench period scatter). The period is read on the rising edges of n2 from the second edge on, and the supply current is averaged over the same cycles. The decks come from the bench package (rcref::dco_deck, rcref::dco_code), and rcref::spice_runs runs each group of codes as two ngspice processes at once, alternate codes to each, so that each process steps through codes of similar period.

.. list-table::
   :header-rows: 1

   * - Group
     - Codes
     - Cycles
   * - Ends
     - c,0 and c,63 for c = 0 to 15
     - 1
   * - Re-centre
     - c,56 and c + 1,20 for c = 0 to 14, c,7 and c - 1,43 for c = 1 to 15
     - 1
   * - Mid code
     - 8,32, with the period 1 us after enable and the disabled current
     - 2
   * - Fine sweep
     - every fine code at the coarse code whose mean fine step is largest
     - 2

A transient stops 0.4 periods after its last edge of n2, with 6% margin on the period of the code before it, which leaves room for clk, a sixth of a period behind n2. The stop moved there from 0.7 periods with 10% margin together with the hold capacitors on the bank gates, and the two moved the least fine span by 0.1%, the largest fine step from 0.1350% to 0.136% and the re-centre jump by 0.3% at tt (ci-time.rst). Stopping 0.7 periods after instead of 1.5 periods, with 20% margin, had left every printed figure unchanged at tt. Reading one cycle instead of two moved the least fine span by 0.13% and the re-centre jump by 0.04% at tt, but the largest fine step by 2.5%, so the fine sweep keeps two cycles.

CPU
---

The figures below come from ``signoff sim signoff/rcref.toml dco`` at the corner named, timed with the shell's ``time`` (user time of every process).

.. list-table::
   :header-rows: 1

   * - Bench and DCO
     - Codes
     - CPU (min)
     - Wall (min)
     - Corner
   * - One process, edges 2 to 4 for every code, stop 1.5 periods after with 20% margin, DCO without bank retiming
     - 97
     - 6.6
     - 6.6
     - tt
   * - Two processes, the same measurement, DCO with bank retiming (pass gates, no keepers)
     - 157
     - 25.4
     - 13.2
     - tt
   * - The same with the earlier stop
     - 157
     - 18.5
     - 9.6
     - tt
   * - One cycle on the ends and re-centre codes, pass gates without keepers
     - 157
     - 18.6
     - 9.6
     - ss
   * - The same
     - 157
     - 16.8
     - 8.9
     - ff
   * - The same with switched keepers on the bank gates, fine bank on the stage 1 tap
     - 157
     - 28.5
     - 14.8
     - ff
   * - Stage 1 scaled from stage 2, fine bank on n1, banks of identical units, 19.5 um resistor segments
     - 157
     - 31.3
     - 16.3
     - tt
   * - The same
     - 157
     - 33.1
     - 17.1
     - ss
   * - The same
     - 157
     - 28.3
     - 14.9
     - ff
   * - The present bench and DCO (17.4 um segments), in the clean-clone CI run at commit 9fb6908 with every corner at once
     - 157
     - 34.9
     - not timed
     - tt
   * - The same
     - 157
     - 37.4
     - not timed
     - ss
   * - The same
     - 157
     - 34.2
     - not timed
     - ff

The sweep got dearer for two reasons. The re-centre codes add 60 transients, and the DCO with bank retiming costs 2.2 times the CPU of the old one for each code (four codes of the fine sweep at tt: 31 s against 14 s). Most of that is the window gates, whose edges cut the time step twice a cycle each, and the keepers on the bank gates added half as much again at ff.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Old bench, old DCO, tt
     - Present bench, tapped fine bank, ff
     - Identical units, 19.5 um segments, ff
     - Present bench and DCO, ff
   * - Least fine span (coarse steps)
     - 1.8652
     - 1.8746
     - 1.7969
     - 1.7953
   * - Largest fine step (%)
     - 0.1372
     - 0.1445
     - 0.1175
     - 0.1134
   * - Re-centre jump (%)
     - not measured
     - 0.693
     - 0.0824
     - 0.0871
   * - Mid code frequency (MHz)
     - 15.252
     - 19.673
     - 20.615
     - 22.510
   * - Supply current at mid code (uA)
     - 37.36
     - 56.31
     - 48.85
     - 52.50
   * - Disabled current (nA)
     - 0.567
     - 114.8
     - 115.3
     - 115.3

At tt the pass-gate DCO without keepers gave a least fine span of 1.8507, a largest fine step of 0.1338%, a re-centre jump of 0.549% and a settled period 0.5% longer than the old DCO at codes 7,63 and 8,0 (dco_glitch bench, tt). The old DCO's largest fine step at ff was 0.1448% (clean-clone sign-off run). The present DCO's column comes from the clean-clone CI run at commit 9fb6908, and the resistor change behind it is in failures/dco-range-at-ss.rst.
