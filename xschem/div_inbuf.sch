v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -780 0 0 {name=p1 lab=vdd}
C {devices/ipin.sym} 40 -760 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -740 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 40 -720 0 0 {name=p4 lab=inn}
C {devices/opin.sym} 40 -700 0 0 {name=p5 lab=outp}
C {devices/opin.sym} 40 -680 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} 40 -660 0 0 {name=p7 lab=vbn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -600 0 0 {name=C1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -630 0 1 {name=l1 lab=inp}
C {devices/lab_pin.sym} 300 -570 0 1 {name=l2 lab=gp}
T {32 fF ac coupling, tank common mode is too low for the pair} 360 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -600 0 0 {name=C2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -630 0 1 {name=l3 lab=inn}
C {devices/lab_pin.sym} 720 -570 0 1 {name=l4 lab=gn}
T {as C1} 780 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1140 -600 0 0 {name=R1
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1140 -630 0 1 {name=l5 lab=gp}
C {devices/lab_pin.sym} 1140 -570 0 1 {name=l6 lab=bias}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l7 lab=vss}
T {20 kOhm gate feed, corner far below 4 GHz} 1200 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 -600 0 0 {name=R2
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 -630 0 1 {name=l8 lab=gn}
C {devices/lab_pin.sym} 1560 -570 0 1 {name=l9 lab=bias}
C {devices/lab_pin.sym} 1540 -600 0 0 {name=l10 lab=vss}
T {as R1} 1620 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -440 0 0 {name=R3
W=0.35
L=25
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -470 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 300 -410 0 1 {name=l12 lab=bias}
C {devices/lab_pin.sym} 280 -440 0 0 {name=l13 lab=vss}
T {gate bias near 1.2 V} 360 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 -440 0 0 {name=R4
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l14 lab=bias}
C {devices/lab_pin.sym} 720 -410 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 700 -440 0 0 {name=l16 lab=vss}
T {long, so the divider draws about 25 uA} 780 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -440 0 0 {name=M1
L=0.15
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 -470 0 1 {name=l17 lab=outn}
C {devices/lab_pin.sym} 1120 -440 0 0 {name=l18 lab=gp}
C {devices/lab_pin.sym} 1160 -410 0 1 {name=l19 lab=tail}
C {devices/lab_pin.sym} 1160 -440 0 1 {name=l20 lab=vss}
T {small pair, fully switched} 1230 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -440 0 0 {name=M2
L=0.15
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -470 0 1 {name=l21 lab=outp}
C {devices/lab_pin.sym} 1540 -440 0 0 {name=l22 lab=gn}
C {devices/lab_pin.sym} 1580 -410 0 1 {name=l23 lab=tail}
C {devices/lab_pin.sym} 1580 -440 0 1 {name=l24 lab=vss}
T {as M1} 1650 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -280 0 0 {name=M3
L=1
W=80
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -310 0 1 {name=l25 lab=tail}
C {devices/lab_pin.sym} 280 -280 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l28 lab=vss}
T {20 units of 20 uA} 390 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -280 0 0 {name=M4
L=0.15
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -310 0 1 {name=l29 lab=outp}
C {devices/lab_pin.sym} 700 -280 0 0 {name=l30 lab=gp}
C {devices/lab_pin.sym} 740 -250 0 1 {name=l31 lab=outp}
C {devices/lab_pin.sym} 740 -280 0 1 {name=l32 lab=vss}
T {cancels the miller part of cgd, so the input c does not follow the output load} 810 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -280 0 0 {name=M5
L=0.15
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 -310 0 1 {name=l33 lab=outn}
C {devices/lab_pin.sym} 1120 -280 0 0 {name=l34 lab=gn}
C {devices/lab_pin.sym} 1160 -250 0 1 {name=l35 lab=outn}
C {devices/lab_pin.sym} 1160 -280 0 1 {name=l36 lab=vss}
T {as M4} 1230 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 -280 0 0 {name=R5
W=0.69
L=2.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 -310 0 1 {name=l37 lab=top}
C {devices/lab_pin.sym} 1560 -250 0 1 {name=l38 lab=outn}
C {devices/lab_pin.sym} 1540 -280 0 0 {name=l39 lab=vss}
T {load, about 0.5 V swing} 1620 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -120 0 0 {name=R6
W=0.69
L=2.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -150 0 1 {name=l40 lab=top}
C {devices/lab_pin.sym} 300 -90 0 1 {name=l41 lab=outp}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l42 lab=vss}
T {as R5} 360 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 -120 0 0 {name=R7
W=1.41
L=1.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 720 -90 0 1 {name=l44 lab=top}
C {devices/lab_pin.sym} 700 -120 0 0 {name=l45 lab=vss}
T {shifts output down for the clock pairs} 780 -130 0 0 0.2 0.2 {}
