Integrator core layout
======================

rcref_integrator is drawn as one flat cell by layout/rcref_integrator.tcl,
which Magic runs in batch (``make layout``) to write
build/layout/rcref_integrator.gds. Every device comes from the kit's
generators in sky130A.tcl (sky130::sky130_fd_pr__nfet_01v8_draw and its
siblings), each in its own guard ring with its own tap. The cell is
149.3 um wide and 220.7 um high (32,939 um2).

.. image:: rcref_integrator_layout.png
   :width: 60%

The picture was made by layout/picture.py (``make picture``) from the GDS
that the commit adding it builds.

Floorplan
---------

Devices stand in seven rows, each centred on the widest, with a routing
channel under every row. From the bottom up:

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - Row
     - Contents
     - Notes
   * - 0
     - Poly resistors: xrxref, xrdg1, xrdg2, xryref
     - Series segments with shared guard rings
   * - 1
     - Tails, bias mirrors, booster current sinks, CMFB turnaround and
       power-down clamps
     - Tails xtl1 and xtl2 as eight interleaved units
   * - 2
     - Input pair, CMFB triode devices, NMOS-cascode booster cascodes,
       input pairs, tails and loads
     - Each booster's PMOS input pair sits in its own n-well tied to its
       tail node
   * - 3
     - Input chopper, NMOS cascodes, output chopper and reset (NMOS
       halves), local inverters, booster capacitors of gn1 and gn2
     -
   * - 4
     - PMOS cascodes, output chopper and reset (PMOS halves), local
       inverters, PMOS-cascode booster tails, input pairs and loads,
       booster capacitors of gp1 and gp2
     - Booster NMOS parts in p-substrate islands of the PMOS row
   * - 5
     - Loads, bias and CMFB PMOS mirrors, PMOS-cascode booster sources and
       cascodes
     - Loads xld1 and xld2 as eight interleaved units
   * - 6
     - Cint, xcintp and xcintn, 63.2 um square each
     - Side by side, 3 um apart

The signal path climbs the middle of the block: tails, input pair,
NMOS cascodes, PMOS cascodes and loads lie one above the other, so x1, x2,
o1, o2, y1 and y2 each stay within one channel. Each booster sits beside
the cascode that it drives, NMOS-cascode boosters in rows 1 to 3 and
PMOS-cascode boosters in rows 4 and 5.

Matching
--------

The input pair xin1 and xin2 is drawn as four units of w = 5 um in one
common-centroid row, in the order xin1, xin2, xin2, xin1. LVS merges the
units, so the schematic keeps w = 10 um. The tails and loads, m = 4 in the
schematic, are eight units each in the order A B A B B A B A. The cascodes
xcn1 and xcn2, and xcp1 and xcp2, stand side by side in the centre of their
rows, and the two Cint are alike and side by side.

Wiring
------

The script holds a device table and a net table, both written by hand.
The device table gives each device its row, its order in the row and the
side (up or down) to which each terminal's stub runs. The net table lists,
for every channel, its tracks from the bottom up, and for every net that
spans several channels the x of its metal4 trunk. Terminals reach their
tracks on metal2 stubs, tracks run on metal3, and trunks on metal4. Global
nets climb in a band of trunks on the right-hand side, where every port but
vcmo, ap, an, chin and chinb (labelled on their tracks) is labelled.

A gate stub may run beside a drain or source stub only where the channel
length leaves room (l of at least 0.5 um), and the script stops on any
other case. Before writing the GDS it also compares every pair of
metal2, metal3 and metal4 shapes of different nets and stops on any pair
closer than the metal spacing, because a short does not show in DRC.

Resistors
---------

xryref (l = 280 um) is 14 segments of 20 um and xrxref (l = 170 um) is 8
segments of 21.25 um, joined in series on metal2. LVS compares the summed
length, so the segments add up exactly to the schematic's length. Each
joint adds the model's contact resistance (590 ohm), so xryref is 2.5% and
xrxref 2.8% above the schematic's value in the extracted netlist.

Parasitics
----------

The extracted wiring totals 2,036 fF. The figures that matter most are:

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Net
     - Wiring (fF)
     - Note
   * - g1, g2
     - 25.8, 23.2
     - OTA side of the input chopper, about 7 fF of it to vdda; the
       schematic estimated 5 fF
   * - x1, x2
     - 17.3, 16.1
     - Cascode sources
   * - o1, o2
     - 21.5, 22.2
     - Cascode drains, ahead of the output chopper
   * - op, on
     - 395, 396
     - About 5% on top of Cint, mostly at the capacitor edges

Note that g1 and g2 carry several times the wire load that the schematic
assumed, which is the case the design review's DR-1 row studies.

Checks
------

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Command
     - Result
   * - ``signoff extract signoff/integrator.toml rcref_integrator``
     - LVS match, extracted netlist in build/extracted (a few seconds)
   * - ``signoff run signoff/integrator.toml``
     - SIGNOFF PASS in 2.3 minutes: DRC (KLayout deck and Magic) with no
       error, LVS match, and the planted fault caught by LVS
   * - The same run, ota_gain on the extracted core
     - 106.65 dB at tt, 105.20 dB at ss and 103.12 dB at ff, against at
       least 80 dB
   * - ``signoff sim signoff/rcref.toml ota_gain --corner tt``
     - The extracted core inside the whole-circuit configuration

signoff/integrator.toml holds the core alone. Its corners and its
ota_gain row are copies of the locked ones. In signoff/rcref.toml the core
has its layout key, so every bench that holds rcref_integrator simulates
the extracted netlist. The boosters and cmfb benches open loops inside the
core through its schematic parts (rcref_integrator_ota, _boostn, _boostp,
_cmfb and _bias), which are therefore listed there as cells on their
schematic. Their loop figures still come from the schematic, and the
extracted core enters those benches only as the disabled copy.

The planted fault (tests/cases/layout_pair_crossing.patch) wires the gate
of one inner unit of the input pair to g1 in place of g2. LVS must find it.
