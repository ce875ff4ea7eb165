NMOS cascode reference failed at the corners
============================================

A fixed reference for the NMOS cascode sources could not follow the input pair's sources over the spread of vcm and ib. Fix: the reference sits a fixed 0.18 V above the degeneration midpoint, and an NMOS unit takes the same current back.
