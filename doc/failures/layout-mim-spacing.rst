MIM capacitors too close to channel tracks
==========================================

The top track of the channel under Cint lay 1.2 um from the capacitor, and DRC asks for 1.34 um between a MIM capacitor and unrelated metal3 (capm.11, capm.2b_a). Fix: a row that holds a MIM capacitor is 1 um taller above and below the capacitor.
