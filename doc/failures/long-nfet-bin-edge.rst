NMOS of 20 um length fails the operating point at ss
====================================================

A start-up stack of nfet_01v8 with w = 0.42 um and l = 20 um made the bias bench abort at ss (-40 C) with "Timestep too small" at the initial time point, and a lone device of that size fails the same way in an operating point. 20 um is the upper end of the kit's longest length bin, and 19 um or 16 um converge at every corner. Fix: the stack uses l = 16 um, with three devices in series for the length.
