v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -600 0 0 {name=p1 lab=vdd}
C {devices/ipin.sym} 40 -580 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -560 0 0 {name=p3 lab=in}
C {devices/opin.sym} 40 -540 0 0 {name=p4 lab=out}
T {two inversions, so the rising reference edge stays the active edge} 160 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MP1
L=0.15
W=2.6
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l2 lab=mid}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l4 lab=vdd}
T {small against the pad, the slow pad edge costs little crowbar} 260 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=MN1
L=0.15
W=1.1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l5 lab=mid}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l7 lab=in}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l8 lab=vss}
T {p/n 2.3 puts the threshold near mid-supply} 260 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MP2
L=0.15
W=8.0
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l10 lab=out}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l11 lab=mid}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l12 lab=vdd}
T {60 ps edge into the pfd and 20f, near the fb edge} 860 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=MN2
L=0.15
W=3.2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l13 lab=out}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l15 lab=mid}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l16 lab=vss}
T {p/n 2.5 for equal rise and fall} 860 -310 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 -100 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l17 lab=in}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l18 lab=vss}
T {pad to buffer wire} 230 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 -100 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 800 -130 0 0 {name=l19 lab=out}
C {devices/lab_pin.sym} 800 -70 0 0 {name=l20 lab=vss}
T {buffer to pfd wire} 830 -110 0 0 0.2 0.2 {}
