* nominal parameters of the behavioural loop, design values at tt before any fit
* Band 4 runs at 4.000 GHz at vctrl 0.9 V with a band step of about 80 MHz and Kvco of about 280 MHz/V.

.param vsupply=1.8

.param pfd_clk_delay=60p pfd_reset_pulse=184p

.param pump_vmid=0.9 pump_vlow=0.4 pump_vhigh=1.4 pump_edge=20p
.param pump_iup0=396u pump_iup1=0 pump_iup2=0 pump_idn0=400u pump_idn1=0 pump_idn2=0

.param filter_r1=6.38k filter_c1=84.0p filter_c2=0.90p filter_r3=1.22k filter_cctrl=20f

.param park_v=0.9 park_rctrl=1k park_rc1=1k

.param vco_fnorm=4e9 vco_y0=0.84 vco_yband=0.04 vco_yv1=-0.14 vco_yv2=0 vco_yv3=0 vco_yv4=0
.param vco_c0=0.65p vco_cband=0 vco_c1=-0.6p vco_c2=0 vco_c3=0 vco_c4=0
.param vco_vmid=0.9 vco_vmin=0.1 vco_vmax=1.7

.param divider_delay=300p divider_delay_logic=100p
