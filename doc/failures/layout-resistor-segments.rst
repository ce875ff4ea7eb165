Split resistors shorter than the schematic
==========================================

The first layout drew xryref and xrxref as series segments shortened by the contact resistance of each extra joint, to keep their values. LVS compares the summed length of series resistors and failed (273.65 um against 280 um, 166.4 um against 170 um). Fix: the segments add up exactly to the schematic's length, and the extra contact resistance (2.5% and 2.8%) is accepted.
