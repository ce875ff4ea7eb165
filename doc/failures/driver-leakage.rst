Disabled current at ff
======================

The first full sign-off run gave 6.06 uA of disabled analog current at ff, 1.98 V, 85 C, against 1 uA. An operating point with every block on its own supply put 5.85 uA in rcref_driver, whose six 30 um output PMOS of L = 0.15 um leak about 45 nA/um there, and whose chopper clock outputs stayed high or low with en low. Fix: the six output PMOS are pfet_01v8_hvt of 60 um, which gives 84 ohm at ss, and the chopper clock gates take en, so every driver output parks low. The driver's share fell to 0.29 uA in the same operating point.
