Loop logic
==========

rcref_ctrl (rtl/rcref_ctrl.sv) is the macro's logic. It runs on the DCO
clock alone and holds the drive-period counter, the drive, chopper and
sampling timing, run and wake, the synchronisers, the decision register and
the loop integrator that sets the DCO's code. Every output comes from a
flip-flop except ana_en, which is en OR run.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 8 8 70

   * - Port
     - Dir
     - Bits
     - Function
   * - clk
     - in
     - 1
     - DCO clock, stopped while ana_en is low
   * - rst_n
     - in
     - 1
     - Reset, asynchronous assert and synchronised release
   * - en
     - in
     - 1
     - Runs the reference. Low parks the logic at n = 16 and stops the ring
   * - trim
     - in
     - 8
     - Two's complement offset of the target density, mu_t = (128 + trim)/256
   * - test
     - in
     - 1
     - Freezes the code and resets the integrator for one period
   * - load, code_in
     - in
     - 1, 10
     - In test mode a rising load takes code_in as {coarse, fine}
   * - force_alt
     - in
     - 1
     - In test mode the reference alternates every period
   * - dec
     - in
     - 1
     - Latch decision, 1 when the frequency is above the lock point
   * - ana_en
     - out
     - 1
     - Enables the ring and the analog blocks
   * - drv_d, chin_d, chout_d
     - out
     - 1 each
     - Bridge drive and chopper clocks, two counts early for the retiming
       flip-flops in rcref_driver
   * - smp
     - out
     - 1
     - Latch strobe, high for n = 31
   * - rst_int
     - out
     - 1
     - Integrator reset, high for one whole period
   * - coarse, fine
     - out
     - 4, 6
     - DCO bank codes
   * - bit_out, bit_strobe
     - out
     - 1, 1
     - The period's decision, and a strobe one cycle wide with each decision
   * - code_out
     - out
     - 10
     - Present code, {coarse, fine}

Drive period
------------

A drive period is 32 DCO cycles, n = 0 to 31. The table gives the edge on
which each register changes, named by the count that the edge leaves.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Edge leaving
     - Action
   * - n = 1
     - bit_out takes dec, bit_strobe rises
   * - n = 2
     - Loop update
   * - n = 3
     - Reference for the period: the decision, or alternating under force_alt
   * - n = 15
     - run clears once the synchronised en is low, which parks the logic
   * - n = 16
     - trim loads when its last two synchronised samples agree
   * - n = 29
     - chop toggles every second period, so that chin and chout move with the
       drive's rising edge at n = 0
   * - n = 31
     - rst_int follows a pending reset request

Loop integrator
---------------

The code is held as separate coarse and fine fields with an 11-bit fraction
of a fine code below fine. Each update adds K (mu_t - bit), which is
(128 + trim) - 256 bit in units of 1/2048 of a fine code, so K is 1/8 of a
fine code and the step at trim 0 is 1/16 of a fine code. When the sum
reaches fine 52, coarse steps up and fine drops by 36, and below fine 12
coarse steps down and fine rises by 36. The code clamps at 0,0 and 15,63.
Reset sets 8,32.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Constant
     - Value
     - Use
   * - FINE_HIGH
     - 52
     - Fine value at which coarse steps up
   * - FINE_LOW
     - 12
     - Coarse steps down below this fine value
   * - FINE_SHIFT
     - 36
     - Fine codes exchanged for one coarse code
   * - GEAR_UPDATES
     - 2048
     - Updates in the high gear
   * - WAKE_PERIODS
     - 4
     - Periods the loop holds after a wake

The loop is first order. With the bitstream density moving about 0.0021 a
fine code near the null, its time constant is about 4000 drive periods
(8 ms), so a lock from code 512 took 15.9 ms to come within ±0.2%. A
two-step gear multiplies the step by 16 for the first 2048 updates after
reset, after test mode and after a new trim is loaded, and then returns to
K. A high-gear step moves the code by at most two fine codes. Parking at a
disable ends the high gear, so that a wake resumes at K and holds the kept
code.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Die
     - Lock at K alone, ms
     - Lock with the gear, ms
   * - Typical
     - 15.9
     - 1.1
   * - DCO 12.4% slow against its bridge
     - 38.6
     - 2.9
   * - DCO 7.8% fast against its bridge
     - 36.8
     - 3.0

The lock times are from code 512 at trim 0 to the last period outside ±0.2%
of the frequency settled after 25000 periods. They were taken on the model
with tests/cases/model_tt.params (written by ``make model-params`` at
3d03364), and on copies of it with every DCO frequency scaled by 0.876 and
1.078.

The model bench's own lock run, with the blocks on their schematics
(``MODEL_NO_NULL=1 signoff sim signoff/rcref.toml model --corner CORNER``
at ff1c4a3), gave lock_ms of 1.17, 1.66 and 0.14 ms at tt, ss and ff with
the gear, against 12.59, 21.04 and 0.14 ms at K alone (Real-number model,
section Results).

Trim
----

trim reaches the loop through a two-stage synchroniser (trim_meta, trim_s)
and a third register (trim_last) that holds the previous synchronised
sample. On the edge leaving n = 16, trim_q loads trim_s when trim_s equals
trim_last, so a word is taken only after it has been steady for two
cycles, and a word that changes on every cycle is never taken. The update
at n = 2 reads trim_q 18 cycles after any load, far outside the adder's
settling window. The load is also gated by run, because the edge after run
clears can be a short one. A new trim reaches the loop within two drive
periods.

A trim step moves mu_t by 1/256. The density moves about 0.021 for each 1%
of frequency near the null, so a trim step is about 0.19%. In the logic
bench's run at 13d9848, trim -33 moved the settled frequency from 16.452 to
15.436 MHz and trim +20 to 17.103 MHz.

Logic bench
-----------

The logic bench (benches/logic.tcl) compiles the RTL with the model and
runs benches/logic_tb.sv three times and the reset test
benches/logic_reset_tb.sv once, two runs at a time, in Icarus. The model
reads tests/cases/model_tt.params, and the two clamp runs read copies of it
with every DCO frequency scaled. logic.failures is the sum of the three
runs' failures and logic.unknown_outputs the number of rcref_ctrl output
bits ever unknown in the reset test. A compile error, a $fatal, a crash, or
a count that is missing, repeated or garbled fails the bench.

The density checks use the loop's own balance. Over a window of W updates
at K, the ones plus 8 times the code's change equal mu_t W to within 8, so
over 1024 periods the estimate must lie within 0.01 of mu_t.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Case
     - Checks
   * - Lock
     - From code 512 at trim 0: density within 0.01 of mu_t over the last
       1024 of 4000 periods, no code at a clamp, code within ±2 over 256
       periods
   * - Trim
     - trim -33, +20 and back to 0, each over 4000 periods: the same
       checks, and the frequency more than 3% below and 2% above that at
       trim 0
   * - Test mode
     - rst_int high for exactly 32 cycles after entry, code frozen over 16
       periods, loads of code_in taken and held, at two coarse codes above
       the lock at least 15 ones in 16 periods under force_alt and 17 to 29
       ones in 32 without it, at two coarse codes below at most one
   * - Strobe
     - In test mode and in running, bit_strobe one cycle wide every 32
       cycles, bit_out changing only with it
   * - Disable and wake
     - en falls at n = 0, 5 and so on to 30: the clock stops after exactly
       16 - n edges (n up to 13) or 48 - n, the code moves by at most one
       step, nothing changes for 20 us, the code is held over the four-period
       hold and stays within ±2 over the next eight
   * - Trim near the update
     - trim toggled between 127 and -128 on every edge from n = 0 to 4 for
       1200 periods, and 0 elsewhere: density within 0.01 of 0.5. trim
       changed on every edge for 64 periods, then -33: the lock checks
   * - Clamps
     - DCO at 0.8 times with trim 127, and at 1.25 times with trim -128: the
       code reaches 15,63 and 0,0, holds there over the last 512 of 3000
       periods and never leaves
   * - Every period
     - code_out and bit_out known at the strobe, and the code moves by at
       most one fine position a period (two in the high gear), counting a
       re-centre as no move

The reset test runs rcref_ctrl alone. Every input but en is unknown while
rst_n is low, en toggles, and the clock is unknown or free with runt pulses
down to 0.77 ns. After each release the clock follows ana_en as the ring
does and every input changes at random. It applies 302 resets of random
length at random moments and reads the outputs at every change and every
5 ns from the first reset on. An unknown is read again 1 ps later, so that
the order of events within a time step does not count.

Results
-------

``signoff sim signoff/rcref.toml logic --corner tt`` at 13d9848 met both rows.
The main run made 134809 checks without a failure, each clamp run reached
its end within 224 periods and held it, and the reset test saw no unknown
output over its 302 resets. The whole bench took 42 s. A copy with
tests/cases/fault_trim_sign.patch applied counted 92 failures.
