Latch hysteresis
================

A NAND SR latch loaded the StrongARM's outputs according to its own state, and the hysteresis exceeded 1 mV, so the latch repeated its previous decision. Fix: inverters in front of a NOR SR latch.
