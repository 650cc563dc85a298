v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -600 0 0 {name=p1 lab=vdd}
C {devices/ipin.sym} 40 -580 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -560 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 40 -540 0 0 {name=p4 lab=inn}
C {devices/opin.sym} 40 -520 0 0 {name=p5 lab=out}
C {devices/ipin.sym} 40 -500 0 0 {name=p6 lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 300 -500 0 0 {name=M1
L=0.15
W=8
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l1 lab=xn}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l2 lab=gp}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l4 lab=vss}
T {input inverter, p:n 4:1 puts the trip near vdd/2, L=0.15 for speed, area for matching} 340 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=M2
L=0.15
W=32
nf=16
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l6 lab=gp}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l7 lab=xn}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l8 lab=vdd}
T {2 um fingers, drives the output driver directly} 640 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -500 0 0 {name=M3
L=0.15
W=8
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -530 0 1 {name=l9 lab=xp}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l10 lab=gn}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 920 -500 0 1 {name=l12 lab=vss}
T {copy of the input inverter on inn, keeps the tank load equal} 940 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -500 0 0 {name=M4
L=0.15
W=32
nf=16
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -530 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l14 lab=gn}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l15 lab=xp}
C {devices/lab_pin.sym} 1220 -500 0 1 {name=l16 lab=vdd}
T {same as M2} 1240 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -500 0 0 {name=C1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -530 0 0 {name=l17 lab=inp}
C {devices/lab_pin.sym} 1500 -470 0 0 {name=l18 lab=gp}
T {ac coupling, 288 fF against about 45 fF of gate, tank common mode blocked} 1540 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -240 0 0 {name=C2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -270 0 0 {name=l19 lab=inn}
C {devices/lab_pin.sym} 300 -210 0 0 {name=l20 lab=gn}
T {same as C1} 340 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -240 0 0 {name=R1
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -270 0 0 {name=l21 lab=xn}
C {devices/lab_pin.sym} 600 -210 0 0 {name=l22 lab=gp}
C {devices/lab_pin.sym} 580 -240 0 0 {name=l23 lab=vss}
T {18.6k self-bias, holds gp at the average of xn} 640 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -240 0 0 {name=R2
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -270 0 0 {name=l24 lab=xp}
C {devices/lab_pin.sym} 900 -210 0 0 {name=l25 lab=gn}
C {devices/lab_pin.sym} 880 -240 0 0 {name=l26 lab=vss}
T {same as R1} 940 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -240 0 0 {name=M13
L=0.15
W=12
nf=6
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l27 lab=out}
C {devices/lab_pin.sym} 1180 -240 0 0 {name=l28 lab=xn}
C {devices/lab_pin.sym} 1220 -210 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 1220 -240 0 1 {name=l30 lab=vss}
T {output driver, 120 fF in 40 ps, p:n sized for equal edges} 1240 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -240 0 0 {name=M14
L=0.15
W=40
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1480 -240 0 0 {name=l32 lab=xn}
C {devices/lab_pin.sym} 1520 -210 0 1 {name=l33 lab=out}
C {devices/lab_pin.sym} 1520 -240 0 1 {name=l34 lab=vdd}
T {2 um fingers, sets the rising edge} 1540 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 20 0 0 {name=M15
L=0.15
W=12
nf=6
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -10 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 280 20 0 0 {name=l36 lab=xp}
C {devices/lab_pin.sym} 320 50 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 320 20 0 1 {name=l38 lab=vss}
T {dummy gate on xp, same as the driver on xn} 340 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 20 0 0 {name=M16
L=0.15
W=40
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -10 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 580 20 0 0 {name=l40 lab=xp}
C {devices/lab_pin.sym} 620 50 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 620 20 0 1 {name=l42 lab=vdd}
T {dummy gate, no switching power} 640 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 20 0 0 {name=M17
L=1
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -10 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 880 20 0 0 {name=l44 lab=vbn}
C {devices/lab_pin.sym} 920 50 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 920 20 0 1 {name=l46 lab=vss}
T {vbn unused, ends on this gate} 940 65 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 20 0 0 {name=Cw1 m=1 value=8f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 -10 0 0 {name=l47 lab=inp}
C {devices/lab_pin.sym} 1200 50 0 0 {name=l48 lab=vss}
T {lead and mim bottom plate} 1240 65 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 20 0 0 {name=Cw2 m=1 value=8f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1500 -10 0 0 {name=l49 lab=inn}
C {devices/lab_pin.sym} 1500 50 0 0 {name=l50 lab=vss}
T {lead and mim bottom plate} 1540 65 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 280 0 0 {name=Cw3 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 300 250 0 0 {name=l51 lab=out}
C {devices/lab_pin.sym} 300 310 0 0 {name=l52 lab=vss}
T {driver drains to the port} 340 325 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 280 0 0 {name=Cw4 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 600 250 0 0 {name=l53 lab=vbn}
C {devices/lab_pin.sym} 600 310 0 0 {name=l54 lab=vss}
