feedback divider testbench
.include tt.spice
.include ../../build/netlist/div_inbuf.spice
.include ../../build/netlist/div2_cml.spice
.include ../../build/netlist/cml2cmos.spice
.include ../../build/netlist/tspc_div16.spice
.include ../../build/netlist/tspc_div2.spice
.include ../../spice/divider.spice
.option method=trap
.csparam vsupply={vdd}
.csparam fsig={fin}

.param fin=4g
.param rtank=250 ltank=1n
.param ctank={1/(39.4784176*fin*fin*ltank) - 5f}
.param idrive={0.45/rtank}

* supplies and bias, ramped so every run also checks start-up
vdd vdd 0 pwl(0 0 2n {vdd})
vref ref 0 pwl(0 0 2n {vdd})
ibias ref vbn 20u
xmbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tanks, norton drive into parallel rlc, q lags i by 90 deg
vcm cm 0 {0.5*vdd}
ii_p cm ti_p sin(0 {idrive} {fin} 0 0 0)
ii_n cm ti_n sin(0 {idrive} {fin} 0 0 180)
iq_p cm tq_p sin(0 {idrive} {fin} 0 0 -90)
iq_n cm tq_n sin(0 {idrive} {fin} 0 0 90)
rti_p ti_p cm {rtank}
rti_n ti_n cm {rtank}
rtq_p tq_p cm {rtank}
rtq_n tq_n cm {rtank}
lti_p ti_p cm {ltank}
lti_n ti_n cm {ltank}
ltq_p tq_p cm {ltank}
ltq_n tq_n cm {ltank}
cti_p ti_p cm {ctank}
cti_n ti_n cm {ctank}
ctq_p tq_p cm {ctank}
ctq_n tq_n cm {ctank}

* current sense into the divider
vsi_p ti_p li_p 0
vsi_n ti_n li_n 0
vsq_p tq_p lq_p 0
vsq_n tq_n lq_n 0

xdut vdd 0 li_p li_n lq_p lq_n fb clk_logic vbn divider
cfb fb 0 10f
clogic clk_logic 0 20f

.control
set num_threads=1
tran 1p 100n 0 4p

* divide ratios from successive rising edges
let vmid = 0.5*vsupply
let vlow = 0.1*vsupply
let vhigh = 0.9*vsupply
let k = 2
while k < 11
  unlet tfb1 tfb2 cycles
  meas tran tfb1 when v(fb)=$&vmid rise=$&k
  let k1 = k + 1
  meas tran tfb2 when v(fb)=$&vmid rise=$&k1
  let cycles = (tfb2 - tfb1) * fsig
  print k cycles
  let k = k + 1
end
meas tran tlg1 when v(clk_logic)=$&vmid rise=2
meas tran tlg2 when v(clk_logic)=$&vmid rise=5
let logic_cycles = (tlg2 - tlg1) * fsig / 3
print logic_cycles

* fb edge, and its place after the falling zero crossing of the i tank
meas tran trise trig v(fb) val=$&vlow rise=8 targ v(fb) val=$&vhigh rise=8
meas tran tfall trig v(fb) val=$&vhigh fall=8 targ v(fb) val=$&vlow fall=8
meas tran tfb when v(fb)=$&vmid rise=8
meas tran tzero when v(li_p)=v(li_n) fall=40
let lag = (tfb - tzero) - floor((tfb - tzero) * fsig) / fsig
print lag

* duty of the 2 GHz cmos clock
meas tran thigh1 when v(xdut.half)=$&vmid rise=150
meas tran tlow when v(xdut.half)=$&vmid fall=150
meas tran thigh2 when v(xdut.half)=$&vmid rise=151
let duty = (tlow - thigh1) / (thigh2 - thigh1)
print duty

* supply, after vbn has recovered from the power-up kick
meas tran idd avg i(vdd) from=60n to=100n

* input capacitance of each side from the fundamental of its current, over a whole number of cycles
linearize
let wt = 2*pi*fsig*time
let cw = cos(wt)
let sw = sin(wt)
let vic = v(li_p)*cw
let vis = v(li_p)*sw
let iic = i(vsi_p)*cw
let iis = i(vsi_p)*sw
let vqc = v(lq_p)*cw
let vqs = v(lq_p)*sw
let iqc = i(vsq_p)*cw
let iqs = i(vsq_p)*sw
meas tran avic integ vic from=20n to=100n
meas tran avis integ vis from=20n to=100n
meas tran aiic integ iic from=20n to=100n
meas tran aiis integ iis from=20n to=100n
meas tran avqc integ vqc from=20n to=100n
meas tran avqs integ vqs from=20n to=100n
meas tran aiqc integ iqc from=20n to=100n
meas tran aiqs integ iqs from=20n to=100n
let cin_i = (aiic*avis - aiis*avic) / (avic^2 + avis^2) / (2*pi*fsig)
let cin_q = (aiqc*avqs - aiqs*avqc) / (avqc^2 + avqs^2) / (2*pi*fsig)
let cin_mismatch = cin_q / cin_i - 1
print cin_i cin_q cin_mismatch
.endc
.end
