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
     - c,52 and c + 1,16 for c = 0 to 14, c,11 and c - 1,47 for c = 1 to 15
   * - Midscale
     - 8,32
   * - Fine sweep
     - every fine code at the coarse code whose mean fine step is largest

The period 1 us after enable and the disabled current are no longer read here, because the wake and disabled_current benches give both.

Chaining was checked on 17 neighbouring fine codes at coarse code 15 at tt against restarted runs of the same codes at reltol = 1e-5 with a 0.05 ns step cap. Reading the cycle that starts at the first rising edge of n2 after a change put single fine steps off by up to 200%, which is how the blend was found. Reading from the second edge, the fine steps differed from the reference by 2.8% rms and 6.0% at most over one cycle, and by 4.1% rms over two. Restarted runs under the bench's options differed by 4.0% rms and 6.1% at most, and without bypass and KLU by 5.8% rms and 13% at most. The chained periods run 0.04 to 0.07% longer than the restarted ones for every code alike, which the ratios that the rows use do not see. Loosening reltol to 2e-4 saved 18% of the iterations and doubled the step error (8.7% rms), so it was left at 1e-4.

Range against the lock points
-----------------------------

Before the sweeps the bench runs the null bench's .ac of driver, bridge and integrator input (rcref::ac_null_deck) twice at once, at the corner and at 27 C with the corner's process, supply and resistor and capacitor corners. The 27 C deck has ``.temp 27`` after the header, which overrides the header's own ``.temp``, whereas ``.options temp=27`` in the same place is ignored. Each deck holds a res_high_po probe (w = 1.41, l = 137.5) at 1 V. The probe's resistance at the corner over that at 27 C must come within 2% of its change of the kit's ratio for the resistor body (tc1 = 0.514e-3 and tc2 = 1.22e-6 about 30 C), or the bench fails. The head resistance, under 1% of the probe, has no temperature coefficient and makes up the difference.

Three nulls come from each table: the alternating null of rcref::square_null and the nulls with PHI0 alone and PHI1 alone (rcref::reference_null). A single reference delayed by φ from the quarter-period centre gives a charge proportional to the sum over odd k up to 15 of Re{H(kf) j^k exp(jkφ)}/k², with φ = -π/16 for PHI0 and +π/16 for PHI1. The mean of the two sums is the alternating sum. The loop locks at the PHI0 null with a bitstream density of 0 and at the PHI1 null with a density of 1, so the trim reaches 32 times the PHI0 null to 32 times the PHI1 null at 27 C.

The lock points (rcref::lock_points) are the frequencies that the DCO must reach at the corner.

.. list-table::
   :header-rows: 1

   * - Lock point
     - Frequency
   * - Production test, low
     - 0.9 times 32 times the alternating null at the corner
   * - Production test, high
     - 1.1 times 32 times the alternating null at the corner
   * - Trim target
     - 16 MHz times the alternating null at the corner over that at 27 C, where 16 MHz lies inside the trim's window at 27 C

range_margin_steps (rcref::range_margin_steps) is the least distance of the lock points from the ends of the range. It is counted in the coarse step at that end, f(1,0) - f(0,0) at the bottom and f(15,63) - f(14,63) at the top, and is negative for a point outside the range. The procedure fails if any code of the sweep lies outside f(0,0) to f(15,63).

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - tracking_pct
     - f(8,32) over 32 times the alternating null at the corner, less 1, in %
   * - range_margin_steps
     - Least distance of the lock points from the ends of the range, in coarse steps
   * - lock_low_mhz, lock_high_mhz, lock_trim_mhz
     - The lock points. lock_trim_mhz is printed only where 16 MHz is trimmable
   * - trimmable
     - 1 where 16 MHz lies inside the trim's window at 27 C, else 0
   * - trim_nearest_mhz
     - 16 MHz, or the nearer end of the trim's window at 27 C
   * - null_khz, null_phi0_khz, null_phi1_khz
     - Alternating, PHI0 and PHI1 nulls at the corner, and with the suffix _27c at 27 C
   * - window_phi0_ratio, window_phi1_ratio
     - The PHI0 and PHI1 nulls over the alternating null, at the corner and with the suffix _27c at 27 C
   * - probe_ratio_27c
     - The probe's resistance at the corner over that at 27 C

The figures below come from ``signoff sim signoff/rcref.toml dco --corner CORNER`` at commit eda1c0c, on the present DCO.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Range (MHz)
     - 13.210 to 21.365
     - 9.407 to 15.201
     - 18.064 to 29.006
   * - Alternating null, corner and 27 C (kHz)
     - 514.039, 514.039
     - 418.773, 406.866
     - 652.768, 674.486
   * - Window ratios, PHI0 and PHI1
     - 0.7854, 1.2880
     - 0.7855, 1.2877
     - 0.7852, 1.2884
   * - Trim's window at 27 C (MHz)
     - 12.92 to 21.19
     - 10.23 to 16.77
     - 16.95 to 27.81
   * - Lock points (MHz)
     - 14.804, 18.094, 16.000
     - 12.061, 14.741, 16.468
     - 18.800, 22.977
   * - trim_nearest_mhz
     - 16.000
     - 16.000
     - 16.947
   * - tracking_pct
     - 0.349
     - -12.380
     - 7.778
   * - range_margin_steps
     - 4.211
     - -2.279
     - 1.791
   * - probe_ratio_27c (kit body ratio)
     - 1.00000 (1.00000)
     - 0.97168 (0.97149)
     - 1.03330 (1.03354)

The window ratios at 27 C equal those at the corner to four digits. At ss the trim target carried to -40 C lies above the fastest code, and dco_range_margin is missed (failure note "DCO range short of the trim target at ss"). At ff 16 MHz lies below the trim's window at 27 C, so only the production test's points count there.

Ring nodes in dco_glitch
------------------------

The dco_glitch bench saves n1, n2 and n3 in every run, from the disabled state through enable and the code change. node_min_v is the lowest voltage on any of them over every run, and node_max_over_v the highest less vdda. A third change, from 7,63 to 7,0 at the same twelve phases, switches in every fine unit at once as the first change after enable. Every run also saves the switched plate of every bank capacitor, and plate_min_v is the lowest voltage on any of them. fine_in_node_min_v is the lowest node voltage of that change alone, and cycle_ratio counts its cycles against the same settled period. The 36 changes are dealt alternately to two processes.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ff
   * - cycle_ratio
     - 0.9995
     - 0.9980
   * - node_min_v (V)
     - -0.6934
     - -0.7494
   * - node_max_over_v (V)
     - 0.0232
     - 0.0331
   * - fine_in_node_min_v (V)
     - -0.6663
     - -0.7285
   * - CPU (min)
     - 3.3
     - 3.0

These come from ``signoff sim signoff/rcref.toml dco_glitch --corner CORNER`` at commit eda1c0c. The lowest point is on n1 in every change that takes the fine field from 63 to 0, the change to 8,0 included, while n2 and n3 stay above 0.06 V. dco_node_min is missed at both corners (failure note "Ring node n1 kicked below ground by the fine bank"). The bench took 2.3 CPU minutes at tt with the two changes of commit 393bf7f.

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
   * - The same at commit 393bf7f, on the shared machine
     - 157
     - 12.1
     - 6.9
     - tt
   * - The two .ac runs of the lock points added ahead of the sweeps, commit eda1c0c
     - 157
     - 11.5
     - 6.5
     - tt
   * - The same
     - 157
     - 12.0
     - 6.9
     - ss
   * - The same
     - 157
     - 9.9
     - 5.3
     - ff

The two .ac runs of the lock points take 2 to 3 CPU seconds each, so the two runs at tt differ by the machine's load alone. Running them beside the first chained sweep would save about 3 s of wall time and put four processes on the machine at once, so they run ahead of it.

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

Present DCO
-----------

The DCO as rebuilt (stage 1 scaled by four, MOS capacitors on every node,
banks held closed while disabled, code sampled while every window is shut)
read the figures below (``signoff sim signoff/rcref.toml dco --corner
CORNER`` and the same for dco_glitch, at commit b364123). Every row of both
benches is met at every corner. Its tracking, range margin, range and
supply current are in failures/dco-tracking.rst.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Least fine span (coarse steps)
     - 1.7425
     - 1.7203
     - 1.7636
   * - Largest fine step (%)
     - 0.0990
     - 0.1063
     - 0.0936
   * - Re-centre jump (%)
     - 0.0927
     - 0.1535
     - 0.0530
   * - Mid code frequency (MHz)
     - 16.960
     - 13.512
     - 21.276
   * - dco_glitch cycle_ratio
     - 0.9972
     - 0.9985
     - 0.9969
   * - dco_glitch node_min_v (V)
     - 0.2201
     - 0.1634
     - 0.2703
   * - dco_glitch node_max_over_v (V)
     - 0.0001
     - 0.0001
     - 0.0001
   * - dco_glitch plate_min_v (V)
     - -0.1189
     - -0.1202
     - -0.1257

At ff no die can be trimmed to 16 MHz: the 27 C null needs 0.742 times
itself, under the window's 0.785, and the trim reaches 16.947 MHz at best
(trim_nearest_mhz). The dco bench took 28.1, 29.2 and 27.5 CPU minutes at
tt, ss and ff in a clean-clone run of .ci/run at commit 153da2e with every
bench at once (its .cpu files; that run was stopped before it finished),
against 11.5 to 12.0 for the DCO before the rebuild (at commit eda1c0c,
with less load on the machine). More of the DCO now switches in every
cycle: each bank gate's pass gate and keeper at both edges of its window,
and the code's sampling gates at the sample pulse. The share of each in
the CPU time was not measured.
