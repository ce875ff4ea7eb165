Lock on the model slower than 5 ms
==================================

Code 512 lies 0.86% above the settled frequency on the model at tt, and
the first decision's re-centre (coarse 7, fine 36) 0.72% above. From there
the error shrinks with a time constant of about 11 ms (0.72% at 1 ms, 0.53%
at 4 ms, 0.26% at 12 ms), so the model takes 12.6 ms to stay within ±0.2%
(21.0 ms at ss), against the 5 ms aim of the stretch row model_lock_time.
Near the null the bitstream density moves only about 0.019 per 1% of
frequency, and each decision moves the code by a sixteenth of a fine step
(near 0.11%), so the loop closes slowly however far it starts. The figures
are from the lock run of the model bench at tt (doc/model.rst), read again
with the parameters of tests/cases/model_tt.params.

No fix in the model. A larger step while far from the lock, the loop's
two-step gear, waits in the pending list (``gear``).
