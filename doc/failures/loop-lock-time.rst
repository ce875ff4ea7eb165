Loop too slow for a 5 ms lock
=============================

On the model, the loop locked from code 512 but took 15.9 ms at tt to come
within ±0.2%, and 37 to 39 ms on copies of the parameters with the DCO
12.4% slow or 7.8% fast against its bridge. The loop is first order, and
near the null the density moves only about 0.0021 a fine code, so at
K = 1/8 of a fine code its time constant is about 4000 drive periods.

Fix: a two-step gear in rcref_ctrl multiplies the step by 16 for the first
2048 updates after reset, test mode or a new trim. The same runs locked in
1.1, 2.9 and 3.0 ms. A gain of 8, which keeps every step under one fine
code, left 11.3 and 12.5 ms on the scaled dies with the same 2048 updates.
