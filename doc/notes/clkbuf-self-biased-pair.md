# clkbuf: complementary self-biased first stage

The first cut used a complementary differential pair with both tails driven from the output common mode through two res_high_po resistors. Driven from a 0.9 V tank common mode, its outputs settled at 0.73 to 0.78 V with the PMOS tail in triode (tail node within 60 mV of vdd), and the output never switched at tt, even with the stage drawing 0.77 mA.

The input common mode sits above the point where the NMOS and PMOS pairs balance, so the self-bias loop runs out of range on the PMOS side and the stage gives only about 1 V of swing, centred below the trip point of the next inverter. At 4 GHz the swing is further cut by the load of the next stage.

The stage was replaced by AC-coupled, self-biased inverters (see the note on the input common mode).
