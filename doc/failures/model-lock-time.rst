Lock on the model slower than 5 ms
==================================

From code 512 the model at tt reaches 0.45% above the settled frequency in
0.5 ms and then takes 12.6 ms in all to stay within ±0.2% (21.0 ms at ss),
against the 5 ms aim of the stretch row model_lock_time. Near the null the
bitstream density moves about 0.019 per 1% of frequency. With a step of a
sixteenth of a fine code a decision and a fine step near 0.11%, the code's
error then shrinks by about 2.6e-4 of itself a decision, a time constant
of about 3800 decisions or 7.4 ms at tt. The model's decisions follow that
rate (model bench, tt and ss, doc/model.rst).

No fix in the model. A larger step while far from the lock, the loop's
two-step gear, waits in the pending list (``gear``).
