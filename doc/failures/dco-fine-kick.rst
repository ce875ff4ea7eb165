Ring node n1 kicked below ground by the fine bank
=================================================

The dco_glitch bench read n1 at -0.69 V at tt and -0.75 V at ff (``signoff sim signoff/rcref.toml dco_glitch --corner CORNER`` at commit eda1c0c), against the -0.3 V that dco_node_min allows. It happens in every change that takes the fine field from 63 to 0 as the first change after enable, from 7,63 to 8,0 as well as to 7,0. While disabled, every switched-out fine plate is precharged to vdda. When the whole fine bank is switched in at once, in n1's window while n1 is low, those bottom plates fall to ground and pull n1 down through the series units. The worst change lands five twelfths of a period after the fourth rising edge of clk.

Fix: the precharge is gone. Every bank switch is held closed while the DCO is disabled (its code gate is a NAND of the code bit and a delayed copy of en), so every plate sits at ground, and each node's switches take the code in that node's first window after enable. A window opens as its node's driver turns it upwards, at the node's lowest point, so a plate that opens there starts level with its node. dco_glitch now reads n1, n2 and n3 and every switched plate at tt, ss and ff (design_review.rst, R4-2 and R4-6).
