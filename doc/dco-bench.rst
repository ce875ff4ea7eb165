DCO code sweep bench
====================

The dco bench (benches/dco.tcl) runs rcref_dco alone as it sits on the macro: enable through a kit buffer, each code pin through 1 kohm, and a kit buffer with 20 fF on clk. Gear integration is used with reltol = 1e-4, trtol = 1, device bypass, KLU and the step capped at 0.25 ns (see the failure note on DCO bench period scatter). The codes of a sweep run one after another in a single transient. A code sequencer (benches/cosim/dco_sequence.sv, in d_cosim) reads a table of codes and drives the code pins through dac bridges, moving to the next code at every third rising edge of clk after a lead-in on the first code. It toggles a step output with each move and raises done after the last code, which stops the run. rcref::dco_chain splits the codes of a sweep over two such runs that go at once, alternate codes to each.

The first cycle of n2 after a change blends the two codes, because each node takes the new code in its own window. Each code's period is therefore read on the cycle of n2 that starts at the second rising edge after its change, and the supply current is averaged over the same cycle. rcref::chain_windows finds the windows from the step output's edges and fails if a window runs into the next change. The table shows which codes are read.

.. list-table::
   :header-rows: 1

   * - Group
     - Codes
   * - Ends
     - c,0 and c,63 for c = 0 to 15
   * - Re-centre
     - c,56 and c + 1,20 for c = 0 to 14, c,7 and c - 1,43 for c = 1 to 15
   * - Midscale
     - 8,32
   * - Fine sweep
     - every fine code at the coarse code whose mean fine step is largest

The period 1 us after enable and the disabled current are no longer read here, because the wake and disabled_current benches give both.

Chaining was checked on 17 neighbouring fine codes at coarse code 15 at tt against restarted runs of the same codes at reltol = 1e-5 with a 0.05 ns step cap. Reading the cycle that starts at the first rising edge of n2 after a change put single fine steps off by up to 200%, which is how the blend was found. Reading from the second edge, the fine steps differed from the reference by 2.8% rms and 6.0% at most over one cycle, and by 4.1% rms over two. Restarted runs under the bench's options differed by 4.0% rms and 6.1% at most, and without bypass and KLU by 5.8% rms and 13% at most. The chained periods run 0.04 to 0.07% longer than the restarted ones for every code alike, which the ratios that the rows use do not see. Loosening reltol to 2e-4 saved 18% of the iterations and doubled the step error (8.7% rms), so it was left at 1e-4.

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
   * - Codes chained in two runs, one cycle after a settling cycle, bypass and KLU
     - 157
     - 15.7
     - 9.0
     - tt
   * - The same
     - 157
     - 17.4
     - 9.5
     - ss
   * - The same
     - 157
     - 14.3
     - 7.7
     - ff
   * - The same, in the clean-clone CI run at commit 5028ef8 with every corner at once
     - 157
     - 19.1
     - not timed
     - tt
   * - The same
     - 157
     - 20.4
     - not timed
     - ss
   * - The same
     - 157
     - 18.5
     - not timed
     - ff

The chained bench's run at tt shared the machine with two other benches. The sweep had got dearer for two reasons. The re-centre codes add 60 transients, and the DCO with bank retiming costs 2.2 times the CPU of the old one for each code (four codes of the fine sweep at tt: 31 s against 14 s). Most of that is the window gates, whose edges cut the time step twice a cycle each, and the keepers on the bank gates added half as much again at ff.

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

The chained bench (``signoff sim signoff/rcref.toml dco --corner CORNER``) read the figures below, against the restarted bench in the clean-clone CI run at commit fdef09c. It no longer prints the disabled current.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least fine span, restarted and chained
     - Largest fine step (%), restarted and chained
     - Re-centre jump (%), restarted and chained
   * - tt
     - 1.7802, 1.7797
     - 0.1257, 0.1229
     - 0.0888, 0.0895
   * - ss
     - 1.7609, 1.7607
     - 0.1141, 0.1174
     - 0.1349, 0.1348
   * - ff
     - 1.7953, 1.7968
     - 0.1134, 0.1200
     - 0.0871, 0.0887
