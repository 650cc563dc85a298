* park divider, switched onto vctrl and the C1 node

.subckt park_model park vctrl vc1 vpark=0.9 rctrl=1k rc1=1k edge=100p
aswitch [park] [on] park_switch
.model park_switch dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise={edge} t_fall={edge})
bctrl vctrl 0 i={v(on)*(v(vctrl) - vpark)/rctrl}
bc1 vc1 0 i={v(on)*(v(vc1) - vpark)/rc1}
.ends park_model
