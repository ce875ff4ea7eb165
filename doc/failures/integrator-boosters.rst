Single-stage boosters out of range
==================================

Five-transistor boosters could not reach the cascode gate levels, because pfet_01v8_lvt thresholds spread from 0.24 to 0.73 V over the corners. Fix: all four boosters are folded cascodes.
