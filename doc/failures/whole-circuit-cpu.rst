Whole-circuit runs too slow
===========================

The first production-test run at tt took 21 minutes of wall time for two runs of about 25 us, because a time step cap of 1 ns and full device evaluation gave about 42 CPU seconds per simulated microsecond. Fix: the whole-circuit decks cap the step at 10 ns and use reltol = 2e-3 with device bypass, which cut a 3 us profile from 127 to 52 CPU seconds. The bitstream means do not depend on these settings, the period does (see period-scatter.rst).
