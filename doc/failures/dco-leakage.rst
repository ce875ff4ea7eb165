DCO disabled leakage
====================

The disabled ring leaked 240 nA at ff, 85 C, mostly through off PMOS of L = 0.15 um (about 45 nA/um). Fix: the middle inverter's and the clock output's PMOS have L = 0.35 um, which brought it to 61 nA.
