Wake test counted the first update after the hold
=================================================

With the two-step gear, tests/ctrl_wake_tb.sv failed its check that the
loop holds for four periods after a wake at every counter phase. At trim 0
a high-gear step is exactly one fine code, so the fraction was left at zero
and the first update after the hold changed the code. The check watched
4 x 32 + 40 cycles, which include that update at about cycle 132; it had
passed only while the fraction lay away from a code boundary.

Fix: the check watches 4 x 32 + 2 cycles, the hold itself.
