v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -1200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -1180 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -1160 0 0 {name=p3 lab=park}
C {devices/iopin.sym} 40 -1140 0 0 {name=p4 lab=vctrl}
C {devices/iopin.sym} 40 -1120 0 0 {name=p5 lab=vc1}
T {complement} 160 -1075 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1000 0 0 {name=M1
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
C {devices/lab_pin.sym} 220 -1030 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 220 -970 0 1 {name=l2 lab=parkb}
C {devices/lab_pin.sym} 180 -1000 0 0 {name=l3 lab=park}
C {devices/lab_pin.sym} 220 -1000 0 1 {name=l4 lab=vdd}
T {inverter} 260 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -1000 0 0 {name=M2
L=0.15
W=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 560 -1030 0 1 {name=l5 lab=parkb}
C {devices/lab_pin.sym} 560 -970 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 520 -1000 0 0 {name=l7 lab=park}
C {devices/lab_pin.sym} 560 -1000 0 1 {name=l8 lab=vss}
T {inverter} 600 -960 0 0 0.2 0.2 {}
T {divider, both legs switched} 160 -915 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -840 0 0 {name=M3
L=0.15
W=80
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -870 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 220 -810 0 1 {name=l10 lab=top}
C {devices/lab_pin.sym} 180 -840 0 0 {name=l11 lab=parkb}
C {devices/lab_pin.sym} 220 -840 0 1 {name=l12 lab=vdd}
T {about 20 ohm, cuts the leg when not parked} 260 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 540 -840 0 0 {name=R1
W=1.41
L=6.3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 540 -870 0 0 {name=l13 lab=top}
C {devices/lab_pin.sym} 540 -810 0 0 {name=l14 lab=mid}
C {devices/lab_pin.sym} 520 -840 0 0 {name=l15 lab=vss}
T {1.73 kohm} 570 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 -840 0 0 {name=R2
W=1.41
L=6.3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 880 -870 0 0 {name=l16 lab=mid}
C {devices/lab_pin.sym} 880 -810 0 0 {name=l17 lab=bottom}
C {devices/lab_pin.sym} 860 -840 0 0 {name=l18 lab=vss}
T {1.73 kohm} 910 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -840 0 0 {name=M4
L=0.15
W=16
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 -870 0 1 {name=l19 lab=bottom}
C {devices/lab_pin.sym} 1240 -810 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 1200 -840 0 0 {name=l21 lab=park}
C {devices/lab_pin.sym} 1240 -840 0 1 {name=l22 lab=vss}
T {matches the M3 drop} 1280 -800 0 0 0.2 0.2 {}
T {output switches} 160 -755 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -680 0 0 {name=M5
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
C {devices/lab_pin.sym} 220 -710 0 1 {name=l23 lab=vctrl}
C {devices/lab_pin.sym} 220 -650 0 1 {name=l24 lab=mid}
C {devices/lab_pin.sym} 180 -680 0 0 {name=l25 lab=park}
C {devices/lab_pin.sym} 220 -680 0 1 {name=l26 lab=vss}
T {transmission gate to vctrl} 260 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 -680 0 0 {name=M6
L=0.15
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 560 -710 0 1 {name=l27 lab=mid}
C {devices/lab_pin.sym} 560 -650 0 1 {name=l28 lab=vctrl}
C {devices/lab_pin.sym} 520 -680 0 0 {name=l29 lab=parkb}
C {devices/lab_pin.sym} 560 -680 0 1 {name=l30 lab=vdd}
T {transmission gate to vctrl} 600 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -680 0 0 {name=M7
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
C {devices/lab_pin.sym} 900 -710 0 1 {name=l31 lab=vc1}
C {devices/lab_pin.sym} 900 -650 0 1 {name=l32 lab=mid}
C {devices/lab_pin.sym} 860 -680 0 0 {name=l33 lab=park}
C {devices/lab_pin.sym} 900 -680 0 1 {name=l34 lab=vss}
T {transmission gate to the C1 node} 940 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -680 0 0 {name=M8
L=0.15
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 -710 0 1 {name=l35 lab=mid}
C {devices/lab_pin.sym} 1240 -650 0 1 {name=l36 lab=vc1}
C {devices/lab_pin.sym} 1200 -680 0 0 {name=l37 lab=parkb}
C {devices/lab_pin.sym} 1240 -680 0 1 {name=l38 lab=vdd}
T {transmission gate to the C1 node} 1280 -640 0 0 0.2 0.2 {}
T {wire loads} 160 -595 0 0 0.3 0.3 {}
C {devices/capa.sym} 200 -520 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 200 -550 0 0 {name=l39 lab=park}
C {devices/lab_pin.sym} 200 -490 0 0 {name=l40 lab=vss}
T {wire load} 230 -480 0 0 0.2 0.2 {}
C {devices/capa.sym} 540 -520 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 540 -550 0 0 {name=l41 lab=vctrl}
C {devices/lab_pin.sym} 540 -490 0 0 {name=l42 lab=vss}
T {wire load} 570 -480 0 0 0.2 0.2 {}
C {devices/capa.sym} 880 -520 0 0 {name=Cw3 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 880 -550 0 0 {name=l43 lab=vc1}
C {devices/lab_pin.sym} 880 -490 0 0 {name=l44 lab=vss}
T {wire load} 910 -480 0 0 0.2 0.2 {}
