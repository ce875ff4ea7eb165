DCO table from single-bit weights off at the full banks
=======================================================

The first DCO table added the period change of each bank bit, measured
alone, to the period at code 0,0, with one term in the product of the
coarse and fine codes fitted at 15,63. At tt it put code 15,0 0.42% and
code 0,63 0.14% fast, about four fine steps, because the bits' period
changes grow as more of a bank is set.

Fix: the table adds terms in the pairwise products of the set bits'
period changes within each bank and one in the product of the two banks'
totals, with factors that put 15,0, 0,63 and 15,63 on their measured
periods. At tt the check codes 8,32, 7,63, 4,40 and 12,20 then lie within
0.025% of their measured periods (model bench's chained runs, read again
from the run's tables).
