DCO sense threshold low
=======================

A standard PMOS (|Vt| about 0.97 V at L = 1 um) put the ring's sense inverters' threshold at 0.71 V, so the ring was asymmetric and about 1.5 times slow. Fix: lvt PMOS of 1/1 um in the sense inverters moved the threshold to 0.92 V.
