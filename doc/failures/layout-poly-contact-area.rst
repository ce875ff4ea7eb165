Unused poly contacts below the metal1 area
==========================================

Every device is drawn with poly contacts at both ends of its gate. On gates shorter than 0.5 um the unused contact's metal1 is 0.067 um2, under the 0.083 um2 minimum (m1.6). Fix: the script extends that metal1 outward by 0.3 um.
