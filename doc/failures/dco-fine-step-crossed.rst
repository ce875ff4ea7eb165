DCO fine step over the limit at ss with the high supply
=======================================================

At ss (-40 C) with vdda at 1.98 V, a crossing that the specification's ranges allow but the locked corners do not hold, the dco bench gave a largest fine step of 0.1502% against the 0.15% allowed (``signoff sim signoff/rcref.toml dco --corner ss --at vdd=1.98 --at vddd=1.98``). The fine span was 1.93 coarse steps. The cause is not analysed yet, and no fix is made.
