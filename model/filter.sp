* loop filter, R1-C1 parallel with C2, then R3 into the varactors

.subckt filter_model vcp vc1 vctrl r1=5k c1=70p c2=1.75p r3=1.5k cctrl=20f
r1 vcp vc1 {r1}
c1 vc1 0 {c1}
c2 vcp 0 {c2}
r3 vcp vctrl {r3}
cctrl vctrl 0 {cctrl}
.ends filter_model
