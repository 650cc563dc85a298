# loop: vctrl kicked by the tank's initial condition

With the pump disabled, vcp rose from its 1.07 V preset to 1.19 V within the first few ns of a run. The tank .ic (1.025 and 0.975 V) sits about 0.13 V below the tank's own common mode of 1.13 V at tt. When the tank settles, the step couples through the varactors' gate capacitance (about 0.6 pF) into vctrl and C2, and the charge then spreads into C1 over a few hundred ns, moving it by about 1 mV.

The effect is a short frequency error at the start of the run that the loop absorbs. The .ic is kept differential and small, since a larger swing puts a large DC current through the coil in the operating point.
