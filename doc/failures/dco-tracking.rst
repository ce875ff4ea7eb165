DCO off the bridge at ss and ff
===============================

The ring ran at 1.003, 0.876 and 1.078 times 32 times the computed null at
code 8,32 at tt, ss and ff (clean-clone CI run at commit 78f6ec7), so its
range sat low at ss, and a die trimmed to 16 MHz at 27 C clamped at the top
code at ss and -40 C (dco-range-trim-point.rst). Its frequency at ss and
-40 C moved by about 44% a volt between 1.62 and 1.98 V.

Where the period went
---------------------

The figures below come from scratch copies of the DCO outside the project,
run alone at code 8,32 with the dco bench's options and the corner headers
that signoff writes (crossings as in crossed-corners.rst). The nulls are
those of the dco bench (514.039, 418.773 and 652.768 kHz at tt, ss and ff,
705.169 kHz at ss_rclow and 387.666 kHz at ff_rchigh).

.. list-table:: Frequency over 32 times the null, code 8,32
   :header-rows: 1

   * - Ring
     - tt
     - ss
     - ff
     - ss_rclow
     - ff_rchigh
   * - As built at 78f6ec7
     - 1.004
     - 0.876
     - 1.078
     - 0.881
     - 1.028
   * - The same R and C, sense and drivers replaced by an ideal threshold at half vdda with no delay or resistance
     - 1.513
     - 1.433
     - 1.601
     - 1.676
     - 1.368
   * - The same, with the fixed node capacitors as single plates
     - 1.514
     - 1.480
     - 1.548
     - 1.620
     - 1.413

Three causes were found.

- **The passives.** Even with ideal inverters the ring moved by -5.3% at ss
  and +5.8% at ff against tt. Every ring capacitor was made of 2 um MIM
  units, and the kit's MIM model adds an edge offset of 0.15 um that moves
  by 0.095 um with the capacitor corner. On a 2 um unit that is 8.8% of
  capacitance beyond the area's 11.5%, against 0.27% on the bridge's
  70.56 um plates. The ring's 0.35 um res_high_po also takes the kit's poly
  width offset of 0.011 um, which moves with the transistor corner, so it
  runs 3.4% low at ss and high at ff against 0.8% for the bridge's 1.41 um
  resistors. Plates for the node capacitors took the spread to -2.2% and
  +2.2%. 1.41 um ring resistors made it worse (-7.6% and +8.8%) through
  their larger poly capacitance, which moves by 19% with the corner.
- **The inverters.** The sense inverters (lvt pfet 1/1 um, standard nfet
  0.42/1 um) switched at 0.509, 0.492 and 0.524 of vdda at tt, ss and ff.
  Because every node crosses the same threshold going up and down, the
  threshold moves the period only at second order. Their delay does not:
  they cost 26% of the period at tt and 29% at ss, and the drivers (on
  resistance 4.4, 6.0 and 3.6 kohm for the stage 2 pfet, 5% to 9% of the
  stage resistor) another 10.5% and 14%. The sense's peak crowbar current
  was 5.5, 1.4 and 11 uA, which costs supply current but no delay.
- **Incomplete settling.** No node settles within a period. An ideal ring
  of three equal stages runs at 2.93 RC, against 4.16 RC for full swings,
  so each node starts its next swing short of the rail. A picosecond of
  inverter delay at each crossing then lengthens the period by 13.7 ps
  rather than 6 ps, and the inverters' variation with process, supply and
  temperature is magnified by 2.3.

With faster lvt chains and drivers of 1% on-resistance (without the MOS
capacitors below), the ring at 1.98 V ran 1.6% above tt at ss, and at
1.62 V 1.7% below tt at ff, while ss at its own 1.62 V ran 5.2% below. What
was left of the inverters was mostly the supply.

Fix
---

- Each sense inverter is lvt at 0.5 um, and drives a short chain (one
  inverter in stage 1, two in stages 2 and 3) into a standard-threshold
  driver of 1.5% to 2% of its stage resistor. The chains' pull-ups that
  are off while disabled are standard threshold at 0.35 um, and the lvt
  sense pfets of stages 2 and 3 sit under headers that en turns off,
  because lvt pull-ups there leaked 2.65 uA at ff and standard ones at
  0.15 um 0.55 uA.
- Each node carries an nfet to vss and a pfet to vdda, L = 3 um, as
  capacitors. Their inversion capacitance falls where the inverters slow
  down (a high threshold, a low supply, the cold), so they hold the ring on
  the bridge. Without them the fine steps were also less even.
- Stage 1 is stage 2 scaled by four, and a fine unit switches a third of
  its capacitor, so that n2 and n3 carry 16 units of fixed capacitance
  rather than 19 and the range is wider.
- The node capacitors stay 2 um units. Plates tracked the bridge better,
  but the ring's nodes then scaled differently at the capacitor corners,
  and the coarse step counted in fine codes became 37.8 at ss and 34.0 at
  ff, with a re-centre jump of 0.284% at ss (``signoff sim
  signoff/rcref.toml dco --corner ss`` at commit 56a65e3).
- The fine bank moves n1 by 21 units, and the fine steps grow by about 15%
  from fine 0 to fine 63. rcref_ctrl re-centres at fine 52 and below 12
  rather than 56 and below 8, so the two re-centre spans (16 to 52 and 11
  to 47) lie close together. With 56 and 8 the jump at ss was 0.174%.

Results
-------

.. list-table:: Present DCO
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - tracking_pct
     - 3.106
     - 0.831
     - 1.856
   * - range_margin_steps
     - 3.204
     - 1.299
     - 3.266
   * - Range, fastest over slowest code
     - 1.530
     - 1.579
     - 1.474
   * - Supply sensitivity at code 8,32, 1.62 to 1.98 V (% a volt)
     - 8.0
     - 12.9
     - 5.8
   * - Supply current at code 8,32 (uA)
     - 58.6
     - 39.9
     - 93.8

The figures come from ``signoff sim signoff/rcref.toml dco --corner
CORNER`` at commit b364123, and the supply sensitivity from the dco_supply
bench of ``make crossed`` on the same DCO. The crossed corners are in
crossed-corners.rst. The supply current is 22 uA above the earlier ring's
at tt, mostly the MOS capacitors' charge and the larger drivers.
