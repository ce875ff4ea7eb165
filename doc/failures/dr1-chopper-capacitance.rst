Capacitance behind the input chopper moves the null
===================================================

The null bench takes its .ac with every input chopper switch open, so the
capacitance on the OTA side of the chopper is kept out of the computed
null, because the chopped transient swaps that charge at every chin edge
and leaves none on average. ``make dr1`` adds 30 fF at each of the OTA's
chopped gate nodes and reruns the null at tt and ss on the schematic.

In the first cut the error went from 0.16% to 0.28% at tt and from 0.71% to
1.51% at ss. Two causes were found. At ss the .ac closed the chopper
(null-ac-chopper-state.rst), so the added capacitance entered the
reference. At ss the nmos halves of the input switches are also off (vcm
near 0.91 V against a threshold near 0.86 V with body effect at -40 C), and
the 0.5 um pmos halves alone had a resistance near the attenuator's
60 kohm that moved with the signal, which breaks the averaging.

Fix: the .ac parks the chopper gates at vcm through resistors, and the pmos
switches are 8 um wide, so they stay near 3 kohm at ss. Measured with
``make dr1`` (schematic, ``--samples 0``) against the plain null bench on
the same schematic, whose estimated wire loads went with the drawn core:

.. list-table::
   :header-rows: 1

   * - Corner
     - Plain null error
     - With 30 fF
     - Move
   * - tt
     - 0.019%
     - 0.108%
     - 0.089%
   * - ss
     - 0.094%
     - 0.164%
     - 0.070%

The switch width was chosen from runs on the schematic that still carried
its estimated wire loads (5 fF on each gate node). There, 4 um pmos
switches gave 0.146% and 0.172% plain at tt and ss, and moved 0.087% and
0.110% with 30 fF, while 0.5 um switches gave 0.288% plain at ss. With
8 um switches ss gave 0.108% plain and moved 0.086%.
