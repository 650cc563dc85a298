v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -780 0 0 {name=p1 lab=vdd}
C {devices/ipin.sym} 40 -760 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -740 0 0 {name=p3 lab=clk}
C {devices/opin.sym} 40 -720 0 0 {name=p4 lab=out}
T {stage 1, sized for 2.2 GHz at ss} 200 -675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=MP11
L=0.15
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l2 lab=q1}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l3 lab=a11}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l4 lab=vdd}
T {input latch, open while clk is low} 390 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -600 0 0 {name=MP12
L=0.15
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -630 0 1 {name=l5 lab=a11}
C {devices/lab_pin.sym} 700 -600 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 740 -570 0 1 {name=l7 lab=n11}
C {devices/lab_pin.sym} 740 -600 0 1 {name=l8 lab=vdd}
T {as MP11} 810 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -600 0 0 {name=MN11
L=0.15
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
C {devices/lab_pin.sym} 1160 -630 0 1 {name=l9 lab=n11}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l10 lab=q1}
C {devices/lab_pin.sym} 1160 -570 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1160 -600 0 1 {name=l12 lab=vss}
T {discharges n1 while q is high} 1230 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -600 0 0 {name=MP13
L=0.15
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -630 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1540 -600 0 0 {name=l14 lab=clk}
C {devices/lab_pin.sym} 1580 -570 0 1 {name=l15 lab=n12}
C {devices/lab_pin.sym} 1580 -600 0 1 {name=l16 lab=vdd}
T {precharge while clk is low} 1650 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -440 0 0 {name=MN12
L=0.15
W=1.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l17 lab=n12}
C {devices/lab_pin.sym} 280 -440 0 0 {name=l18 lab=n11}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l19 lab=a12}
C {devices/lab_pin.sym} 320 -440 0 1 {name=l20 lab=vss}
T {evaluate, stacked pair} 390 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -440 0 0 {name=MN13
L=0.15
W=1.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -470 0 1 {name=l21 lab=a12}
C {devices/lab_pin.sym} 700 -440 0 0 {name=l22 lab=clk}
C {devices/lab_pin.sym} 740 -410 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 740 -440 0 1 {name=l24 lab=vss}
T {as MN12} 810 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -440 0 0 {name=MP14
L=0.15
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 -470 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1120 -440 0 0 {name=l26 lab=n12}
C {devices/lab_pin.sym} 1160 -410 0 1 {name=l27 lab=q1}
C {devices/lab_pin.sym} 1160 -440 0 1 {name=l28 lab=vdd}
T {output stage, q floats while clk is low} 1230 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -440 0 0 {name=MN14
L=0.15
W=1.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -470 0 1 {name=l29 lab=q1}
C {devices/lab_pin.sym} 1540 -440 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 1580 -410 0 1 {name=l31 lab=a13}
C {devices/lab_pin.sym} 1580 -440 0 1 {name=l32 lab=vss}
T {pulls q down on the rising clk} 1650 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -280 0 0 {name=MN15
L=0.15
W=1.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -310 0 1 {name=l33 lab=a13}
C {devices/lab_pin.sym} 280 -280 0 0 {name=l34 lab=n12}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l36 lab=vss}
T {as MN14} 390 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -280 0 0 {name=MPB1
L=0.15
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -310 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 700 -280 0 0 {name=l38 lab=q1}
C {devices/lab_pin.sym} 740 -250 0 1 {name=l39 lab=c2}
C {devices/lab_pin.sym} 740 -280 0 1 {name=l40 lab=vdd}
T {clock for the next stage} 810 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -280 0 0 {name=MNB1
L=0.15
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
C {devices/lab_pin.sym} 1160 -310 0 1 {name=l41 lab=c2}
C {devices/lab_pin.sym} 1120 -280 0 0 {name=l42 lab=q1}
C {devices/lab_pin.sym} 1160 -250 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1160 -280 0 1 {name=l44 lab=vss}
T {half the pfet width} 1230 -290 0 0 0.2 0.2 {}
T {stage 2, 1.1 GHz} 200 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -120 0 0 {name=MP21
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
C {devices/lab_pin.sym} 320 -150 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l46 lab=q2}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l47 lab=a21}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l48 lab=vdd}
T {input latch, open while clk is low} 390 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -120 0 0 {name=MP22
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
C {devices/lab_pin.sym} 740 -150 0 1 {name=l49 lab=a21}
C {devices/lab_pin.sym} 700 -120 0 0 {name=l50 lab=c2}
C {devices/lab_pin.sym} 740 -90 0 1 {name=l51 lab=n21}
C {devices/lab_pin.sym} 740 -120 0 1 {name=l52 lab=vdd}
T {as MP21} 810 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -120 0 0 {name=MN21
L=0.15
W=0.64
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 -150 0 1 {name=l53 lab=n21}
C {devices/lab_pin.sym} 1120 -120 0 0 {name=l54 lab=q2}
C {devices/lab_pin.sym} 1160 -90 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1160 -120 0 1 {name=l56 lab=vss}
T {discharges n1 while q is high} 1230 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -120 0 0 {name=MP23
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
C {devices/lab_pin.sym} 1580 -150 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1540 -120 0 0 {name=l58 lab=c2}
C {devices/lab_pin.sym} 1580 -90 0 1 {name=l59 lab=n22}
C {devices/lab_pin.sym} 1580 -120 0 1 {name=l60 lab=vdd}
T {precharge while clk is low} 1650 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 40 0 0 {name=MN22
L=0.15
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
C {devices/lab_pin.sym} 320 10 0 1 {name=l61 lab=n22}
C {devices/lab_pin.sym} 280 40 0 0 {name=l62 lab=n21}
C {devices/lab_pin.sym} 320 70 0 1 {name=l63 lab=a22}
C {devices/lab_pin.sym} 320 40 0 1 {name=l64 lab=vss}
T {evaluate, stacked pair} 390 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 40 0 0 {name=MN23
L=0.15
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
C {devices/lab_pin.sym} 740 10 0 1 {name=l65 lab=a22}
C {devices/lab_pin.sym} 700 40 0 0 {name=l66 lab=c2}
C {devices/lab_pin.sym} 740 70 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 740 40 0 1 {name=l68 lab=vss}
T {as MN22} 810 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 40 0 0 {name=MP24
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
C {devices/lab_pin.sym} 1160 10 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1120 40 0 0 {name=l70 lab=n22}
C {devices/lab_pin.sym} 1160 70 0 1 {name=l71 lab=q2}
C {devices/lab_pin.sym} 1160 40 0 1 {name=l72 lab=vdd}
T {output stage, q floats while clk is low} 1230 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 40 0 0 {name=MN24
L=0.15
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
C {devices/lab_pin.sym} 1580 10 0 1 {name=l73 lab=q2}
C {devices/lab_pin.sym} 1540 40 0 0 {name=l74 lab=c2}
C {devices/lab_pin.sym} 1580 70 0 1 {name=l75 lab=a23}
C {devices/lab_pin.sym} 1580 40 0 1 {name=l76 lab=vss}
T {pulls q down on the rising clk} 1650 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MN25
L=0.15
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
C {devices/lab_pin.sym} 320 170 0 1 {name=l77 lab=a23}
C {devices/lab_pin.sym} 280 200 0 0 {name=l78 lab=n22}
C {devices/lab_pin.sym} 320 230 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 320 200 0 1 {name=l80 lab=vss}
T {as MN24} 390 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=MPB2
L=0.15
W=1.28
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 170 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 700 200 0 0 {name=l82 lab=q2}
C {devices/lab_pin.sym} 740 230 0 1 {name=l83 lab=c3}
C {devices/lab_pin.sym} 740 200 0 1 {name=l84 lab=vdd}
T {clock for the next stage} 810 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 200 0 0 {name=MNB2
L=0.15
W=0.64
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 170 0 1 {name=l85 lab=c3}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l86 lab=q2}
C {devices/lab_pin.sym} 1160 230 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1160 200 0 1 {name=l88 lab=vss}
T {half the pfet width} 1230 190 0 0 0.2 0.2 {}
T {stage 3, small} 200 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 360 0 0 {name=MP31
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
C {devices/lab_pin.sym} 320 330 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 280 360 0 0 {name=l90 lab=q3}
C {devices/lab_pin.sym} 320 390 0 1 {name=l91 lab=a31}
C {devices/lab_pin.sym} 320 360 0 1 {name=l92 lab=vdd}
T {input latch, open while clk is low} 390 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 360 0 0 {name=MP32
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
C {devices/lab_pin.sym} 740 330 0 1 {name=l93 lab=a31}
C {devices/lab_pin.sym} 700 360 0 0 {name=l94 lab=c3}
C {devices/lab_pin.sym} 740 390 0 1 {name=l95 lab=n31}
C {devices/lab_pin.sym} 740 360 0 1 {name=l96 lab=vdd}
T {as MP31} 810 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 360 0 0 {name=MN31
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
C {devices/lab_pin.sym} 1160 330 0 1 {name=l97 lab=n31}
C {devices/lab_pin.sym} 1120 360 0 0 {name=l98 lab=q3}
C {devices/lab_pin.sym} 1160 390 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1160 360 0 1 {name=l100 lab=vss}
T {discharges n1 while q is high} 1230 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 360 0 0 {name=MP33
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
C {devices/lab_pin.sym} 1580 330 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 1540 360 0 0 {name=l102 lab=c3}
C {devices/lab_pin.sym} 1580 390 0 1 {name=l103 lab=n32}
C {devices/lab_pin.sym} 1580 360 0 1 {name=l104 lab=vdd}
T {precharge while clk is low} 1650 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=MN32
L=0.15
W=0.64
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 490 0 1 {name=l105 lab=n32}
C {devices/lab_pin.sym} 280 520 0 0 {name=l106 lab=n31}
C {devices/lab_pin.sym} 320 550 0 1 {name=l107 lab=a32}
C {devices/lab_pin.sym} 320 520 0 1 {name=l108 lab=vss}
T {evaluate, stacked pair} 390 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 520 0 0 {name=MN33
L=0.15
W=0.64
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 490 0 1 {name=l109 lab=a32}
C {devices/lab_pin.sym} 700 520 0 0 {name=l110 lab=c3}
C {devices/lab_pin.sym} 740 550 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 740 520 0 1 {name=l112 lab=vss}
T {as MN32} 810 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 520 0 0 {name=MP34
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
C {devices/lab_pin.sym} 1160 490 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1120 520 0 0 {name=l114 lab=n32}
C {devices/lab_pin.sym} 1160 550 0 1 {name=l115 lab=q3}
C {devices/lab_pin.sym} 1160 520 0 1 {name=l116 lab=vdd}
T {output stage, q floats while clk is low} 1230 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 520 0 0 {name=MN34
L=0.15
W=0.64
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 490 0 1 {name=l117 lab=q3}
C {devices/lab_pin.sym} 1540 520 0 0 {name=l118 lab=c3}
C {devices/lab_pin.sym} 1580 550 0 1 {name=l119 lab=a33}
C {devices/lab_pin.sym} 1580 520 0 1 {name=l120 lab=vss}
T {pulls q down on the rising clk} 1650 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 680 0 0 {name=MN35
L=0.15
W=0.64
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 650 0 1 {name=l121 lab=a33}
C {devices/lab_pin.sym} 280 680 0 0 {name=l122 lab=n32}
C {devices/lab_pin.sym} 320 710 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 320 680 0 1 {name=l124 lab=vss}
T {as MN34} 390 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 680 0 0 {name=MPB3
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
C {devices/lab_pin.sym} 740 650 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 700 680 0 0 {name=l126 lab=q3}
C {devices/lab_pin.sym} 740 710 0 1 {name=l127 lab=c4}
C {devices/lab_pin.sym} 740 680 0 1 {name=l128 lab=vdd}
T {clock for the next stage} 810 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 680 0 0 {name=MNB3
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
C {devices/lab_pin.sym} 1160 650 0 1 {name=l129 lab=c4}
C {devices/lab_pin.sym} 1120 680 0 0 {name=l130 lab=q3}
C {devices/lab_pin.sym} 1160 710 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1160 680 0 1 {name=l132 lab=vss}
T {half the pfet width} 1230 670 0 0 0.2 0.2 {}
T {stage 4, small} 200 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 840 0 0 {name=MP41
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
C {devices/lab_pin.sym} 320 810 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 280 840 0 0 {name=l134 lab=q4}
C {devices/lab_pin.sym} 320 870 0 1 {name=l135 lab=a41}
C {devices/lab_pin.sym} 320 840 0 1 {name=l136 lab=vdd}
T {input latch, open while clk is low} 390 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 840 0 0 {name=MP42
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
C {devices/lab_pin.sym} 740 810 0 1 {name=l137 lab=a41}
C {devices/lab_pin.sym} 700 840 0 0 {name=l138 lab=c4}
C {devices/lab_pin.sym} 740 870 0 1 {name=l139 lab=n41}
C {devices/lab_pin.sym} 740 840 0 1 {name=l140 lab=vdd}
T {as MP41} 810 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 840 0 0 {name=MN41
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
C {devices/lab_pin.sym} 1160 810 0 1 {name=l141 lab=n41}
C {devices/lab_pin.sym} 1120 840 0 0 {name=l142 lab=q4}
C {devices/lab_pin.sym} 1160 870 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1160 840 0 1 {name=l144 lab=vss}
T {discharges n1 while q is high} 1230 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 840 0 0 {name=MP43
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
C {devices/lab_pin.sym} 1580 810 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 1540 840 0 0 {name=l146 lab=c4}
C {devices/lab_pin.sym} 1580 870 0 1 {name=l147 lab=n42}
C {devices/lab_pin.sym} 1580 840 0 1 {name=l148 lab=vdd}
T {precharge while clk is low} 1650 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MN42
L=0.15
W=0.64
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 970 0 1 {name=l149 lab=n42}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l150 lab=n41}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l151 lab=a42}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l152 lab=vss}
T {evaluate, stacked pair} 390 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1000 0 0 {name=MN43
L=0.15
W=0.64
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 970 0 1 {name=l153 lab=a42}
C {devices/lab_pin.sym} 700 1000 0 0 {name=l154 lab=c4}
C {devices/lab_pin.sym} 740 1030 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 740 1000 0 1 {name=l156 lab=vss}
T {as MN42} 810 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1000 0 0 {name=MP44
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
C {devices/lab_pin.sym} 1160 970 0 1 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 1120 1000 0 0 {name=l158 lab=n42}
C {devices/lab_pin.sym} 1160 1030 0 1 {name=l159 lab=q4}
C {devices/lab_pin.sym} 1160 1000 0 1 {name=l160 lab=vdd}
T {output stage, q floats while clk is low} 1230 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1000 0 0 {name=MN44
L=0.15
W=0.64
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 970 0 1 {name=l161 lab=q4}
C {devices/lab_pin.sym} 1540 1000 0 0 {name=l162 lab=c4}
C {devices/lab_pin.sym} 1580 1030 0 1 {name=l163 lab=a43}
C {devices/lab_pin.sym} 1580 1000 0 1 {name=l164 lab=vss}
T {pulls q down on the rising clk} 1650 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1160 0 0 {name=MN45
L=0.15
W=0.64
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1130 0 1 {name=l165 lab=a43}
C {devices/lab_pin.sym} 280 1160 0 0 {name=l166 lab=n42}
C {devices/lab_pin.sym} 320 1190 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 320 1160 0 1 {name=l168 lab=vss}
T {as MN44} 390 1150 0 0 0.2 0.2 {}
T {output buffer} 200 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1320 0 0 {name=MPO1
L=0.15
W=2.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1290 0 1 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 280 1320 0 0 {name=l170 lab=q4}
C {devices/lab_pin.sym} 320 1350 0 1 {name=l171 lab=qb}
C {devices/lab_pin.sym} 320 1320 0 1 {name=l172 lab=vdd}
T {tapers up to the output inverter} 390 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1320 0 0 {name=MNO1
L=0.15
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
C {devices/lab_pin.sym} 740 1290 0 1 {name=l173 lab=qb}
C {devices/lab_pin.sym} 700 1320 0 0 {name=l174 lab=q4}
C {devices/lab_pin.sym} 740 1350 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 740 1320 0 1 {name=l176 lab=vss}
T {pfet wider for equal edges} 810 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1320 0 0 {name=MPO2
L=0.15
W=6
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 1290 0 1 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 1120 1320 0 0 {name=l178 lab=qb}
C {devices/lab_pin.sym} 1160 1350 0 1 {name=l179 lab=out}
C {devices/lab_pin.sym} 1160 1320 0 1 {name=l180 lab=vdd}
T {sized for the PFD input and its wire} 1230 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1320 0 0 {name=MNO2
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
C {devices/lab_pin.sym} 1580 1290 0 1 {name=l181 lab=out}
C {devices/lab_pin.sym} 1540 1320 0 0 {name=l182 lab=qb}
C {devices/lab_pin.sym} 1580 1350 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1580 1320 0 1 {name=l184 lab=vss}
T {pfet wider for equal edges} 1650 1310 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 1480 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 300 1450 0 1 {name=l185 lab=out}
C {devices/lab_pin.sym} 300 1510 0 1 {name=l186 lab=vss}
T {run to the PFD} 360 1470 0 0 0.2 0.2 {}
