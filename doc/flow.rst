Loop logic flow
===============

rcref_ctrl is placed and routed by the kit's stock OpenROAD flow (ORFS) on
sky130hd. ``make flow``, part of ``make all``, runs flow/run.sh, which calls
the flow's own Makefile with flow/config.mk and keeps every result, log,
report and object under build/flow. The script clears build/flow first, so
each run starts from the RTL. flow/rcref_ctrl.sdc is read by the flow and
again by the benches.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - Synthesis front end
     - slang
     - SystemVerilog source
   * - Slow corner
     - ss_n40C_1v60
     - nearest Liberty to the locked ss corner (1.62 V, -40 C)
   * - Fast corner
     - ff_100C_1v95
     - nearest Liberty to the locked ff corner (1.98 V, 85 C)
   * - Clock period
     - 25 ns
     - above the fastest DCO code at the fast corner
   * - Derate
     - 0.95 early, 1.05 late
     - on cells and nets, data and clock, set in the SDC
   * - Hold margin
     - 0.1 ns
     - both corners are repaired in one session
   * - Clock tree buffers
     - clkbuf_2, clkbuf_4
     - the tree builder's own clkbuf_16 cost 12.8 uA at the DCO rate
   * - Utilisation, placement density
     - 35%, 0.55
     -
   * - Threads
     - 1
     - least CPU time in CI

Constraints
-----------

Every input is driven like the DCO's clock buffer (sky130_fd_sc_hd__buf_2),
and every output carries 20 fF for a pin and a wire across the macro.

.. list-table::
   :header-rows: 1

   * - Ports
     - Delay
     - Reason
   * - drv_d, chin_d, chout_d, smp (output, max)
     - 2.0 ns
     - dfxtp_1 setup under 1.2 ns at ss, and the driver's clock up to 0.8 ns
       ahead of the clock at rcref_ctrl's pin
   * - drv_d, chin_d, chout_d, smp (output, min)
     - -0.5 ns
     - dfxtp_1 hold under 0.05 ns, and the driver's clock up to 0.45 ns
       behind
   * - dec (input, max)
     - 22 ns
     - latch resolution under 20 ns, and smp's clock tree and
       clock-to-output under 2 ns
   * - dec (input, min)
     - 0
     - no credit for the latch or for smp's own delay
   * - rst_n, en, test, load, force_alt, code_in, trim (input, max)
     - 6.25 ns
     - a quarter period bounds their wires and leaves en its path through
       to ana_en
   * - rst_n, en, test, load, force_alt, code_in, trim (hold)
     - none
     - they pass two-stage synchronisers, or are held while load or trim
       is synchronised
   * - ana_en, rst_int, coarse, fine, bit_out, bit_strobe, code_out
     - 12.5 ns max, 0 min
     - analog controls and macro outputs, sampled at most once a drive
       period

drv_d, chin_d and chout_d enter the dfxtp_1 retiming flip-flops of
rcref_driver, which sit on the same DCO clock net as rcref_ctrl's clk pin
and take the data one cycle later. The output delays cover those
flip-flops' setup and hold, so the skew between the bridge drive and the
chopper clocks comes from the retiming flip-flops and the driver alone,
which the driver bench holds to 0.3 ns. smp clocks the latch directly,
without a retiming flip-flop, and is held to the same window.

dec changes once a drive period, after smp rises at n = 31, and bit_q takes
it at the edge that ends n = 1, three DCO cycles later. The SDC checks it
within one cycle, which needs no multicycle exception and still leaves
about 2 ns of slack at the slow corner.

Timing and violations
---------------------

The command bench ``flow`` (benches/flow.tcl) reads 6_final.odb and the
detailed router's report 5_route_drc.rpt from build/flow. For each corner it
starts one OpenROAD session with that corner's Liberty alone, extracts the
routed parasitics with OpenRCX and the platform's rules, and reads the SDC.
check_setup must print nothing, so every register is clocked and every
endpoint constrained. The bench prints the worse corner's worst slack of
the max checks (setup, recovery, outputs) as setup_slack_ns and of the min
checks (hold, removal) as hold_slack_ns. violations is the number of
entries in the router's report, which is empty after a clean route, plus
the net violations that check_antennas finds in the slow session. A missing
file, a line that the parser does not know or a session that stops before
its last line fails the bench.

Logic current
-------------

enabled_current adds the routed logic's current (logic_ua) to the analog
current on transistors (analog_ua). Its transient measures the DCO period
over 100 cycles from 6 us (period_ns). The routed netlist then runs in
Icarus at that period with the kit's cell models (build/ctrl_power.vvp,
built by make from tests/ctrl_power_tb.sv) and dumps every net over 64
drive periods, once the loop's gear has dropped to K after its first 2048
updates. OpenROAD reads that VCD with the tt Liberty
(tt_025C_1v80), the routed parasitics and the clock at the measured period,
and logic_ua is its total power over 1.8 V. total_ua is the sum of the two.

The workload is rcref_ctrl with en high and trim at 0, fed the decisions of
a locked loop. A first-order modulator in the testbench draws each decision
at smp, with a density of 0.5 at the lock point and 0.0019 more per fine
code (0.019 per 1% of frequency at 0.1% a fine step). The lock point is
320.3 on the scale coarse × 36 + fine, near the reset code, so the loop
holds lock from its first update, and the testbench fails if the code
leaves 2 codes of it. The bench names this source in a comment line of its
output. The cell models' flip-flops take 1 ns and their gates none, so the
zero-delay clock tree cannot race a flip-flop. The toggle counts therefore
hold no glitches.

disabled_current at ff also prints logic_leakage_ua, the routed logic's
leakage, apart from the analog current. The kit serves no Liberty at 1.98 V
and 85 C. The nearest is ff_100C_1v95 (1.95 V, 100 C), whose leakage power
is divided by 1.95 V. It errs high, because 100 C leaks more than 85 C.

Results
-------

The flow was run by ``make all`` at commit 9f089db, which holds the trim
port and the loop's two-step gear. Each figure below comes from ``signoff
sim signoff/rcref.toml BENCH --corner CORNER`` on that build, for the bench
and corner named.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Bench and corner
     - Limit
   * - setup_slack_ns
     - 1.5644 ns (slow, dec to bit_out)
     - flow, tt
     - at least 0
   * - hold_slack_ns
     - 0.1197 ns (fast, removal at n[4])
     - flow, tt
     - at least 0
   * - violations
     - 0
     - flow, tt
     - at most 0
   * - period_ns
     - 57.45 ns
     - enabled_current, tt
     -
   * - analog_ua
     - 109.45 uA
     - enabled_current, tt
     -
   * - logic_ua
     - 62.628 uA
     - enabled_current, tt
     -
   * - total_ua
     - 172.08 uA
     - enabled_current, tt
     - at most 180
   * - analog_ua
     - 0.52098 uA
     - disabled_current, ff
     - at most 1
   * - logic_leakage_ua
     - 3.7737 uA
     - disabled_current, ff
     -

The worst setup slack at the fast corner is 2.629 ns and the worst hold
slack at the slow corner 0.131 ns. On the four outputs into the retiming
flip-flops the least setup slack is 20.3 ns (slow) and the least hold
slack 0.272 ns (fast). The router's last pass left no violation and
check_antennas found none. The block holds 98 flip-flops.

The logic draws 62.6 uA against its budget of 35 uA. Its flip-flops are
clocked on every DCO cycle, and their own cells take 39.9 uA at this period
and the clock tree 20.2 uA. The budget's total of 131 uA left 49 uA below
the 180 uA limit, and the analog blocks' excess (109.45 uA against 96 uA)
and the logic's together leave 7.9 uA of it. The routed logic's leakage at
ff is over seven times the disabled analog current, which the disabled row
does not count.

The flow took 222 s on one thread (3.7 CPU-minutes), of which pin access
took about 60 s in each of global and detailed routing. An earlier run on
two threads, before the gear and with the tree builder's own buffers, took
171 s of wall time and 4.3 CPU-minutes. The flow bench takes about 3
CPU-seconds. enabled_current took 14.1 CPU-minutes at tt, nearly all of it
in the transient, since the gate-level run and the power session take
about 5 s.
