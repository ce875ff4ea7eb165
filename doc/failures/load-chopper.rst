Load mismatch reached Cint unchopped
====================================

In the first mismatch run of the null bench at tt, four of five samples moved op - on by about 850 mV over the 16 counted periods at both drive frequencies, so the null came out 9% to 1760% off. The output chopper sat only between the input pair and the NMOS cascodes, so the PMOS loads' mismatch current flowed into Cint as a steady current larger than the demodulated signal. Fix: a second chopper of four lvt PMOS between the loads and the PMOS cascodes, on chout, swaps the loads with the pair, so their mismatch cancels over four periods as the pair's does.
