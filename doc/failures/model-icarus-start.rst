Model DCO never started in Icarus
=================================

The model's clock process first waited on ``$isunknown({coarse, fine})``
together with ana_en. Icarus Verilog 13 never woke it, and the clock stayed
low for the whole run with every input settled. Passing elements of a real
array as a task's outputs crashed vvp, and a case statement on strings
failed to compile.

Fix: the DCO loop follows the parameter file's reading in the same initial
block and polls ana_en and the code every nanosecond while it is stopped,
using a reduction XOR to see an unknown code. The bridge response is
returned through scalars, and parameter names are compared with if and
else.
