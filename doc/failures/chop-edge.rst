Chopper edge two counts after the drive's
==========================================

rcref_ctrl gave drv_d and the reference phases a two-count lead for the
retiming flip-flops beside the driver, but toggled the chop register at the
period end, so chin and chout moved at n = 2. The null bench's own typed
patterns moved them at the period boundary, with the drive's rising edge,
and so do the model's equations and the computed null. With the stimulus
taken from the logic in both cases, the edge at n = 2 put the transistors'
null 0.56%, 0.54% and 0.61% below the edge at n = 0 at tt, ss and ff (the
figures below). The mechanism was not isolated; the likeliest
is the charge held between the two choppers passing to Cint with one sign
at every chop edge, while the bridge signal is large. The model has no such
term, so its null lay above the transistors'.

Once the null bench took its drive and chopper clocks from rcref_ctrl
itself in test mode (rcref::logic_stimulus), ``signoff sim
signoff/rcref.toml null --corner C --samples 0`` and the model bench on
the extracted core at commit 448d8cf gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Computed null (kHz)
     - Transistor null (kHz)
     - Null error
     - Model null (kHz)
     - null_diff_pct
   * - tt
     - 514.04
     - 512.51
     - -0.297%
     - 514.36
     - +0.360%
   * - ss
     - 418.77
     - 417.82
     - -0.228%
     - 419.05
     - +0.295%
   * - ff
     - 652.77
     - 650.53
     - -0.344%
     - 653.24
     - +0.417%

The model null row (±0.3%) was missed at tt and ff.

Fix: the chop register toggles at the edge leaving n = 29, two counts
early like the drive, so chin and chout move at n = 0 (doc/logic.rst).
rcref::stimulus_align, run on the logic's test-mode output, now finds the
chop edge in the drive's rising cycle (a lag of zero cycles), so the model
bench's skew run pairs each chopper edge with the drive edge of its own
cycle. tests/ctrl_wake_tb.sv checks that chout_d moves only where drv_d
rises; with the chop register toggling at the period end in a scratch
copy, that check failed with 29 moves apart from the drive's rise. At commit 690b6f7 the model bench at each
corner gave a transistor null of +0.259% (tt), +0.310% (ss) and +0.266%
(ff) against the computed null, and null_diff_pct of -0.198%, -0.241% and
-0.201%.
