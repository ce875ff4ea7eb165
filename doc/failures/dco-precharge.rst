Shared DCO precharge rail
=========================

The first precharge shared one rail for each bank, and its PMOS conducted whenever a plate rose above |Vtp|, so fine steps grew from 0.05% to 0.14% across the code. Fix: each bit has its own series pair, an en-gated PMOS next to the plate that is hard off while the ring runs.

The precharge was later removed (dco-fine-kick.rst).
