Integrator mirror ratios off by 30 to 40%
=========================================

Mirrors built from unequal widths missed their ratios by 30 to 40%. Fix: every mirror uses unit devices, and half currents use two stacked units.
