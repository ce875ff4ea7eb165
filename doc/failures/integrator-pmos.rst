Standard PMOS too slow to turn on in the integrator
===================================================

sky130 pfet_01v8 needs 1.0 to 1.2 V of source-gate voltage at 1 uA, so it can not serve as a signal device at 1.62 V. Fix: the PMOS cascodes and booster inputs are lvt devices, and standard PMOS serve only as current sources.
