DCO range short of the trim target at ss
========================================

At ss the DCO reaches 9.407 to 15.201 MHz, and 16 MHz trimmed at 27 C moves to 16.468 MHz at -40 C with the bridge's null (418.773 kHz against 406.866 kHz at 27 C). That point lies 2.28 top coarse steps above the fastest code, so dco.range_margin_steps is -2.279 against the 1 step that dco_range_margin needs (``signoff sim signoff/rcref.toml dco --corner ss`` at commit eda1c0c). The range sits low at ss because the ring slows more than the bridge at -40 C and 1.62 V. Its mid code runs 12.4% under 32 times the null there, against 0.3% over at tt and 7.8% over at ff.

Fix: the ring now follows the bridge to within a few percent at tt, ss and ff (dco-tracking.rst), and its range holds every lock point at least one coarse step inside both ends at every locked corner.
