Two vias of one net too close on a track
========================================

A tail's drain stub and the input pair's source stub, both on s1, landed 0.36 um apart on one track, so their via2 cuts broke the via2 spacing and the metal2 left a narrow gap between them. Fix: a stub that lands within 0.6 um of a via of its own net joins that via on metal2, and the script's spacing check now also flags close pieces of one net that nothing joins.
