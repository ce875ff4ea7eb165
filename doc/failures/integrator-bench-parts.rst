Booster and CMFB benches lost the core's parts
==============================================

Once rcref_integrator had its layout key, signoff gave the benches only the flat extracted core, and the boosters and cmfb benches, which open loops inside the core through rcref_integrator_ota and its sibling subcircuits, stopped on an unknown subcircuit. Fix: those parts are listed in signoff/rcref.toml as cells on their schematic.
