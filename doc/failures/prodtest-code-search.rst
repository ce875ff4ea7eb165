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
options), gave 16.21 MHz against 15.37 MHz with the defaults. The same
search run with the whole circuit's options (reltol = 2e-3, bypass, KLU,
10 ns step cap) gave 13.38, 13.11, 14.21, 14.41 and 13.91 MHz for coarse 0
to 4 at fine 32 at tt, which is not even monotonic. With the timed banks
the DCO's frequency under those options is in error by several percent, so
the whole-circuit runs place the production-test codes that far off
(``signoff sim signoff/rcref.toml prodtest --corner tt`` on a copy with the
search so changed, stopped after the sweep).

Not fixed. Why the timed banks are this sensitive to the time step is not
known yet, and must be found first. Then either the whole-circuit
decks get options under which the ring's frequency is right, or the bank
timing is built so that it does not depend on them. The four
production-test rows stand in signoff/pending.
