dp and dn skew at ss
====================

Rise and fall asymmetry in the gating NAND and the output stage gave 0.13 ns between dp and dn at ss. Fix: the output NMOS was widened to 12 um and the NAND PMOS to 3 um, which brought it to 0.023 ns.
