False 180 degrees in the booster bench
======================================

The tracking cascode reference closes a weak positive loop through the same booster, so breaking the loop at the booster input read a false 180 degrees. Fix: the bench breaks the loop at the cascode gate and restores an estimated 30 fF gate load.
