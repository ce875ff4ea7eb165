Real-number model
=================

rcref_model (models/rcref_model.sv) stands in for the analog cells of the
macro around the real rcref_ctrl. It has the macro's logic pins and no
others, runs in Icarus Verilog, and takes every parameter from a text file
that the model bench writes from block simulations at one corner. No
parameter comes from the transistor null, which the bench runs only to
compare.

Equations
---------

The logic's drv_d, chin_d and chout_d pass the driver's retiming
flip-flops, so the drive is high for n = 0 to 15, PHI0 for n = 7 to 22 and
PHI1 for n = 9 to 24. Chop moves chin and chout at n = 0, with the drive's
rising edge, every second period. smp clocks the latch at n = 31, and the
decision enters the logic at n = 2.

The drive v(dp) - v(dn) is a square wave of amplitude A (the supply),
high for the first half of the period T = 32 t_c, where t_c is the present
DCO cycle. With θ the drive phase, 2π over a period from the drive's rising
edge, the bridge's differential output is summed over the odd harmonics
to the 15th::

    v_d(θ) = A Σ_k 4/(πk) Im{H(k/T) e^{jkθ}},   k = 1, 3, ..., 15

where H is the bridge's response (v(ap) - v(an)) / (v(dp) - v(dn)) from the
open-chopper .ac, interpolated linearly in frequency. Over DCO cycle m of
the period, with the input chopper's edges late by the skew τ, vod changes
by::

    Δv_od(m) = s G (T/2π) ∫ v_d(θ) dθ  from θ_m + δ  to  θ_{m+1} + δ,
    θ_m = 2πm/32,  δ = 2πτ/T

with s = +1 when chin equals chout and -1 otherwise, plus a 32nd of the
offset per period. The integral is closed-form in the harmonics. vod is
held at zero while rst_int is high, and the latch gives dec = 1 when vod is
negative. The DCO runs at the table's frequency for the code on the banks
at each rising edge.

Over a steady period, Σ_m Δv_od(m) is the charge of the square-wave
demodulation, so the zero of the alternating references' charge at τ = 0
and no offset is the computed null of rcref::square_null. The model's tests
(tests/model.test) hold it there, and hold the null's move under a skew to
the phase sums of rcref::phase_sum.

Parameters
----------

The file holds one ``name value`` a line, ``#`` starts a comment, and the
model stops with $fatal on a missing file, a missing or garbled line, an
unknown name, a bridge table out of frequency order or a code without a
frequency. ``+model_params=PATH`` names it, and ``+model_force_hz=F`` holds
the DCO at F for the null runs.

.. list-table::
   :header-rows: 1

   * - Name
     - Meaning
     - Block run
   * - bridge_h F RE IM
     - Bridge response H at F (one line a point)
     - rcref::bridge_response, the null bench's open-chopper .ac of driver, bridge and chopper input (rcref::ac_null_deck), signed by v(dp) - v(dn) at its operating point
   * - gain
     - G, the rate of vod per volt of v(ap) - v(an), 1/s
     - Driver, integrator and latch with ap and an driven from vcm, ±2.5 mV a side for four periods each way, chin following chout (model_gain)
   * - offset
     - vod gained per drive period with no input, V
     - Driver, bridge with its inputs at vcm and integrator, every clock running with the references alternating, over eight periods at the computed null (model_offset)
   * - skew
     - Delay of the chopper clocks' edges after the bridge drive's, s
     - The same run: dp against chin and dn against chinb at the starts of periods 4 and 6, where chop moves chin in the drive's own cycle, mean of the four pairs
   * - drive
     - A, V
     - The corner's supply
   * - dco_hz CODE HZ
     - DCO frequency at every code
     - rcref_dco alone in two chained code sweeps (rcref::dco_chain) under the dco bench's options, at the spot codes of rcref::dco_spot_codes

The DCO table (rcref::dco_table) takes the period at code 0,0, adds the
change of every set bank bit measured alone, and adds terms in the
pairwise products of those changes within each bank and in the product of
the two banks' totals. Their three factors put codes 15,0, 0,63 and 15,63
on their measured periods. Five further codes are measured to check the
table and their worst error is printed.

Bench
-----

``signoff sim signoff/rcref.toml model --corner CORNER`` runs
benches/model.tcl. It runs the block simulations two at a time, writes
model.params into the run's folder, compiles the model with rtl/rcref_ctrl.sv
and benches/model_tb.sv, and runs the model once in lock mode and twice in
null mode.
The lock run loads code 512 in test mode, releases test, and runs 40 ms.
The decisions of its last 10 ms are the settled part. The null runs follow
the null bench, with the references forced to alternate and the DCO held at
0.98 and 1.02 times the computed null: the net change of vod over 16
periods at each, and the zero of the line through them. The bench then runs
the transistor null through rcref::null_ac and rcref::transistor_null, the
procedures of the null bench.

MODEL_TRIM sets the trim word of the lock run (default 0), and
MODEL_NO_NULL=1 leaves out the transistor null, for temperature sweeps
outside sign-off. ``make model-params`` writes tests/cases/model_tt.params
from a tt run without the transistor null.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - locked
     - 1 when every settled decision's frequency lies within ±0.2% of the settled frequency and away from codes 0 and 1023
   * - code_margin
     - Least distance of the settled codes from code 0 and code 1023
   * - lock_ms
     - From the release of test to the first decision after which every decision lies within ±0.2% of the settled frequency
   * - freq_mhz
     - Settled frequency, the mean of the table's frequency over the settled decisions
   * - null_diff_pct
     - Model null over the transistors' null, less 1, in %
   * - model_null_khz, transistor_null_khz, computed_khz
     - The two nulls, and the computed null of the bridge table
   * - gain_per_us, offset_mv, skew_ns
     - The parameters
   * - dco_table_error_pct
     - Worst error of the DCO table at the check codes

Results
-------

The figures below come from ``signoff sim signoff/rcref.toml model --corner
CORNER -j 2`` at commit 690b6f7. The integrator core is extracted and the
other blocks are on their schematics. CPU time is the user and system time
of the whole command, the ngspice runs included.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - locked
     - 1
     - 1
     - 1
   * - code_margin (codes)
     - 471
     - 490
     - 487
   * - freq_mhz
     - 16.451
     - 13.399
     - 20.888
   * - lock_ms
     - 1.16
     - 1.65
     - 0.14
   * - Model null (kHz)
     - 514.35
     - 419.06
     - 653.19
   * - Transistor null (kHz)
     - 515.37
     - 420.07
     - 654.50
   * - Computed null (kHz)
     - 514.04
     - 418.77
     - 652.77
   * - null_diff_pct
     - -0.198
     - -0.241
     - -0.201
   * - gain_per_us
     - 3.022
     - 2.395
     - 3.836
   * - offset_mv (a period)
     - -0.00479
     - -0.00352
     - -0.00243
   * - skew_ns
     - 0.014
     - 0.040
     - 0.016
   * - dco_table_error_pct
     - 0.036
     - 0.044
     - 0.026
   * - CPU (min)
     - 6.6
     - 6.6
     - 6.0

lock_ms lies under its 5 ms aim at every corner, with the loop's gear
multiplying its step by 16 for the first 2048 updates
(failures/loop-lock-time.rst). At ff code 512 already lies within 0.2% of
the lock. At tt the two transistor null transients took 41% of the bench's
CPU time, the DCO's two chained sweeps 26% and the offset and gain runs
23%.

The model null lies 0.20 to 0.24% below the transistors', and 0.06 to
0.07% above the computed null. The skew and offset are small: at 2.1 ns a
percent the skew moves the model null by 0.02% at most, and the offset,
against the charge's slope of about 1.2 mV a period a percent at tt, by
under 0.01%. The remainder is what the model leaves out: the OTA's finite
gain and nonlinearity, charge injection that depends on the bridge signal,
and parasitics outside the .ac.

Added skew
----------

A copy of the project at commit 690b6f7 with tests/cases/dr4_added_skew.patch
applied (150 fF on the gates of the chopper clock's output stage in
rcref_driver) was run with the same command at tt. The skew parameter read
0.2945 ns against 0.014 ns.

.. list-table::
   :header-rows: 1

   * - Null
     - Plain (kHz)
     - Added skew (kHz)
     - Move
   * - Model
     - 514.35
     - 514.96
     - +0.119%
   * - Transistors
     - 515.37
     - 516.20
     - +0.161%

null_diff_pct went from -0.198 to -0.240%, so the model follows about
three quarters of the transistors' move.
