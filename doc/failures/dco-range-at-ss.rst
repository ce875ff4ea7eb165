DCO range short of the production-test code at ss
=================================================

With the banks rebuilt from identical units (dco-recentre-jump.rst), the
DCO reached 8.63 to 14.00 MHz at ss, against 8.84 to 15.30 MHz before. The
bridge null at ss is 418.77 kHz, so the production test's high code needs
1.1 times 32 times that, 14.74 MHz, which the new range did not hold. The
ring slows more than the bridge at ss (-40 C and 1.62 V), where its mid code
ran at 10.79 MHz against 13.40 MHz for 32 times the null, while at ff the
null (20.89 MHz) lies well inside the range.

Fix: the seven ring resistor segments were shortened from 19.5 to 17.4 um,
which raises every code by about 9% and keeps every ratio of the banks.
An intermediate length of 17.8 um gave the figures below (``signoff sim
signoff/rcref.toml dco`` at each corner, on a copy).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Slowest code (MHz)
     - 12.98
     - 9.25
     - 17.75
   * - Fastest code (MHz)
     - 21.02
     - 14.96
     - 28.51
   * - 0.9 to 1.1 times 32 times the null (MHz)
     - 14.80 to 18.09
     - 12.06 to 14.74
     - 18.80 to 22.98
   * - Least fine span (coarse steps)
     - 1.7806
     - 1.7585
     - 1.7967
   * - Largest fine step (%)
     - 0.1173
     - 0.1153
     - 0.1156
   * - Re-centre jump (%)
     - 0.0954
     - 0.1386
     - 0.076
   * - Supply current at mid code (uA)
     - 35.57
     - 25.74
     - 51.75

At 17.8 um the top at ss cleared 14.74 MHz by 1.5% and the bottom at ff lay
5.6% under 18.80 MHz, so the final 17.4 um splits the two margins. In the
clean-clone CI run at commit 9fb6908 the DCO spans 13.21 to 21.38 MHz at
tt, 9.41 to 15.21 MHz at ss (3.2% over 14.74 MHz) and 18.06 to 29.00 MHz at
ff (3.9% under 18.80 MHz), and the production test meets its rows at every
corner. The
range ratio of about 1.62 leaves little more room, because the ring and
the bridge do not track from ss to ff.
