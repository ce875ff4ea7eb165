Bias start-up does not re-arm after a supply dip
================================================

The start-up of rcref_bias fired once per rising en. Its sense node was reset only while en was low and was held high by a copy of the core current, so a supply dip that stopped the core with en high left sense high and the kick off. A dip to 1.0 V for 2 us recovered at tt, ss and ff, because the core kept a few nanoamperes and the mirror restarted it. A dip to 0.4 V at ss (-40 C) left the bias at 1% of its value 5 us after the supply returned (bias bench, 99.1% error). A first stack that pulled sense down to nbias, rather than to vss, missed the dead core after a dip to 0 V at ss, where nbias floated at 0.55 V, pdiode rose only to 1.16 V and sense was coupled back up to 1.25 V. Fix: the keeper on nbias was replaced by three long NMOS in series whose gates sit on pdiode. pdiode rises toward vdda whenever the core stops, so the stack pulls sense down and the kick fires again, while a running core holds pdiode low enough that the stack draws at most 59 nA (ff). The bias bench now dips vdda to 1.0 V and to 0.4 V with en high, and the bias is back within 0.07% 5 us after either dip at tt, ss and ff.
