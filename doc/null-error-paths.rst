Null error paths
================

The modulator reads the bridge through two choppers. The input chopper
(chin) sits between the attenuators and the gates of the degenerated pair.
The output chopper (chout) sits between the boosted cascodes and the two
Cint, so the pair, its tails, the loads, all four gain boosters and their
cascodes lie between the choppers. An offset anywhere in that stack leaves
the OTA as a steady current that the output chopper turns into a square
wave at a quarter of the drive rate, which cancels over every four drive
periods. In the first cut the output and load choppers sat on the pair's
side of the cascodes, so each booster held a node on the Cint side, and
its offset reached Cint with one sign in both chop states (0.12% of null a
millivolt at one nmos-cascode booster).

Contributions
-------------

Each case puts one known offset or mismatch into a copy of the project
(tests/cases/offsets) and reruns the null bench at tt on the schematic with
no mismatch draw. The move is the case's null error less the plain run's.
Made by ``make offsets`` at commit 1ca95a3, when the null bench still
clocked the chain from typed patterns (log in build/offsets.log); not run
since.

.. list-table::
   :header-rows: 1

   * - Group
     - Case
     - Null error
     - Move
   * - none
     - plain run
     - 0.019%
     -
   * - input pair
     - 5 mV at one gate
     - 0.051%
     - +0.033%
   * - tails
     - 5 mV at one gate
     - 0.093%
     - +0.074%
   * - loads
     - 5 mV at one gate
     - 0.110%
     - +0.091%
   * - nmos-cascode booster
     - 5 mV at its input
     - 0.022%
     - +0.003%
   * - pmos-cascode booster
     - 5 mV at its input
     - 0.011%
     - -0.008%
   * - CMFB
     - 5 mV at one sense gate
     - 0.027%
     - +0.008%
   * - input chopper
     - one pmos switch 10% wider
     - -0.009%
     - -0.028%
   * - output chopper
     - one pmos switch 10% wider
     - 0.022%
     - +0.003%
   * - reset switch
     - nmos 10% wider
     - 0.018%
     - -0.001%
   * - bridge halves
     - one series resistor 0.1% longer
     - 0.014%
     - -0.004%
   * - attenuators
     - one bottom unit 0.1% longer
     - 0.029%
     - +0.011%
   * - driver
     - one nmos 10% wider
     - 0.011%
     - -0.008%

In that run every group moved the null by under 0.1% for an offset several times
its one-sigma mismatch. The largest terms are the loads and the tails
(about 0.018% and 0.015% a millivolt). Their residual after chopping was
not analysed further. With one-sigma offsets near 0.6 mV for a load and
1.2 mV for a tail (estimated from the gate areas with 5 mV um), each stays
near 0.02%.

Mismatch runs
-------------

``make mismatch`` runs the null bench over 20 fixed seeds (signoff's
samples 1 to 20, the first five being the row's), on the drawn and
extracted core. At commit 690b6f7 every sample met the row's ±1.0% and
also ±0.5%, against the first cut's -3.33% to +1.06%. The nominal run
gave 0.259%, and the row's five seeds 0.059% to 0.350%.

.. list-table::
   :header-rows: 1

   * - Sample
     - Null error
     - Sample
     - Null error
   * - 1
     - 0.059%
     - 11
     - 0.434%
   * - 2
     - 0.350%
     - 12
     - 0.353%
   * - 3
     - 0.201%
     - 13
     - 0.378%
   * - 4
     - 0.079%
     - 14
     - 0.380%
   * - 5
     - 0.313%
     - 15
     - 0.270%
   * - 6
     - 0.354%
     - 16
     - 0.168%
   * - 7
     - 0.089%
     - 17
     - 0.300%
   * - 8
     - 0.210%
     - 18
     - 0.271%
   * - 9
     - 0.253%
     - 19
     - 0.256%
   * - 10
     - 0.001%
     - 20
     - 0.315%

The 20 samples span 0.001% to 0.434%, with a mean of 0.252% and a sigma
of 0.120%.

The null bench repeats to about 0.01%. With KLU in the bench, the .ac's
computed null changed in its eleventh digit, and the nominal tt figure went
from 0.164% to 0.152%, because vod over the counted periods moved by 0.1 mV
and 0.5 mV of about 37 mV. The 0.98 transient rerun with the sparse solver
and the new drive period alone gave the same 39.488 mV as with KLU, so the
move comes from the period, not the solver. Figures closer than about 0.01%
are not told apart.
