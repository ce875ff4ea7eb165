DCO re-centre jump
==================

When fine passes 56 (or falls below 8), rcref_ctrl steps the coarse field and moves fine by 38 the other way. The frequency jumps by the mismatch between that shift and the built coarse step counted in fine codes. The dco bench measures the largest jump over every coarse code, |f(c + 1, 18)/f(c, 56) - 1| and |f(c - 1, 45)/f(c, 7) - 1|, at 0.55% at tt, 0.40% at ss and 0.70% at ff (``signoff sim signoff/rcref.toml dco --corner tt``, also ss and ff), against 0.2%.

The coarse step counted in fine codes is 30.4 to 34.0 at tt, 32.5 to 38.8 at ss and 28.9 to 34.0 at ff, so no single shift holds the jump under 0.2%. Two causes show in these figures:

- At tt the count rises smoothly with the coarse code. The coarse capacitors act through the whole exponential of their node, while the fine bank on the tap next to the stage 1 driver draws its charge at the driver's edge, so the two do not scale alike as the node's time constant changes.
- At ss and ff the count jumps at the coarse carries (3 to 4, 7 to 8, 11 to 12), with opposite signs. Each bank bit is one MIM rectangle whose length was corrected for the model's edge offset of 0.15 um. The high and low capacitor corners move that offset to 0.245 and 0.055 um, so the binary weights are not kept, and the coarse and fine units (2.6 and 2 um wide) change their ratio by about 2%.

Not fixed. A fix needs banks built from identical units (m copies of one rectangle for each bit) and coarse and fine steps that act through the same mechanism, so that their ratio is a capacitance ratio. The row stands in signoff/pending as dco_recentre_jump.
