v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -1200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -1180 0 0 {name=p2 lab=vss}
C {devices/opin.sym} 40 -1160 0 0 {name=p3 lab=vbn}
C {devices/opin.sym} 40 -1140 0 0 {name=p4 lab=vbp}
T {beta-multiplier core} 160 -1075 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1000 0 0 {name=M1
L=1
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
C {devices/lab_pin.sym} 220 -1030 0 1 {name=l1 lab=ncore}
C {devices/lab_pin.sym} 220 -970 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 180 -1000 0 0 {name=l3 lab=ncore}
C {devices/lab_pin.sym} 220 -1000 0 1 {name=l4 lab=vss}
T {20 uA unit, same as the vbn unit} 260 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -1000 0 0 {name=M2
L=1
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
C {devices/lab_pin.sym} 560 -1030 0 1 {name=l5 lab=pcore}
C {devices/lab_pin.sym} 560 -970 0 1 {name=l6 lab=rsrc}
C {devices/lab_pin.sym} 520 -1000 0 0 {name=l7 lab=ncore}
C {devices/lab_pin.sym} 560 -1000 0 1 {name=l8 lab=vss}
T {four units, sets gm = 1/R} 600 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 -1000 0 0 {name=R1
W=1
L=12.8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 880 -1030 0 0 {name=l9 lab=rsrc}
C {devices/lab_pin.sym} 880 -970 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 860 -1000 0 0 {name=l11 lab=vss}
T {sets the 20 uA reference} 910 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -1000 0 0 {name=M3
L=1
W=10
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 -1030 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 1240 -970 0 1 {name=l13 lab=ncore}
C {devices/lab_pin.sym} 1200 -1000 0 0 {name=l14 lab=pcore}
C {devices/lab_pin.sym} 1240 -1000 0 1 {name=l15 lab=vdd}
T {20 uA unit} 1280 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -1000 0 0 {name=M4
L=1
W=10
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -1030 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 1580 -970 0 1 {name=l17 lab=pcore}
C {devices/lab_pin.sym} 1540 -1000 0 0 {name=l18 lab=pcore}
C {devices/lab_pin.sym} 1580 -1000 0 1 {name=l19 lab=vdd}
T {20 uA unit, diode} 1620 -960 0 0 0.2 0.2 {}
T {start-up} 160 -915 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -840 0 0 {name=M5
L=10
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -870 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 220 -810 0 1 {name=l21 lab=start}
C {devices/lab_pin.sym} 180 -840 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 220 -840 0 1 {name=l23 lab=vdd}
T {weak pull-up, about 1 uA} 260 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -840 0 0 {name=M6
L=1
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
C {devices/lab_pin.sym} 560 -870 0 1 {name=l24 lab=start}
C {devices/lab_pin.sym} 560 -810 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 520 -840 0 0 {name=l26 lab=ncore}
C {devices/lab_pin.sym} 560 -840 0 1 {name=l27 lab=vss}
T {pulls start low once the core runs} 600 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -840 0 0 {name=M7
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
C {devices/lab_pin.sym} 900 -870 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 900 -810 0 1 {name=l29 lab=ncore}
C {devices/lab_pin.sym} 860 -840 0 0 {name=l30 lab=start}
C {devices/lab_pin.sym} 900 -840 0 1 {name=l31 lab=vss}
T {feeds ncore from vdd until the core runs; drawn to pcore it held the core off at ss, -40 C and 1.71 V} 940 -800 0 0 0.2 0.2 {}
T {vbn output} 160 -755 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -680 0 0 {name=M8
L=1
W=20
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -710 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 220 -650 0 1 {name=l33 lab=vbn}
C {devices/lab_pin.sym} 180 -680 0 0 {name=l34 lab=pcore}
C {devices/lab_pin.sym} 220 -680 0 1 {name=l35 lab=vdd}
T {40 uA, drain at vgs like M3} 260 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -680 0 0 {name=M9
L=1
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
C {devices/lab_pin.sym} 560 -710 0 1 {name=l36 lab=vbn}
C {devices/lab_pin.sym} 560 -650 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 520 -680 0 0 {name=l38 lab=vbn}
C {devices/lab_pin.sym} 560 -680 0 1 {name=l39 lab=vss}
T {vbn unit, nf=1 as defined for the mirrors} 600 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -680 0 0 {name=M10
L=1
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
C {devices/lab_pin.sym} 900 -710 0 1 {name=l40 lab=vbn}
C {devices/lab_pin.sym} 900 -650 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 860 -680 0 0 {name=l42 lab=vbn}
C {devices/lab_pin.sym} 900 -680 0 1 {name=l43 lab=vss}
T {second vbn unit} 940 -640 0 0 0.2 0.2 {}
T {vbp output} 160 -595 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -520 0 0 {name=M11
L=1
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
C {devices/lab_pin.sym} 220 -550 0 1 {name=l44 lab=vbp}
C {devices/lab_pin.sym} 220 -490 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 180 -520 0 0 {name=l46 lab=ncore}
C {devices/lab_pin.sym} 220 -520 0 1 {name=l47 lab=vss}
T {20 uA, nf=1 like M1} 260 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -520 0 0 {name=M12
L=1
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
C {devices/lab_pin.sym} 560 -550 0 1 {name=l48 lab=vbp}
C {devices/lab_pin.sym} 560 -490 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 520 -520 0 0 {name=l50 lab=ncore}
C {devices/lab_pin.sym} 560 -520 0 1 {name=l51 lab=vss}
T {20 uA} 600 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -520 0 0 {name=M13
L=1
W=10
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -550 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 900 -490 0 1 {name=l53 lab=vbp}
C {devices/lab_pin.sym} 860 -520 0 0 {name=l54 lab=vbp}
C {devices/lab_pin.sym} 900 -520 0 1 {name=l55 lab=vdd}
T {vbp unit} 940 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -520 0 0 {name=M14
L=1
W=10
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 -550 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 1240 -490 0 1 {name=l57 lab=vbp}
C {devices/lab_pin.sym} 1200 -520 0 0 {name=l58 lab=vbp}
C {devices/lab_pin.sym} 1240 -520 0 1 {name=l59 lab=vdd}
T {second vbp unit} 1280 -480 0 0 0.2 0.2 {}
T {wire loads} 160 -435 0 0 0.3 0.3 {}
C {devices/capa.sym} 200 -360 0 0 {name=Cw1 m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 200 -390 0 0 {name=l60 lab=vbn}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l61 lab=vss}
T {wire load} 230 -320 0 0 0.2 0.2 {}
C {devices/capa.sym} 540 -360 0 0 {name=Cw2 m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 540 -390 0 0 {name=l62 lab=vbp}
C {devices/lab_pin.sym} 540 -330 0 0 {name=l63 lab=vss}
T {wire load} 570 -320 0 0 0.2 0.2 {}
