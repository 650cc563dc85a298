# quad: clock outputs short of the rails at ss

In bench `quad` the four clkbuf outputs swing from 0.25 V to 1.35 V at ss (1.71 V, 125 C), with the tanks at 0.50 V peak differential. At tt they reach 0.04 V to 1.72 V and at ff the full rails. The 20 to 80 % rise time is 47 ps at tt, 52 ps at ss and 41 ps at ff, and the delay from the tank crossing to the 50 % output crossing is 108, 121 and 90 ps. At ss the driver can't slew its 120 fF load and the monitor input across the rails within half a cycle.

The quadrature figure does not see this, because the four buffers lose the same swing and their 50 % crossings keep their spacing. A receiver that needs full CMOS levels at ss would need a stronger driver, which costs power in the largest entry of the power budget (note "clkbuf: delay above the 60 ps target"). The figures come from `signoff sim` of bench `quad` at tt, ss and ff, with div_inbuf and div2_cml extracted and every other cell from its schematic.

The rebuilt buffer (CML pre-amplifier, AC-coupled lvt inverter, 14 / 36 um driver) gives 102.7 % at tt, 95.5 % at ss and 103.8 % at ff, and 92.5 to 103.9 % at the four crossings (signoff sim of bench quad, 2026-12-22, schematic cells with the divider extracted).
