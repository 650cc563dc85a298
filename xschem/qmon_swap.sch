v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -700 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -680 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -660 0 0 {name=p3 lab=a}
C {devices/ipin.sym} 40 -640 0 0 {name=p4 lab=b}
C {devices/ipin.sym} 40 -620 0 0 {name=p5 lab=swap}
C {devices/ipin.sym} 40 -560 0 0 {name=p8 lab=en}
C {devices/opin.sym} 40 -600 0 0 {name=p6 lab=y}
C {devices/opin.sym} 40 -580 0 0 {name=p7 lab=z}
T {transmission-gate crossbar, indices 3 to 0 are a to y, b to z, a to z, b to y} 160 -555 0 0 0.3 0.3 {}
T {all four gates open while en is low} 160 -525 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -420 0 0 {name=MN[3:0]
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
C {devices/lab_pin.sym} 320 -450 0 1 {name=l1 lab=y,z,z,y}
C {devices/lab_pin.sym} 280 -420 0 0 {name=l2 lab=straight,straight,cross,cross}
C {devices/lab_pin.sym} 320 -390 0 1 {name=l3 lab=a,b,a,b}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l4 lab=vss}
T {about 0.5 k with the pfet, driven by the clock buffer on one side and a Gilbert port on the other; the clock path delay mismatch that reads as skew goes with the on-resistance} 340 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -420 0 0 {name=MP[3:0]
L=0.15
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l5 lab=a,b,a,b}
C {devices/lab_pin.sym} 580 -420 0 0 {name=l6 lab=straightb,straightb,crossb,crossb}
C {devices/lab_pin.sym} 620 -390 0 1 {name=l7 lab=y,z,z,y}
C {devices/lab_pin.sym} 620 -420 0 1 {name=l8 lab=vdd}
T {twice the nfet, so the gate passes both edges alike} 640 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -420 0 0 {name=MNI[1:0]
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
C {devices/lab_pin.sym} 920 -450 0 1 {name=l9 lab=enb,swapb}
C {devices/lab_pin.sym} 880 -420 0 0 {name=l10 lab=en,swap}
C {devices/lab_pin.sym} 920 -390 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 920 -420 0 1 {name=l12 lab=vss}
T {static, minimum} 940 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -420 0 0 {name=MPI[1:0]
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
C {devices/lab_pin.sym} 1220 -450 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1180 -420 0 0 {name=l14 lab=en,swap}
C {devices/lab_pin.sym} 1220 -390 0 1 {name=l15 lab=enb,swapb}
C {devices/lab_pin.sym} 1220 -420 0 1 {name=l16 lab=vdd}
T {static} 1240 -375 0 0 0.2 0.2 {}
T {gate drive from inside the cell, so the held cell matches the switched one} 160 -315 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -260 0 0 {name=MNA[1:0]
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
C {devices/lab_pin.sym} 320 -290 0 1 {name=l31 lab=straight,cross}
C {devices/lab_pin.sym} 280 -260 0 0 {name=l32 lab=swap,swapb}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 320 -260 0 1 {name=l34 lab=vss}
T {nor of the swap state and enb} 340 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -260 0 0 {name=MNB[1:0]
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
C {devices/lab_pin.sym} 620 -290 0 1 {name=l35 lab=straight,cross}
C {devices/lab_pin.sym} 580 -260 0 0 {name=l36 lab=enb,enb}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 620 -260 0 1 {name=l38 lab=vss}
T {same} 640 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -260 0 0 {name=MPA[1:0]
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
C {devices/lab_pin.sym} 920 -290 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 880 -260 0 0 {name=l40 lab=swap,swapb}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l41 lab=sx,cx}
C {devices/lab_pin.sym} 920 -260 0 1 {name=l42 lab=vdd}
T {nor pull-up} 940 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -260 0 0 {name=MPB[1:0]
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
C {devices/lab_pin.sym} 1220 -290 0 1 {name=l43 lab=sx,cx}
C {devices/lab_pin.sym} 1180 -260 0 0 {name=l44 lab=enb,enb}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l45 lab=straight,cross}
C {devices/lab_pin.sym} 1220 -260 0 1 {name=l46 lab=vdd}
T {same} 1240 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -260 0 0 {name=MNC[1:0]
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
C {devices/lab_pin.sym} 1520 -290 0 1 {name=l47 lab=straightb,crossb}
C {devices/lab_pin.sym} 1480 -260 0 0 {name=l48 lab=straight,cross}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1520 -260 0 1 {name=l50 lab=vss}
T {complements for the pfet gates} 1540 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -260 0 0 {name=MPC[1:0]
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
C {devices/lab_pin.sym} 1820 -290 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1780 -260 0 0 {name=l52 lab=straight,cross}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=l53 lab=straightb,crossb}
C {devices/lab_pin.sym} 1820 -260 0 1 {name=l54 lab=vdd}
T {same} 1840 -215 0 0 0.2 0.2 {}
T {wire loads} 160 -35 0 0 0.3 0.3 {}
C {devices/capa.sym} 300 20 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 300 -10 0 0 {name=l17 lab=y}
C {devices/lab_pin.sym} 300 50 0 0 {name=l18 lab=vss}
T {route to the Gilbert port, drawn equal for y and z} 340 65 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 20 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 600 -10 0 0 {name=l19 lab=z}
C {devices/lab_pin.sym} 600 50 0 0 {name=l20 lab=vss}
T {same as Cw1} 640 65 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 20 0 0 {name=Cw3 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 900 -10 0 0 {name=l21 lab=a}
C {devices/lab_pin.sym} 900 50 0 0 {name=l22 lab=vss}
T {to both gates of the input} 940 65 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 20 0 0 {name=Cw4 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 -10 0 0 {name=l23 lab=b}
C {devices/lab_pin.sym} 1200 50 0 0 {name=l24 lab=vss}
T {same as Cw3} 1240 65 0 0 0.2 0.2 {}
