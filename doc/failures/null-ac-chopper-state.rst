Input chopper closed during the null's .ac at ss
================================================

The null bench opened the input chopper for its .ac by offsetting the
driven gate levels: an operating point read the chopper clocks, and 0 V
sources in series with the gates were altered to bring them to vcm. At ss
the retiming flip-flop in rcref_driver settled in the other state at the
.ac's own operating point, so chin sat at 2.53 V and chinb at -0.71 V and
every switch was closed. The computed null then held the capacitance behind
the chopper, which is the error the design review (DR-1) set out to avoid.
It accounts for most of the +0.71% null error at ss, and for the 0.80% move
at ss under ``make dr1``, in the first cut (read from an operating-point
print of the ss .ac deck).

Fix: the gates reach the chopper through 1 mohm resistors, and 1 tohm
resistors to vcm park them. The .ac swaps the two values, so the gates sit
at vcm whatever state the flip-flops take, and the bench fails unless both
gates lie within 1 mV of vcm. The same netlist serves every run, so a seed
is still one mismatch draw.
