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
which the target writes at make time. The bias, bridge and integrator
figures below are from ``make crossed CROSSED_BENCHES="bias driver
bridge_ac ota_gain boosters cmfb latch"``, run once on an earlier design.
The driver, latch, DCO and dco_glitch figures are from ``make crossed
CROSSED_BENCHES="driver latch dco dco_glitch"`` at commit 0f27e15, run
once, which also ran the ring's supply sensitivity at tt, ss and ff. Each
run's whole log is in build/crossed/. Limits are those of the rows where a
row exists.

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
   * - Output resistance (ohm, at most 150)
     - 60.7
     - 78.1
     - 83.6
     - 70.0
   * - Skew to the chopper clocks (ns, at most 0.3)
     - 0.037
     - 0.029
     - 0.043
     - 0.034
   * - Lowest voltage on outputs and output-stage gates (V, at least -0.3)
     - -0.022
     - -0.041
     - -0.090
     - -0.017
   * - Highest voltage above vdda there (V, at most 0.3)
     - 0.046
     - 0.027
     - 0.113
     - 0.038
   * - Supply current (uA)
     - 15.1
     - 12.7
     - 12.3
     - 16.2

Every driver row is met at every crossing. The output resistance and
supply current are as in the earlier run of the same crossings (60.7, 78.1,
83.6 and 70.0 ohm); the skew moved by up to 0.01 ns since the deck loads
the chopper clocks with the integrator's switch gates.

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
   * - Resolution of 1 mV (ns, at most 20)
     - 1.81
     - 0.76
     - 2.17
     - 0.77
   * - Offset check passed
     - yes
     - yes
     - yes
     - yes
   * - Kickback (uV)
     - 47.5
     - 46.5
     - 27.8
     - 66.4
   * - Lowest voltage on any net (V, at least -0.3)
     - -0.175
     - -0.104
     - -0.207
     - -0.107
   * - Highest voltage above vdda on any net (V, at most 0.3)
     - 0.225
     - 0.240
     - 0.184
     - 0.260

Every latch row is met at every crossing; the highest overshoot, 0.26 V
at ff_rchigh, leaves 0.04 V.

DCO
---

The dco bench and the dco_glitch bench on the present DCO (stage 1 scaled
by four, code sampled while every window is shut), each run once at each
crossing. Tracking is f(8,32) over 32 times the computed null, less 1.
The lock points are 0.9 and 1.1 times 32 times the computed null and,
where 16 MHz lies inside the trim's density window at 27 C, 16 MHz carried
to the crossing's temperature by the null's own drift; the range margin
is the least distance from the range's ends to those points, in coarse
steps.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss 1.98 V
     - ff 1.62 V
     - ss_rclow
     - ff_rchigh
   * - Fine span in coarse steps (at least 1.5)
     - 1.7321
     - 1.7550
     - 1.7540
     - 1.7330
   * - Largest fine step (%, at most 0.15)
     - 0.1085
     - 0.0922
     - 0.0939
     - 0.1082
   * - Re-centre jump (%, at most 0.2)
     - 0.1426
     - 0.0663
     - 0.0660
     - 0.1269
   * - Range margin (coarse steps, at least 1)
     - 2.536
     - 3.604
     - 2.769
     - 1.761
   * - Tracking (%, aim within ±4)
     - +5.455
     - -0.196
     - -2.686
     - +4.083
   * - Range (MHz)
     - 11.42 to 18.02
     - 17.31 to 25.60
     - 18.26 to 26.93
     - 10.41 to 16.48
   * - Lock points (MHz)
     - 12.07, 14.75, 16.47
     - 18.80, 22.98
     - 20.31, 24.82
     - 11.16, 13.65, 15.49
   * - Trimmable to 16 MHz at 27 C
     - yes
     - no (nearest 16.94)
     - no (nearest 17.22)
     - yes
   * - Supply current at code 8,32 (uA)
     - 56.7
     - 63.3
     - 51.5
     - 79.4
   * - Shortest cycle over a code change, against settled (at least 0.9)
     - 0.9988
     - 0.9976
     - 0.9963
     - 0.9980
   * - Lowest node voltage (V, at least -0.3)
     - 0.217
     - 0.212
     - 0.137
     - 0.285
   * - Highest node voltage above vdda (V, at most 0.3)
     - 0.0001
     - 0.0001
     - 0.0003
     - 0.0000
   * - Lowest switched plate voltage (V, at least -0.3)
     - -0.125
     - -0.121
     - -0.170
     - -0.119

Every DCO row is met at every crossing. The density window is 0.785 to
1.288 times the null at each. Tracking is within ±4% at ff 1.62 V and
ss_rclow, and misses the aim at ss 1.98 V (+5.46%) and ff_rchigh (+4.08%),
where the high supply speeds the ring's drivers and sense inverters; the
range margin there is still 2.5 and 1.8 coarse steps. At the locked
corners tracking is +3.11% (tt), +0.83% (ss) and +1.86% (ff) (``signoff
sim signoff/rcref.toml dco --corner C`` at commit b364123).

The ring's supply sensitivity at code 8,32 from 1.62 to 1.98 V (the
dco_supply bench of build/supply.toml, in the same run) is 8.0% a volt at
tt, 12.9% at ss and 5.8% at ff, against about 44% a volt at ss for the
ring before the rebuild.

The DCO before the rebuild (sense inverters of 1 um length driving the stage
drivers, no MOS capacitors on the nodes, the fine bank's plates
precharged while disabled) met its fine span, fine step and re-centre
jump at these crossings, but its range did not follow the
bridge: at the locked corners f(8,32) was 1.003, 0.876 and 1.078 times 32
times the null (failures/dco-tracking.rst). An earlier DCO (fine bank on
the stage 1 tap, 19.5 um segments) missed a fine span of 1.5 at ss_rclow
(1.4822) and the largest fine step at ff_rchigh (0.1668%).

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
