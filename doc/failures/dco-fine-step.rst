DCO fine steps too large
========================

With a weak stage driver and the fine bank on one node, the fine step was 0.3 to 0.5%, a fifth of a coarse step. Fix: the first stage's driver is 8/4 um, the fine tap is about 2 kohm of res_high_po_0p69 from it, and the coarse bank is split over the three ring nodes.
