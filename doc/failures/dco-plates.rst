Switched-out DCO plates pumped below ground
===========================================

A switched-out MIM's floating bottom plate was pushed to -0.45 V by the ring node's swing and forward-biased the switch drain, so the period drifted 0.2% over 15 cycles. Fix: every switched-out plate is precharged to vdda while disabled, so it starts level with its node.

The precharge was later replaced by switches held closed while disabled (dco-fine-kick.rst).
