* charge pump, fitted up and down currents against the output voltage

.subckt pump_model up dn en out
+ vsupply=1.8 vmid=0.9 vlow=0.3 vhigh=1.5 edge=20p
+ iup0=400u iup1=0 iup2=0 idn0=400u idn1=0 idn2=0
aswitch [up dn en] [upa dna ena] pump_switch
.model pump_switch dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise={edge} t_fall={edge})

* each current is held at its end value outside the fitted range and falls to zero at its rail
bup 0 out i={v(ena)*v(upa)*(iup0 + iup1*(min(max(v(out), vlow), vhigh) - vmid) + iup2*pow(min(max(v(out), vlow), vhigh) - vmid, 2))
+ *min(1, max(0, (vsupply - v(out))/(vsupply - vhigh)))}
bdn out 0 i={v(ena)*v(dna)*(idn0 + idn1*(min(max(v(out), vlow), vhigh) - vmid) + idn2*pow(min(max(v(out), vlow), vhigh) - vmid, 2))
+ *min(1, max(0, v(out)/vlow))}
.ends pump_model
