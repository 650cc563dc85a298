# pfd_tspc: slow reference edge against a fast feedback edge

Once the outputs reached the rails, the zero-charge offset at tt was +10.9 ps, and at zero offset the up_n pulse was 10.9 ps shorter than dn_n. The two flip-flops are identical, but their clocks were not. With the loads of the loop (the refbuf wire and 10 fF of logic on ref) the reference edge at the detector was 101 ps (10-90 %), while the feedback edge from a copy of the divider output inverter was 45 ps. The clocked nfet at the bottom of the evaluating stack discharges up_n late when its gate rises slowly, so the detector fires later on the slow input than the mid-supply crossing suggests.

The reference buffer was widened to 2.6/1.1 um and 8.0/3.2 um, which gives a 62 ps reference edge in the loop load. The zero-charge offset is now +3.0 ps at tt. At that offset up_n and dn_n differ by 0.3 ps, so the remainder is the 17 ps edge difference that is left, and the pump and the output inverters add almost nothing. With the filter presets held and the pump disabled the filter gains 0.005 fC per cycle, and with both inputs quiet it gains nothing measurable, so leakage plays no part.

At ss and ff the zero-charge offset is +2.6 and +3.0 ps at vcp = 1.07 V, and it stays within +1.9 to +5.7 ps at 0.6 and 1.3 V, where the static up/down mismatch of the pump adds to it.
