Capacitance behind the input chopper moves the null
===================================================

The null bench takes its .ac with every input chopper switch open, so the
capacitance on the OTA side of the chopper is kept out of the computed
null, on the reasoning that the chopped transient swaps that charge at
every chin edge and leaves none on average. ``make dr1`` adds 30 fF at each
of the OTA's chopped gate nodes and reruns the null. The error went from
0.16% to 0.28% at tt and from 0.71% to 1.51% at ss, against the 0.1% move
the design review allows. The mechanism is not analysed yet, and no fix is
in place. The case stays in signoff/pending as dr1_added_capacitance.
