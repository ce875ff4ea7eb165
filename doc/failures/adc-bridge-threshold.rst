adc_bridge threshold band doubles clock edges
=============================================

The first whole-circuit deck fed the DCO clock into the logic through an
adc_bridge with in_low = 0.6 V and in_high = 1.2 V. Between the two levels
the bridge outputs an unknown state, and Verilog counts both 0 to X and X to
1 as a posedge, so every clock edge advanced the cosimulated logic twice.

Fix: every adc_bridge in the benches has in_low equal to in_high, at half
the logic supply (rcref::whole_deck).
