Integrator reset dead at ss
===========================

A reset switch of standard devices did not conduct at ss, -40 C, 1.62 V, with the outputs near 0.85 V. Fix: the reset is an lvt transmission gate.
