DCO bench period scatter
========================

With ngspice's default trtol of 7 the DCO bench's periods scattered by 0.2%, more than a fine step, and a 0.1 ns step flipped the latch bench's 1 mV decision. Fix: both benches use gear integration, reltol = 1e-4 and trtol = 1, and the DCO bench caps the step at 0.25 ns and reads the period on an RC node.
