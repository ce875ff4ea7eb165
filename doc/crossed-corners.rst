Crossed corners
===============

The locked corners pair slow transistors with the low supply and cold, and
fast transistors with the high supply and hot, and move the passives with
the transistors. ``make crossed`` runs each block's shortest bench once at
the crossings that the specification's ranges also allow:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - res_high_po and MIM
   * - ss 1.98 V
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ff 1.62 V
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_rclow
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_rchigh
     - ff
     - 1.98 V
     - 85 C
     - high

The first two are ``signoff sim signoff/rcref.toml BENCH --corner ss --at
vdd=1.98`` and ``--corner ff --at vdd=1.62`` (with vddd at the same value
where the bench uses it). The last two come from build/crossed.toml, a
copy of the configuration with these two corners and no locked limits,
which the target writes at make time. Figures below are from ``make
crossed CROSSED_BENCHES="bias driver bridge_ac ota_gain boosters cmfb
latch"``, run once. Limits are those of the rows where a row exists.

Bias
----

.. list-table::
   :header-rows: 1

   * - Figure
     - ss 1.98 V
     - ff 1.62 V
     - ss_rclow
     - ff_rchigh
   * - Bias current (uA)
     - 1.515
     - 2.688
     - 1.988
     - 2.016
   * - Start-up to 5% (us)
     - 0.21
     - 0.24
     - 0.20
     - 0.20
   * - Error 5 us after a dip to 1.0 V (%, at most 5)
     - 0.0002
     - 0.008
     - 0.008
     - 0.0002
   * - Error 5 us after a dip to 0.4 V (%, at most 5)
     - 0.0002
     - 0.011
     - 0.044
     - 0.0002
   * - Start-up branch current (nA, at most 100)
     - 6.6
     - 0.67
     - 0.10
     - 81.1
   * - Disabled current of the cell (nA)
     - 0.036
     - 1.46
     - 0.030
     - 1.93

Every bias row is met. The start-up branch draws 81 nA at ff_rchigh, the
least margin of any corner, because high res_high_po lowers the core
current and with it the voltage across the PMOS mirror, so pdiode sits
higher on the stack's gates.

Driver
------

.. list-table::
   :header-rows: 1

   * - Figure
     - ss 1.98 V
     - ff 1.62 V
     - ss_rclow
     - ff_rchigh
   * - Output resistance (ohm, under 150)
     - 60.7
     - 78.1
     - 83.6
     - 70.0
   * - Skew (ns)
     - 0.045
     - 0.036
     - 0.053
     - 0.038
   * - Supply current (uA)
     - 15.2
     - 12.8
     - 12.4
     - 16.2

The driver deck then loaded each chopper clock with 30 fF. It now loads
them with the gates of the integrator's chopper switches, which moved the
skew at tt from 0.035 to 0.033 ns (``signoff sim signoff/rcref.toml
driver --corner tt``).

Bridge
------

.. list-table::
   :header-rows: 1

   * - Figure
     - ss 1.98 V
     - ff 1.62 V
     - ss_rclow
     - ff_rchigh
   * - Null of the .ac (kHz)
     - 397.7
     - 621.1
     - 671.2
     - 368.0
   * - Gain at the null
     - 0.02056
     - 0.02058
     - 0.02056
     - 0.02058

With the passives crossed against the transistors the null spans 368 to
671 kHz, so the loop needs the DCO from 11.8 to 21.5 MHz. The DCO's range
at each crossing is in the DCO table below.

These figures came from the bridge_ac bench, an .ac of the bridge alone
between ideal sources. That bench has since been removed, and the null
bench prints the same null and gain (fundamental_khz and
fundamental_gain) from its own .ac, in which the driver and the
integrator's open input chopper load the bridge.

Integrator
----------

.. list-table::
   :header-rows: 1

   * - Figure
     - ss 1.98 V
     - ff 1.62 V
     - ss_rclow
     - ff_rchigh
   * - OTA gain, least over ±0.3 V (dB, at least 80)
     - 108.7
     - 101.2
     - 104.8
     - 102.8
   * - NMOS-cascode booster phase margin (deg, at least 55)
     - 84.8
     - 83.4
     - 83.6
     - 84.5
   * - PMOS-cascode booster phase margin (deg, at least 55)
     - 78.3
     - 77.1
     - 76.3
     - 79.3
   * - Common-mode loop phase margin (deg, at least 45)
     - 87.0
     - 85.7
     - 86.0
     - 86.8

Latch
-----

.. list-table::
   :header-rows: 1

   * - Figure
     - ss 1.98 V
     - ff 1.62 V
     - ss_rclow
     - ff_rchigh
   * - Resolution time (ns)
     - 1.81
     - 0.76
     - 2.17
     - 0.77
   * - Offset check passed
     - yes
     - yes
     - yes
     - yes

DCO
---

The dco bench was run once at each crossing on the present DCO (banks of
identical units, 17.4 um ring resistor segments), by the commands above
with ``dco`` as the bench, four at once. The last row is 0.9 to 1.1 times
32 times the computed null of the null table below, the range that the
production test and the loop need.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss 1.98 V
     - ff 1.62 V
     - ss_rclow
     - ff_rchigh
   * - Fine span in coarse steps (at least 1.5)
     - 1.7698
     - 1.7843
     - 1.7925
     - 1.7552
   * - Largest fine step (%, at most 0.15)
     - 0.1267
     - 0.1181
     - 0.1044
     - 0.1241
   * - Re-centre jump (%, at most 0.2)
     - 0.1442
     - 0.0700
     - 0.0543
     - 0.1725
   * - Range (MHz)
     - 10.68 to 17.62
     - 16.78 to 26.62
     - 16.19 to 25.13
     - 10.06 to 16.84
   * - Needed (MHz)
     - 12.06 to 14.75
     - 18.80 to 22.98
     - 20.31 to 24.82
     - 11.16 to 13.65
   * - Supply current at mid code (uA)
     - 36.6
     - 36.5
     - 32.9
     - 43.0

Every DCO row is met at every crossing, and the range holds the needed
codes everywhere, with the least room at the top for ss_rclow (1.3%).
These DCO figures come from the dco bench as it was before its sweeps
were chained into single runs (dco-bench.rst).

The DCO before its banks were rebuilt (fine bank on the stage 1 tap, 19.5
um segments, hold capacitors on the bank gates) missed two rows at the
crossings in the same commands: a fine span of 1.4822 at ss_rclow and a
largest fine step of 0.1668% at ff_rchigh. Its re-centre jump there was
0.43 to 1.24%. Its fine step at ss with 1.98 V was 0.1474%, and before its
bank switching was timed to the ring 0.1502%.

Null
----

The null bench on the drawn and extracted integrator core, with no
mismatch draw (``--samples 0``), run once at each crossing by the commands
above with ``null`` as the bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss 1.98 V
     - ff 1.62 V
     - ss_rclow
     - ff_rchigh
   * - Computed null (kHz)
     - 418.92
     - 652.79
     - 705.17
     - 387.67
   * - Found null (kHz)
     - 419.65
     - 653.96
     - 707.12
     - 388.11
   * - Null error (%, within ±1.0)
     - 0.173
     - 0.178
     - 0.277
     - 0.116

The null stays within ±0.3% at every crossing. The computed null spans
388 to 705 kHz, so the loop needs 12.4 to 22.6 MHz from the DCO there.
