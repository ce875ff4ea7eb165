Kit resistors written as R elements
===================================

rcref_integrator first wrote its res_high_po resistors with an r prefix. signoff's netlister turns them into subcircuit calls, but ngspice on the raw file reads the third node as a model name and stops. Fix: every kit resistor is a subcircuit instance with an x prefix, as in the other cells.
