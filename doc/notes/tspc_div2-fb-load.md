# tspc_div2 load on fb

With the clock input of tspc_div2 wired straight to fb, successive fb periods alternated between 32.003 and 31.997 input cycles, a ±0.4 ps pattern at 62.5 MHz. The clock input capacitance of a TSPC stage depends on its internal state, so fb saw a different load on alternate edges. Removing tspc_div2 from fb removed the pattern.

tspc_div2 now has an inverter at its input, which toggles on every fb edge and so loads fb the same way each cycle. The stage itself is clocked on the falling edge of fb, which does not matter for clk_logic. The fb periods now agree within 0.0001 cycle.
