Setup failure from en to ana_en
===============================

The first flow of rcref_ctrl ended with -1.16 ns of setup slack at the slow
corner, on the path from the input en through the OR gate to the output
ana_en. Every asynchronous input had half a period of input delay and every
slow output half a period of output delay, so a combinational path between
them was left no time at all.

Fix: the asynchronous inputs take a quarter period of input delay. They
pass two-stage synchronisers or are held while a synchronised strobe is
pending, so a quarter period still bounds their wires, and en's path to
ana_en keeps a quarter period of slack less the OR gate and its buffers.
