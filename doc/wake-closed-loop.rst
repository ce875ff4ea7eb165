Closed-loop wake
================

The closed-loop wake is the whole circuit on transistors with rcref_ctrl in
d_cosim, in closed-loop mode. The bench loads a code near 32 times the
computed null in test mode, releases test so that the loop runs, and
drops en either near n = 10 or near n = 26 of a drive period, in two runs
at once. While the macro sleeps, bench-side kit switches pull the
integrator output op to vdda and on to vss for half a drive period, so
Cint wakes charged to the rails. The code on the DCO banks is read at each
of the first 8 strobes after en rises and compared with the code at the
moment en fell. The loop's four-period hold and the integrator reset in
the first period after wake must keep it within 2 codes.

A .ic on op and on holds only at time zero, and the integrator reset that
follows every test-mode load clears it, so the precharge is applied with
switches during the sleep instead. The switches are part of the bench
alone.

Results
-------

``make wake-closed-loop`` (the bench benches/wake_closed_loop.tcl through a
configuration written to build/), with WAKE_CORNERS set to one corner in
each of two copies run at once for ss and ff, on the present DCO. The tt
run came before the DCO's hold capacitors, its rebuilt banks and its
shorter resistors.

.. list-table::
   :header-rows: 1

   * - Corner
     - Loaded code
     - en falls near n = 10
     - en falls near n = 26
     - Cint at the end of the precharge
     - Result
   * - tt
     - 675
     - -1
     - 0
     - 1.69 V
     - within 2 codes
   * - ss
     - 812
     - 0
     - -1
     - 1.11 V
     - within 2 codes
   * - ff
     - 352
     - -1
     - -1
     - 1.18 V
     - within 2 codes

The run at tt took 18.3 CPU minutes (two runs of 30.8 us at once, 9.9
minutes of wall time), and those at ss and ff 28.2 and 26.7 CPU minutes
with the code search, beside other simulations. The code read one below
the loaded code after a wake is the loop's own step across a fine code,
which the kept fraction allows, and not a corrupted carry. At the end of
the precharge Cint held 1.11 V at ss and 1.18 V at ff, above the bench's
floor of half the supply but well short of the 1.69 V at tt. Why was not
looked into.
