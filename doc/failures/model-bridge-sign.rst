Model loop ran away on the bridge table's sign
==============================================

The first model run at tt drove the code to 20.0 MHz and was not locked,
although its null (514.38 kHz) lay within 0.1% of the transistors'. Its net
charge over 16 periods was -39.4 mV at 0.98 times the null where the null
bench reads +39.5 mV, so every decision had the wrong sign. The open-chopper
.ac leaves the driver's retiming flip-flop to the operating point, and at
tt it settled low in spite of its .nodeset (v(dp) at 0 V, v(dn) at 1.8 V).
dp then follows the negative rail's stimulus, and the table is the
response to -(v(dp) - v(dn)). The computed null, a zero crossing, never
showed it.

Fix: rcref::bridge_response prints v(dp) - v(dn) at the .ac's operating
point and applies its sign to the table, and fails unless the driver's
outputs sit at the rails. The model's test against the harmonic sum holds
the sign of a known bridge.
