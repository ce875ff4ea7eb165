Single-cycle DCO periods scatter in the whole-circuit run
=========================================================

The first wake run at tt reported a period error of 2.8%, although the ring settles within one cycle. Single-cycle periods of the whole circuit scattered by 1.3% under bypass and reltol = 2e-3, by 0.35% under default settings and by about 0.3% under gear integration, all from time-step error, since ngspice's devices are silent in transient. Fix: the wake bench runs its period record with gear integration and no bypass, and takes the period as the mean of eight cycles against the mean of the last 24.
