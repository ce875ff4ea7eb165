CMFB triode devices saturated
=============================

At vcmo = 0.85 V the triode sense devices of the CMFB saturated and starved the replica. Fix: they were shortened to L = 10 um.
