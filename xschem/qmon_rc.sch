v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -900 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -880 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -860 0 0 {name=p3 lab=code0}
C {devices/ipin.sym} 40 -840 0 0 {name=p4 lab=code1}
C {devices/ipin.sym} 40 -820 0 0 {name=p5 lab=code2}
C {devices/ipin.sym} 40 -800 0 0 {name=p6 lab=code3}
C {devices/ipin.sym} 40 -780 0 0 {name=p7 lab=code4}
C {devices/ipin.sym} 40 -760 0 0 {name=p8 lab=inp}
C {devices/ipin.sym} 40 -740 0 0 {name=p9 lab=inn}
C {devices/opin.sym} 40 -720 0 0 {name=p10 lab=outp}
C {devices/opin.sym} 40 -700 0 0 {name=p11 lab=outn}
T {first section} 160 -555 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 300 -500 0 0 {name=R1P
W=1
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -530 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 300 -470 0 0 {name=l2 lab=ap}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l3 lab=vss}
T {about 2.3 k, two equal sections give the most 8 GHz loss for the settling time} 340 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -500 0 0 {name=R1N
W=1
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -530 0 0 {name=l4 lab=inn}
C {devices/lab_pin.sym} 600 -470 0 0 {name=l5 lab=an}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l6 lab=vss}
T {same as R1P} 640 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -500 0 0 {name=C1P model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -530 0 0 {name=l7 lab=ap}
C {devices/lab_pin.sym} 900 -470 0 0 {name=l8 lab=vss}
T {about 0.17 pF, 0.07 step of 8 GHz ripple left and 18 ns to a tenth of a step at tt} 940 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -500 0 0 {name=C1N model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -530 0 0 {name=l9 lab=an}
C {devices/lab_pin.sym} 1200 -470 0 0 {name=l10 lab=vss}
T {same as C1P} 1240 -455 0 0 0.2 0.2 {}
T {second section, held while the code is not zero} 160 -295 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 300 -240 0 0 {name=R2P
W=1
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -270 0 0 {name=l11 lab=ap}
C {devices/lab_pin.sym} 300 -210 0 0 {name=l12 lab=bp}
C {devices/lab_pin.sym} 280 -240 0 0 {name=l13 lab=vss}
T {same as R1P} 340 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -240 0 0 {name=R2N
W=1
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -270 0 0 {name=l14 lab=an}
C {devices/lab_pin.sym} 600 -210 0 0 {name=l15 lab=bn}
C {devices/lab_pin.sym} 580 -240 0 0 {name=l16 lab=vss}
T {same as R1P} 640 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -240 0 0 {name=MSP
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l17 lab=bp}
C {devices/lab_pin.sym} 880 -240 0 0 {name=l18 lab=hold}
C {devices/lab_pin.sym} 920 -210 0 1 {name=l19 lab=outp}
C {devices/lab_pin.sym} 920 -240 0 1 {name=l20 lab=vdd}
T {pfet, the nodes sit near vdd; about 3 k on, small beside R2P, and 0.5 fC of channel charge} 940 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -240 0 0 {name=MSN
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l21 lab=bn}
C {devices/lab_pin.sym} 1180 -240 0 0 {name=l22 lab=hold}
C {devices/lab_pin.sym} 1220 -210 0 1 {name=l23 lab=outn}
C {devices/lab_pin.sym} 1220 -240 0 1 {name=l24 lab=vdd}
T {same as MSP, so the injected charge is common mode} 1240 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -240 0 0 {name=C2P model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -270 0 0 {name=l25 lab=outp}
C {devices/lab_pin.sym} 1500 -210 0 0 {name=l26 lab=vss}
T {same as C1P, also the hold capacitor against the comparator kickback} 1540 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -240 0 0 {name=C2N model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -270 0 0 {name=l27 lab=outn}
C {devices/lab_pin.sym} 1800 -210 0 0 {name=l28 lab=vss}
T {same as C1P} 1840 -195 0 0 0.2 0.2 {}
T {hold while any code bit is high} 160 -35 0 0 0.3 0.3 {}
T {The sequencer presents code 0 while the filter settles and changes one bit at an edge during a conversion, so hold never glitches open.} 160 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 80 0 0 {name=MNP[4:0]
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 50 0 1 {name=l29 lab=vdd,stack[4:1]}
C {devices/lab_pin.sym} 280 80 0 0 {name=l30 lab=code4,code3,code2,code1,code0}
C {devices/lab_pin.sym} 320 110 0 1 {name=l31 lab=stack[4:1],track}
C {devices/lab_pin.sym} 320 80 0 1 {name=l32 lab=vdd}
T {five-input nor, a slow rise only opens the hold} 340 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 80 0 0 {name=MNN[4:0]
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 50 0 1 {name=l33 lab=track}
C {devices/lab_pin.sym} 580 80 0 0 {name=l34 lab=code4,code3,code2,code1,code0}
C {devices/lab_pin.sym} 620 110 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 620 80 0 1 {name=l36 lab=vss}
T {minimum, closes the hold within 100 ps of the first code bit} 640 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 80 0 0 {name=MHN
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 50 0 1 {name=l37 lab=hold}
C {devices/lab_pin.sym} 880 80 0 0 {name=l38 lab=track}
C {devices/lab_pin.sym} 920 110 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 920 80 0 1 {name=l40 lab=vss}
T {hold driver, static} 940 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 80 0 0 {name=MHP
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1180 80 0 0 {name=l42 lab=track}
C {devices/lab_pin.sym} 1220 110 0 1 {name=l43 lab=hold}
C {devices/lab_pin.sym} 1220 80 0 1 {name=l44 lab=vdd}
T {p:n 2:1, both switch gates switch together} 1240 125 0 0 0.2 0.2 {}
T {wire loads} 160 285 0 0 0.3 0.3 {}
C {devices/capa.sym} 300 340 0 0 {name=Cw1[1:0] m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 300 310 0 0 {name=l45 lab=ap,an}
C {devices/lab_pin.sym} 300 370 0 0 {name=l46 lab=vss}
T {between the sections} 340 385 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 340 0 0 {name=Cw2[1:0] m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 600 310 0 0 {name=l47 lab=outp,outn}
C {devices/lab_pin.sym} 600 370 0 0 {name=l48 lab=vss}
T {route to the comparator} 640 385 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 340 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 900 310 0 0 {name=l49 lab=hold}
C {devices/lab_pin.sym} 900 370 0 0 {name=l50 lab=vss}
T {both switch gates} 940 385 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 340 0 0 {name=Cw4[4:0] m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 310 0 0 {name=l51 lab=code4,code3,code2,code1,code0}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l52 lab=vss}
T {code taps from the ladder's lines} 1240 385 0 0 0.2 0.2 {}
