cadquadclock loop on behavioural blocks, 125 MHz reference, N = 32

.param fref=125e6 ndiv=32 fvco={fref*ndiv}
.param kvco=200e6 vmid=0.9 vpreset=0.9
.param icp=400u r1=5k c1=70p c2=1.75p r3=1.5k c3=0.8p
.param tref0=2n phase_error=700p
* first feedback edge phase_error after the first reference edge
.param phase0={ndiv - fvco*(tref0 + phase_error)}

* reference
vref ref 0 pulse(0 1.8 {tref0 - 10p} 20p 20p {0.5/fref - 20p} {1/fref})

* pfd, reset pulse about 150 ps
aadc [ref fb] [dref dfb] adc_pfd
aone one high
aup one dref NULL reset up NULL dff_pfd
adn one dfb NULL reset dn NULL dff_pfd
aand [up dn] reset and_reset
adac [up dn] [up_a dn_a] dac_pfd

.model adc_pfd adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model high d_pullup(load=1f)
.model dff_pfd d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p ic=0)
.model and_reset d_and(rise_delay=139p fall_delay=1p)
.model dac_pfd dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p)

* pump
bpump 0 vcp i={icp*(v(up_a) - v(dn_a))}

* filter, c3 stands for the varactors
r1 vcp vc1 {r1}
c1 vc1 0 {c1}
c2 vcp 0 {c2}
r3 vcp vctrl {r3}
c3 vctrl 0 {c3}

* vco excess phase in cycles, 1 V a cycle
bvco 0 excess i={1p*kvco*(v(vctrl) - vmid)}
cvco excess 0 1p

* divide by 32 from the total phase
bfb fb 0 v={0.9 + 0.9*tanh(40*sin(2*pi*(fvco*time + phase0 + v(excess))/ndiv))}

.ic v(vcp)={vpreset} v(vc1)={vpreset} v(vctrl)={vpreset} v(excess)=0
.option method=trap reltol=1e-4
* the adc bridge moves each edge to the next time point, so the step is held to 2 ps
* (1 ps changes the final offset by under 0.1 ps)
.tran 1p 1.2u 0 2p uic

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata loop_behavioural.txt v(ref) v(fb) v(vctrl) v(vc1) v(up_a) v(dn_a)
.endc
.end
