* phase-frequency detector, two flip-flops reset through a delay

.subckt pfd_model ref fb up dn clk_delay=50p reset_pulse=180p
aone one pfd_high
aup one ref NULL reset up NULL pfd_flop
adn one fb NULL reset dn NULL pfd_flop
aboth [up dn] reset pfd_reset
.model pfd_high d_pullup(load=1f)
.model pfd_flop d_dff(clk_delay={clk_delay} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
* the flop adds its own 1 ps of reset delay to the gate's
.model pfd_reset d_and(rise_delay={reset_pulse - 1p} fall_delay=1p)
.ends pfd_model
