Reset asserted at time zero is not seen
=======================================

The first run of tests/ctrl_wake_tb.sv left every register of rcref_ctrl
unknown. rst_n was initialised to 0 in its declaration, which gives no
negedge, so the asynchronous resets never fired, and the clock that the
synchronous release needs is gated by ana_en, itself unknown.

Fix: the testbench leaves rst_n unknown at time zero and drives it low 1 ns
later. The reset test in Icarus that fails on any unknown output will hold
the same case.
