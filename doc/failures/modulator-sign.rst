Modulator loop closed with the wrong sign
=========================================

The first production-test run at tt gave a bitstream mean of 1 at both test codes. With dec = 1 for op above on, a 1 selected PHI1, whose charge raised op - on further, so the modulator ran away and the integrator railed. Fix: rcref_analog feeds on to the latch's inp and op to its inn, so a 1 selects the reference whose charge pulls op - on back. The means became 0.75 and 0.375 at +10% and -10%.
