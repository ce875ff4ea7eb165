Runt clock pulse when the code changes
======================================

In the production test a load of a new code while the ring runs gave one clock period of 6.8 ns at tt, against 65 ns. rcref_ctrl changes the code just after a rising clk edge, which is the moment n3 crosses its sense threshold upwards. A coarse capacitor switched onto n3 then shares charge with its bottom plate and pulls n3 back under the threshold, and the sense inverter gives a second edge. The dco_glitch bench, which changes the code from 7,63 to 8,0 and back at twelve phases of the ring, gave a shortest cycle of 6.1 ns with the change at the clk edge and cycles down to 42 ns for changes up to a sixth of a period later (``signoff sim signoff/rcref.toml dco_glitch --corner tt``, before the fix).

Fix: each node's bank gates take the code through a pass gate that is open only while that node is low and one crossing away from its next edge. The window of n1 and the fine tap runs from n2 falling to n3 falling, that of n2 from n3 falling to n1 rising, and that of n3 from n1 rising to n2 rising. Between windows a keeper holds each gate, and the windows stay open while the ring is disabled. The shortest cycle over a change is now 0.9997 of the faster code's settled period at tt, 0.9998 at ss and 0.9989 at ff (the same command at each corner). With the fine bank on n1 and stage 1 scaled from stage 2 it is 0.9993 at tt, 0.9998 at ss and 0.9989 at ff.

The first pass gates left each gate floating between windows. An off switch's gate was then lifted by its plate's swing, and the largest fine step at ff grew from 0.145% to 0.150%, over its 0.15% limit. A keeper on each gate holds it, and the step is 0.146% again. A weak always-on keeper (2 um long feedback inverter) first took its place, but at ss the code inverter lost the ratioed fight, so the coarse gates kept 0 and the ring ran 19% fast. The keeper's feedback is now switched off while its window is open.

Kit latches were tried first. In simulation one of them lost its state as its gate closed, within one time step, and they tripled the bench's CPU time, so the pass gates replaced them.

Each retimed gate also carries a 20 fF MIM hold capacitor, because a keeper of a few femtofarads could land in its other state within one long time step of the simulator (prodtest-code-search.rst). The shortest cycle with the capacitors is 0.9998 of the faster code's settled period at tt (``signoff sim signoff/rcref.toml dco_glitch --corner tt``, change at the fourth edge).
