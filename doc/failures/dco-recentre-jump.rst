DCO re-centre jump
==================

When fine passes 56 (or falls below 8), rcref_ctrl steps the coarse field and moves fine by a fixed shift the other way. The frequency jumps by the mismatch between that shift and the built coarse step counted in fine codes. The dco bench measures the largest jump over every coarse code, |f(c + 1, 56 - shift)/f(c, 56) - 1| and |f(c - 1, 7 + shift)/f(c, 7) - 1|. With a shift of 38 it was 0.55% at tt, 0.40% at ss and 0.70% at ff (``signoff sim signoff/rcref.toml dco --corner tt``, also ss and ff), against 0.2%.

Cause
-----

The coarse step counted in fine codes was 30.4 to 34.0 at tt, 32.5 to 38.8 at ss and 28.9 to 34.0 at ff, so no single shift held the jump under 0.2%. Two causes showed in these figures:

- At tt the count rose smoothly with the coarse code. The coarse capacitors acted through the whole exponential of their node, while the fine bank on a tap about 2 kohm from the stage 1 driver drew its charge at the driver's edge and only shifted the node's waveform in time. The two do not scale alike as the node's time constant and starting level change.
- At ss and ff the count jumped at the coarse carries (3 to 4, 7 to 8, 11 to 12), with opposite signs. Each bank bit was one MIM rectangle whose length was corrected for the model's edge offset of 0.15 um. The high and low capacitor corners move that offset to 0.245 and 0.055 um, so the binary weights were not kept, and the coarse and fine units (2.6 and 2 um wide) changed their ratio by about 2%.

Fix
---

Every bank bit, the node capacitors and the fine bank's plate capacitors are now copies of one 2 by 2 um MIM, so every weight is an exact count of units. The fine bank moved from the tap to n1. Each fine unit has three units from its bottom plate to vss beside the switch, so switching it moves a quarter of a unit, and its off plate swings a quarter of n1's swing. Stage 1 is stage 2 scaled by three: one of the three resistor segments of stages 2 and 3, drivers of three times the width, and three times the node capacitance (the fine bank's fixed part and 6 units, at mid fine code) with three coarse units a step against one on n2 and n3. The three nodes then follow one waveform at every code, and a unit on n1 moves the period by a third of a unit on n2. A coarse step is three n2 units and a fine step a twelfth, so the coarse step is 36 fine steps, and the shift in rcref_ctrl and the dco bench is 36.

Attempts
--------

**Attempt 1.** Banks of identical units, two units a coarse step on every node, and the fine bank on n1 with five plate units to vss for each unit (a sixth of a unit a step). The stages were left as before. n1 carried about 490 fF of fine bank against 250 fF on n2 and n3, so its waveform differed from theirs and changed with the code. A sweep of the re-centre codes at coarse 0, 7 and 14 with the dco bench's options and a shift of 38 (a scratch bench outside the project, tt) gave jumps of 0.78%, 1.23% and 2.18%. The jump grew with the code, so the coarse step counted in fine codes changed with the code and no single shift could hold it. The mid code ran at 12.9 MHz. Not run at ss or ff.

**Attempt 2.** The design above. The same scratch sweep with a shift of 36 gave a coarse step of 35.5 to 35.7 fine codes at tt, 35.8 to 36.2 at ss and 35.3 at ff, and jumps under 0.14% at all three corners. The dco bench gave the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Largest re-centre jump (%)
     - 0.0894
     - 0.1323
     - 0.0824
   * - Coarse step in fine codes
     - 35.10 to 35.29
     - 35.47 to 35.86
     - 34.80 to 35.06
   * - Least fine span (coarse steps)
     - 1.7853
     - 1.7568
     - 1.7969
   * - Largest fine step (%)
     - 0.1171
     - 0.1149
     - 0.1175
   * - Mid code frequency (MHz)
     - 15.128
     - 10.792
     - 20.615
   * - Supply current at mid code (uA)
     - 33.24
     - 23.94
     - 48.85
   * - Range, fastest over slowest code
     - 1.623
     - 1.622
     - 1.610
   * - Shortest cycle over a code change against the settled period (dco_glitch)
     - 0.9993
     - 0.9998
     - 0.9989

Each column comes from ``signoff sim signoff/rcref.toml dco --corner CORNER``, and the last row from the dco_glitch bench in the same way. The coarse step counts 34.8 to 35.9 fine codes over every code and corner, against 28.9 to 38.8 before. The worst jump is the downward re-centre from coarse 15 at ss. The fine bank moves n1 by up to 16 units, a quarter of n1 at the top coarse code, so n1 leaves its scaled value there, the fine steps are slightly uneven and the two re-centre spans (20 to 56 and 7 to 43) differ.

With the ring resistor segments later shortened from 19.5 to 17.4 um (dco-range-at-ss.rst), the clean-clone CI run at commit 9fb6908 read a largest re-centre jump of 0.0888% at tt, 0.1349% at ss and 0.0871% at ff, and the crossed corners 0.0543 to 0.1725% (crossed-corners.rst).
