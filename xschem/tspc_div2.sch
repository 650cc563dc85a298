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
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=MPI1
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
C {devices/lab_pin.sym} 320 -630 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l3 lab=ck}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l4 lab=vdd}
T {fb sees one inverter, the same load every cycle} 390 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -600 0 0 {name=MNI1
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
C {devices/lab_pin.sym} 740 -630 0 1 {name=l5 lab=ck}
C {devices/lab_pin.sym} 700 -600 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 740 -570 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 740 -600 0 1 {name=l8 lab=vss}
T {half the pfet width} 810 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -600 0 0 {name=MP11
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
C {devices/lab_pin.sym} 1160 -630 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l10 lab=q}
C {devices/lab_pin.sym} 1160 -570 0 1 {name=l11 lab=a11}
C {devices/lab_pin.sym} 1160 -600 0 1 {name=l12 lab=vdd}
T {input latch, open while clk is low} 1230 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -600 0 0 {name=MP12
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
C {devices/lab_pin.sym} 1580 -630 0 1 {name=l13 lab=a11}
C {devices/lab_pin.sym} 1540 -600 0 0 {name=l14 lab=ck}
C {devices/lab_pin.sym} 1580 -570 0 1 {name=l15 lab=n11}
C {devices/lab_pin.sym} 1580 -600 0 1 {name=l16 lab=vdd}
T {as MP11} 1650 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -440 0 0 {name=MN11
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
C {devices/lab_pin.sym} 320 -470 0 1 {name=l17 lab=n11}
C {devices/lab_pin.sym} 280 -440 0 0 {name=l18 lab=q}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 320 -440 0 1 {name=l20 lab=vss}
T {discharges n1 while q is high} 390 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -440 0 0 {name=MP13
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
C {devices/lab_pin.sym} 740 -470 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 700 -440 0 0 {name=l22 lab=ck}
C {devices/lab_pin.sym} 740 -410 0 1 {name=l23 lab=n12}
C {devices/lab_pin.sym} 740 -440 0 1 {name=l24 lab=vdd}
T {precharge while clk is low} 810 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -440 0 0 {name=MN12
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
C {devices/lab_pin.sym} 1160 -470 0 1 {name=l25 lab=n12}
C {devices/lab_pin.sym} 1120 -440 0 0 {name=l26 lab=n11}
C {devices/lab_pin.sym} 1160 -410 0 1 {name=l27 lab=a12}
C {devices/lab_pin.sym} 1160 -440 0 1 {name=l28 lab=vss}
T {evaluate, stacked pair} 1230 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -440 0 0 {name=MN13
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
C {devices/lab_pin.sym} 1580 -470 0 1 {name=l29 lab=a12}
C {devices/lab_pin.sym} 1540 -440 0 0 {name=l30 lab=ck}
C {devices/lab_pin.sym} 1580 -410 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1580 -440 0 1 {name=l32 lab=vss}
T {as MN12} 1650 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -280 0 0 {name=MP14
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
C {devices/lab_pin.sym} 320 -310 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 280 -280 0 0 {name=l34 lab=n12}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l35 lab=q}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l36 lab=vdd}
T {output stage, q floats while clk is low} 390 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -280 0 0 {name=MN14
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
C {devices/lab_pin.sym} 740 -310 0 1 {name=l37 lab=q}
C {devices/lab_pin.sym} 700 -280 0 0 {name=l38 lab=ck}
C {devices/lab_pin.sym} 740 -250 0 1 {name=l39 lab=a13}
C {devices/lab_pin.sym} 740 -280 0 1 {name=l40 lab=vss}
T {pulls q down on the rising clk} 810 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -280 0 0 {name=MN15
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
C {devices/lab_pin.sym} 1160 -310 0 1 {name=l41 lab=a13}
C {devices/lab_pin.sym} 1120 -280 0 0 {name=l42 lab=n12}
C {devices/lab_pin.sym} 1160 -250 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1160 -280 0 1 {name=l44 lab=vss}
T {as MN14} 1230 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -280 0 0 {name=MPO1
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
C {devices/lab_pin.sym} 1580 -310 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1540 -280 0 0 {name=l46 lab=q}
C {devices/lab_pin.sym} 1580 -250 0 1 {name=l47 lab=qb}
C {devices/lab_pin.sym} 1580 -280 0 1 {name=l48 lab=vdd}
T {output buffer} 1650 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -120 0 0 {name=MNO1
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
C {devices/lab_pin.sym} 320 -150 0 1 {name=l49 lab=qb}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l50 lab=q}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l52 lab=vss}
T {pfet wider for equal edges} 390 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -120 0 0 {name=MPO2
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
C {devices/lab_pin.sym} 740 -150 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 700 -120 0 0 {name=l54 lab=qb}
C {devices/lab_pin.sym} 740 -90 0 1 {name=l55 lab=out}
C {devices/lab_pin.sym} 740 -120 0 1 {name=l56 lab=vdd}
T {sized for the logic clock tree input} 810 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -120 0 0 {name=MNO2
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
C {devices/lab_pin.sym} 1160 -150 0 1 {name=l57 lab=out}
C {devices/lab_pin.sym} 1120 -120 0 0 {name=l58 lab=qb}
C {devices/lab_pin.sym} 1160 -90 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1160 -120 0 1 {name=l60 lab=vss}
T {pfet wider for equal edges} 1230 -130 0 0 0.2 0.2 {}
C {devices/capa.sym} 1560 -120 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1560 -150 0 1 {name=l61 lab=out}
C {devices/lab_pin.sym} 1560 -90 0 1 {name=l62 lab=vss}
T {run to the logic} 1620 -130 0 0 0.2 0.2 {}
