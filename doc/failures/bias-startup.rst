Bias start-up branch current
============================

The start-up branch of rcref_bias drew 80 nA at ff once the bias had started, close to the 0.1 uA allowed, with its keeper at L = 8 um. Fix: the keeper was lengthened to L = 12 um, and the branch draws 54 nA at ff.
