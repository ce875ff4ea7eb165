Production-test codes miss their offsets after the DCO's timed banks
====================================================================

In the clean-clone CI run after the DCO's bank switching was timed to the
ring, the production test reached +12.18% and -3.84% from 32 times the
computed null at tt and +17.63% and -9.46% at ff, against the 8 to 12%
that the bench demands, so it stopped with an error at both corners. At ss
it reached +10.44% and -9.99% and gave means of 0.75 and 0.25. The means
read at tt were 0.75 and 0.5, and at ff 0.875 and 0.25.

Cause, as far as measured: the code search (rcref::dco_search) reads the
DCO alone with ngspice's default integration, and with the timed banks
that reading no longer follows the code. At tt its sweep at fine 32 gave
15.40, 15.39 and 15.37 MHz for coarse 8, 9 and 10. The coarse-10 deck
alone, rerun with gear, reltol = 1e-4 and trtol = 1 (the dco bench's
options), gave 16.21 MHz against 15.37 MHz with the defaults. The whole
circuit runs with reltol = 2e-3, bypass and KLU, whose ring frequency
differs again (ci-time.rst), so a search on either setting predicts the
in-circuit frequency only to a few percent.

Not fixed. The search must read the DCO with the options that the whole
circuit uses, or the production test must measure its own codes in the
whole circuit, and the timed banks' sensitivity to the time step must be
understood first. The four production-test rows stand in signoff/pending.
