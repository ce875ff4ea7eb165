Chained DCO sweep read the wrong cycles
=======================================

The first chained sweep read each code on the cycle of n2 that starts at the first rising edge after its change. Against restarted runs at reltol = 1e-5, single fine steps came out up to 200% off at tt, and moving the change from the rising to the falling edge of clk did not help. Each node takes a new code in its own window, so that cycle still holds part of the old code. Fix: each code is read from the second rising edge after its change, and rcref::chain_windows fails if the window runs into the next change. The fine steps then matched the reference to 2.8% rms.

The first run at ff then stopped with "time out of order". wrdata had printed two time points that ngspice's ten digits could not tell apart, next to an event of the code sequencer. Fix: rcref::dco_chain_read keeps the later of two rows with the same printed time (tested in tests/chain.test).
