Runt clock pulse when the code changes
======================================

In the production test a load of a new code while the ring runs gave one clock period of 6.8 ns at tt, against 65 ns. Switching bank capacitance in or out mid-swing shares charge with a ring node and moves its crossing. The loop changes the code once a drive period, so every update that moves a bank bit can give such a pulse to the logic. Not fixed yet: the code must reach the banks at a safe phase of the ring, or the logic must tolerate the short cycle. It stands in signoff/pending as dco_code_glitch.
