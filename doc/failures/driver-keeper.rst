Driver stuck at ss
==================

At ss, -40 C, the flip-flop's Q drove a transmission gate into the cross-coupled keepers directly, and the keepers held Q at 0.36 V so dp never rose. Fix: an inverter after each flip-flop drives the true and complement split, and the keepers were lengthened to L = 0.5 um.
