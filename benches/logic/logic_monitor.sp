* behavioural quadrature monitor for bench logic, detector and ladder in units of qmon_lsb
* The chop reverses the skew term and the exchange reverses the port term, as in the real cells.
* The run deck sets qmon_lsb, qmon_skew, qmon_port and qmon_offset.

amonitor [c4 c3 c2 c1 c0 qmon_chop qmon_exchange] [c4a c3a c2a c1a c0a chop_a exchange_a] monitor_level
.model monitor_level dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=100p t_fall=100p)
bdetector detector 0 v={qmon_lsb*(16 + (1 - 2*v(chop_a))*(qmon_skew + (1 - 2*v(exchange_a))*qmon_port) + qmon_offset)}
bladder ladder 0 v={qmon_lsb*(16*v(c4a) + 8*v(c3a) + 4*v(c2a) + 2*v(c1a) + v(c0a))}
acompare [%vd(detector ladder)] [decision] comparator_level
.model comparator_level adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
alatch decision qmon_strobe NULL NULL qmon_out NULL comparator_latch
.model comparator_latch d_dff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=1p fall_delay=1p ic=0)

