v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -1200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -1180 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -1160 0 0 {name=p3 lab=up}
C {devices/ipin.sym} 40 -1140 0 0 {name=p4 lab=upb}
C {devices/ipin.sym} 40 -1120 0 0 {name=p5 lab=dn}
C {devices/ipin.sym} 40 -1100 0 0 {name=p6 lab=dnb}
C {devices/ipin.sym} 40 -1080 0 0 {name=p7 lab=en}
C {devices/ipin.sym} 40 -1060 0 0 {name=p8 lab=vbn}
C {devices/ipin.sym} 40 -1040 0 0 {name=p9 lab=vbp}
C {devices/opin.sym} 40 -1020 0 0 {name=p10 lab=out}
T {enable} 160 -1075 0 0 0.3 0.3 {}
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
C {devices/lab_pin.sym} 220 -970 0 1 {name=l2 lab=enb}
C {devices/lab_pin.sym} 180 -1000 0 0 {name=l3 lab=en}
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
C {devices/lab_pin.sym} 560 -1030 0 1 {name=l5 lab=enb}
C {devices/lab_pin.sym} 560 -970 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 520 -1000 0 0 {name=l7 lab=en}
C {devices/lab_pin.sym} 560 -1000 0 1 {name=l8 lab=vss}
T {inverter} 600 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -1000 0 0 {name=M3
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
C {devices/lab_pin.sym} 900 -1030 0 1 {name=l9 lab=vbn}
C {devices/lab_pin.sym} 900 -970 0 1 {name=l10 lab=gn}
C {devices/lab_pin.sym} 860 -1000 0 0 {name=l11 lab=en}
C {devices/lab_pin.sym} 900 -1000 0 1 {name=l12 lab=vss}
T {passes vbn, gate load only} 940 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -1000 0 0 {name=M4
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
C {devices/lab_pin.sym} 1240 -1030 0 1 {name=l13 lab=gn}
C {devices/lab_pin.sym} 1240 -970 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1200 -1000 0 0 {name=l15 lab=enb}
C {devices/lab_pin.sym} 1240 -1000 0 1 {name=l16 lab=vss}
T {holds the sink and tails off when disabled} 1280 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -1000 0 0 {name=M5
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
C {devices/lab_pin.sym} 1580 -1030 0 1 {name=l17 lab=vbp}
C {devices/lab_pin.sym} 1580 -970 0 1 {name=l18 lab=gpt}
C {devices/lab_pin.sym} 1540 -1000 0 0 {name=l19 lab=en}
C {devices/lab_pin.sym} 1580 -1000 0 1 {name=l20 lab=vss}
T {nfet pass, vbp is too low for a pfet} 1620 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -840 0 0 {name=M6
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
C {devices/lab_pin.sym} 220 -870 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 220 -810 0 1 {name=l22 lab=gpt}
C {devices/lab_pin.sym} 180 -840 0 0 {name=l23 lab=en}
C {devices/lab_pin.sym} 220 -840 0 1 {name=l24 lab=vdd}
T {holds the pfet tails off when disabled} 260 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 -840 0 0 {name=M7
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
C {devices/lab_pin.sym} 560 -870 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 560 -810 0 1 {name=l26 lab=gp}
C {devices/lab_pin.sym} 520 -840 0 0 {name=l27 lab=en}
C {devices/lab_pin.sym} 560 -840 0 1 {name=l28 lab=vdd}
T {holds the up source off when disabled} 600 -800 0 0 0.2 0.2 {}
T {up source and steering} 160 -755 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -680 0 0 {name=M8
L=1
W=190
nf=19
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -710 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 220 -650 0 1 {name=l30 lab=pd}
C {devices/lab_pin.sym} 180 -680 0 0 {name=l31 lab=gp}
C {devices/lab_pin.sym} 220 -680 0 1 {name=l32 lab=vdd}
T {19 units, gate from the replica loop} 260 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 -680 0 0 {name=M9
L=0.15
W=38
nf=19
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 560 -710 0 1 {name=l33 lab=pd}
C {devices/lab_pin.sym} 560 -650 0 1 {name=l34 lab=out}
C {devices/lab_pin.sym} 520 -680 0 0 {name=l35 lab=upb}
C {devices/lab_pin.sym} 560 -680 0 1 {name=l36 lab=vdd}
T {to out while up} 600 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -680 0 0 {name=M10
L=0.15
W=38
nf=19
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -710 0 1 {name=l37 lab=pd}
C {devices/lab_pin.sym} 900 -650 0 1 {name=l38 lab=dump}
C {devices/lab_pin.sym} 860 -680 0 0 {name=l39 lab=up}
C {devices/lab_pin.sym} 900 -680 0 1 {name=l40 lab=vdd}
T {to dump otherwise} 940 -640 0 0 0.2 0.2 {}
T {down sink and steering} 160 -595 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -520 0 0 {name=M11
L=1
W=76
nf=19
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -550 0 1 {name=l41 lab=nd}
C {devices/lab_pin.sym} 220 -490 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 180 -520 0 0 {name=l43 lab=gn}
C {devices/lab_pin.sym} 220 -520 0 1 {name=l44 lab=vss}
T {19 fingers of the vbn unit} 260 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -520 0 0 {name=M12
L=0.15
W=38
nf=19
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 560 -550 0 1 {name=l45 lab=out}
C {devices/lab_pin.sym} 560 -490 0 1 {name=l46 lab=nd}
C {devices/lab_pin.sym} 520 -520 0 0 {name=l47 lab=dn}
C {devices/lab_pin.sym} 560 -520 0 1 {name=l48 lab=vss}
T {from out while dn} 600 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -520 0 0 {name=M13
L=0.15
W=38
nf=19
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -550 0 1 {name=l49 lab=dump}
C {devices/lab_pin.sym} 900 -490 0 1 {name=l50 lab=nd}
C {devices/lab_pin.sym} 860 -520 0 0 {name=l51 lab=dnb}
C {devices/lab_pin.sym} 900 -520 0 1 {name=l52 lab=vss}
T {from dump otherwise} 940 -480 0 0 0.2 0.2 {}
T {replica, 4/19 scale} 160 -435 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -360 0 0 {name=M14
L=1
W=40
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -390 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l54 lab=rp}
C {devices/lab_pin.sym} 180 -360 0 0 {name=l55 lab=gp}
C {devices/lab_pin.sym} 220 -360 0 1 {name=l56 lab=vdd}
T {scaled up source} 260 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 -360 0 0 {name=M15
L=0.15
W=8
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 560 -390 0 1 {name=l57 lab=rp}
C {devices/lab_pin.sym} 560 -330 0 1 {name=l58 lab=rep}
C {devices/lab_pin.sym} 520 -360 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 560 -360 0 1 {name=l60 lab=vdd}
T {scaled switch, held on} 600 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -360 0 0 {name=M16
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
C {devices/lab_pin.sym} 900 -390 0 1 {name=l61 lab=rep}
C {devices/lab_pin.sym} 900 -330 0 1 {name=l62 lab=rn}
C {devices/lab_pin.sym} 860 -360 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 900 -360 0 1 {name=l64 lab=vss}
T {scaled switch, held on} 940 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -360 0 0 {name=M17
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
C {devices/lab_pin.sym} 1240 -390 0 1 {name=l65 lab=rn}
C {devices/lab_pin.sym} 1240 -330 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1200 -360 0 0 {name=l67 lab=gn}
C {devices/lab_pin.sym} 1240 -360 0 1 {name=l68 lab=vss}
T {scaled down sink} 1280 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 -360 0 0 {name=R1
W=1
L=42
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 -390 0 0 {name=l69 lab=rep}
C {devices/lab_pin.sym} 1560 -330 0 0 {name=l70 lab=dump}
C {devices/lab_pin.sym} 1540 -360 0 0 {name=l71 lab=vss}
T {lowers the replica gain for loop stability} 1590 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -200 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l73 lab=gp}
T {dominant pole of the replica loop} 230 -160 0 0 0.2 0.2 {}
T {dump buffer, nmos half} 160 -115 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -40 0 0 {name=M18
L=1
W=8
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l74 lab=t1n}
C {devices/lab_pin.sym} 220 -10 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 180 -40 0 0 {name=l76 lab=gn}
C {devices/lab_pin.sym} 220 -40 0 1 {name=l77 lab=vss}
T {40 uA tail} 260 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 -40 0 0 {name=M19
L=0.5
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 560 -70 0 1 {name=l78 lab=a1n}
C {devices/lab_pin.sym} 560 -10 0 1 {name=l79 lab=t1n}
C {devices/lab_pin.sym} 520 -40 0 0 {name=l80 lab=dump}
C {devices/lab_pin.sym} 560 -40 0 1 {name=l81 lab=vss}
T {input pair, low vt for range} 600 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 -40 0 0 {name=M20
L=0.5
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -70 0 1 {name=l82 lab=b1n}
C {devices/lab_pin.sym} 900 -10 0 1 {name=l83 lab=t1n}
C {devices/lab_pin.sym} 860 -40 0 0 {name=l84 lab=out}
C {devices/lab_pin.sym} 900 -40 0 1 {name=l85 lab=vss}
T {input pair, low vt for range} 940 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 -40 0 0 {name=M21
L=1.5
W=12
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 -70 0 1 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 1240 -10 0 1 {name=l87 lab=a1n}
C {devices/lab_pin.sym} 1200 -40 0 0 {name=l88 lab=a1n}
C {devices/lab_pin.sym} 1240 -40 0 1 {name=l89 lab=vdd}
T {diode, low vt for headroom} 1280 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -40 0 0 {name=M22
L=1.5
W=12
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -70 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 1580 -10 0 1 {name=l91 lab=b1n}
C {devices/lab_pin.sym} 1540 -40 0 0 {name=l92 lab=b1n}
C {devices/lab_pin.sym} 1580 -40 0 1 {name=l93 lab=vdd}
T {diode, low vt for headroom} 1620 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 120 0 0 {name=M23
L=1.5
W=60
nf=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 90 0 1 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 220 150 0 1 {name=l95 lab=c1n}
C {devices/lab_pin.sym} 180 120 0 0 {name=l96 lab=a1n}
C {devices/lab_pin.sym} 220 120 0 1 {name=l97 lab=vdd}
T {5:1 from the diode} 260 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 120 0 0 {name=M24
L=1.5
W=30
nf=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 560 90 0 1 {name=l98 lab=c1n}
C {devices/lab_pin.sym} 560 150 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 520 120 0 0 {name=l100 lab=c1n}
C {devices/lab_pin.sym} 560 120 0 1 {name=l101 lab=vss}
T {turnaround diode} 600 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 120 0 0 {name=M25
L=1.5
W=30
nf=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 900 90 0 1 {name=l102 lab=dump}
C {devices/lab_pin.sym} 900 150 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 860 120 0 0 {name=l104 lab=c1n}
C {devices/lab_pin.sym} 900 120 0 1 {name=l105 lab=vss}
T {sinks from the output} 940 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 120 0 0 {name=M26
L=1.5
W=60
nf=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 90 0 1 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 1240 150 0 1 {name=l107 lab=dump}
C {devices/lab_pin.sym} 1200 120 0 0 {name=l108 lab=b1n}
C {devices/lab_pin.sym} 1240 120 0 1 {name=l109 lab=vdd}
T {sources into the output} 1280 160 0 0 0.2 0.2 {}
T {dump buffer, pmos half} 160 205 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 280 0 0 {name=M27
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
C {devices/lab_pin.sym} 220 250 0 1 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 220 310 0 1 {name=l111 lab=t1p}
C {devices/lab_pin.sym} 180 280 0 0 {name=l112 lab=gpt}
C {devices/lab_pin.sym} 220 280 0 1 {name=l113 lab=vdd}
T {40 uA tail} 260 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 280 0 0 {name=M28
L=0.5
W=10
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 560 250 0 1 {name=l114 lab=t1p}
C {devices/lab_pin.sym} 560 310 0 1 {name=l115 lab=a1p}
C {devices/lab_pin.sym} 520 280 0 0 {name=l116 lab=dump}
C {devices/lab_pin.sym} 560 280 0 1 {name=l117 lab=vdd}
T {input pair, low vt for range} 600 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 280 0 0 {name=M29
L=0.5
W=10
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 900 250 0 1 {name=l118 lab=t1p}
C {devices/lab_pin.sym} 900 310 0 1 {name=l119 lab=b1p}
C {devices/lab_pin.sym} 860 280 0 0 {name=l120 lab=out}
C {devices/lab_pin.sym} 900 280 0 1 {name=l121 lab=vdd}
T {input pair, low vt for range} 940 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 280 0 0 {name=M30
L=1.5
W=6
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 250 0 1 {name=l122 lab=a1p}
C {devices/lab_pin.sym} 1240 310 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1200 280 0 0 {name=l124 lab=a1p}
C {devices/lab_pin.sym} 1240 280 0 1 {name=l125 lab=vss}
T {diode, low vt for headroom} 1280 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 280 0 0 {name=M31
L=1.5
W=6
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 250 0 1 {name=l126 lab=b1p}
C {devices/lab_pin.sym} 1580 310 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1540 280 0 0 {name=l128 lab=b1p}
C {devices/lab_pin.sym} 1580 280 0 1 {name=l129 lab=vss}
T {diode, low vt for headroom} 1620 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 440 0 0 {name=M32
L=1.5
W=30
nf=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 410 0 1 {name=l130 lab=c1p}
C {devices/lab_pin.sym} 220 470 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 180 440 0 0 {name=l132 lab=a1p}
C {devices/lab_pin.sym} 220 440 0 1 {name=l133 lab=vss}
T {5:1 from the diode} 260 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 440 0 0 {name=M33
L=1.5
W=60
nf=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 560 410 0 1 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 560 470 0 1 {name=l135 lab=c1p}
C {devices/lab_pin.sym} 520 440 0 0 {name=l136 lab=c1p}
C {devices/lab_pin.sym} 560 440 0 1 {name=l137 lab=vdd}
T {turnaround diode} 600 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 440 0 0 {name=M34
L=1.5
W=60
nf=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 900 410 0 1 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 900 470 0 1 {name=l139 lab=dump}
C {devices/lab_pin.sym} 860 440 0 0 {name=l140 lab=c1p}
C {devices/lab_pin.sym} 900 440 0 1 {name=l141 lab=vdd}
T {sources into the output} 940 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 440 0 0 {name=M35
L=1.5
W=30
nf=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 410 0 1 {name=l142 lab=dump}
C {devices/lab_pin.sym} 1240 470 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1200 440 0 0 {name=l144 lab=b1p}
C {devices/lab_pin.sym} 1240 440 0 1 {name=l145 lab=vss}
T {sinks from the output} 1280 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 440 0 0 {name=C2 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 410 0 0 {name=l146 lab=dump}
C {devices/lab_pin.sym} 1560 470 0 0 {name=l147 lab=vss}
T {holds dump during long single pulses} 1590 480 0 0 0.2 0.2 {}
T {replica amplifier, nmos half} 160 525 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M36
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
C {devices/lab_pin.sym} 220 570 0 1 {name=l148 lab=t2n}
C {devices/lab_pin.sym} 220 630 0 1 {name=l149 lab=vss}
C {devices/lab_pin.sym} 180 600 0 0 {name=l150 lab=gn}
C {devices/lab_pin.sym} 220 600 0 1 {name=l151 lab=vss}
T {20 uA tail} 260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 600 0 0 {name=M37
L=0.5
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 560 570 0 1 {name=l152 lab=a2n}
C {devices/lab_pin.sym} 560 630 0 1 {name=l153 lab=t2n}
C {devices/lab_pin.sym} 520 600 0 0 {name=l154 lab=dump}
C {devices/lab_pin.sym} 560 600 0 1 {name=l155 lab=vss}
T {input pair, low vt for range} 600 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 600 0 0 {name=M38
L=0.5
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 900 570 0 1 {name=l156 lab=b2n}
C {devices/lab_pin.sym} 900 630 0 1 {name=l157 lab=t2n}
C {devices/lab_pin.sym} 860 600 0 0 {name=l158 lab=rep}
C {devices/lab_pin.sym} 900 600 0 1 {name=l159 lab=vss}
T {input pair, low vt for range} 940 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 600 0 0 {name=M39
L=2
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 570 0 1 {name=l160 lab=vdd}
C {devices/lab_pin.sym} 1240 630 0 1 {name=l161 lab=a2n}
C {devices/lab_pin.sym} 1200 600 0 0 {name=l162 lab=a2n}
C {devices/lab_pin.sym} 1240 600 0 1 {name=l163 lab=vdd}
T {diode, low vt for headroom} 1280 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 600 0 0 {name=M40
L=2
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 570 0 1 {name=l164 lab=vdd}
C {devices/lab_pin.sym} 1580 630 0 1 {name=l165 lab=b2n}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l166 lab=b2n}
C {devices/lab_pin.sym} 1580 600 0 1 {name=l167 lab=vdd}
T {diode, low vt for headroom} 1620 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 760 0 0 {name=M41
L=2
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 730 0 1 {name=l168 lab=vdd}
C {devices/lab_pin.sym} 220 790 0 1 {name=l169 lab=c2n}
C {devices/lab_pin.sym} 180 760 0 0 {name=l170 lab=a2n}
C {devices/lab_pin.sym} 220 760 0 1 {name=l171 lab=vdd}
T {1:1 from the diode} 260 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 760 0 0 {name=M42
L=2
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
C {devices/lab_pin.sym} 560 730 0 1 {name=l172 lab=c2n}
C {devices/lab_pin.sym} 560 790 0 1 {name=l173 lab=vss}
C {devices/lab_pin.sym} 520 760 0 0 {name=l174 lab=c2n}
C {devices/lab_pin.sym} 560 760 0 1 {name=l175 lab=vss}
T {turnaround diode} 600 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 760 0 0 {name=M43
L=2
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
C {devices/lab_pin.sym} 900 730 0 1 {name=l176 lab=gp}
C {devices/lab_pin.sym} 900 790 0 1 {name=l177 lab=vss}
C {devices/lab_pin.sym} 860 760 0 0 {name=l178 lab=c2n}
C {devices/lab_pin.sym} 900 760 0 1 {name=l179 lab=vss}
T {sinks from the output} 940 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 760 0 0 {name=M44
L=2
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 730 0 1 {name=l180 lab=vdd}
C {devices/lab_pin.sym} 1240 790 0 1 {name=l181 lab=gp}
C {devices/lab_pin.sym} 1200 760 0 0 {name=l182 lab=b2n}
C {devices/lab_pin.sym} 1240 760 0 1 {name=l183 lab=vdd}
T {sources into the output} 1280 800 0 0 0.2 0.2 {}
T {replica amplifier, pmos half} 160 845 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 920 0 0 {name=M45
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
C {devices/lab_pin.sym} 220 890 0 1 {name=l184 lab=vdd}
C {devices/lab_pin.sym} 220 950 0 1 {name=l185 lab=t2p}
C {devices/lab_pin.sym} 180 920 0 0 {name=l186 lab=gpt}
C {devices/lab_pin.sym} 220 920 0 1 {name=l187 lab=vdd}
T {20 uA tail} 260 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 920 0 0 {name=M46
L=0.5
W=10
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 560 890 0 1 {name=l188 lab=t2p}
C {devices/lab_pin.sym} 560 950 0 1 {name=l189 lab=a2p}
C {devices/lab_pin.sym} 520 920 0 0 {name=l190 lab=dump}
C {devices/lab_pin.sym} 560 920 0 1 {name=l191 lab=vdd}
T {input pair, low vt for range} 600 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 920 0 0 {name=M47
L=0.5
W=10
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 900 890 0 1 {name=l192 lab=t2p}
C {devices/lab_pin.sym} 900 950 0 1 {name=l193 lab=b2p}
C {devices/lab_pin.sym} 860 920 0 0 {name=l194 lab=rep}
C {devices/lab_pin.sym} 900 920 0 1 {name=l195 lab=vdd}
T {input pair, low vt for range} 940 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 920 0 0 {name=M48
L=2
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
C {devices/lab_pin.sym} 1240 890 0 1 {name=l196 lab=a2p}
C {devices/lab_pin.sym} 1240 950 0 1 {name=l197 lab=vss}
C {devices/lab_pin.sym} 1200 920 0 0 {name=l198 lab=a2p}
C {devices/lab_pin.sym} 1240 920 0 1 {name=l199 lab=vss}
T {diode, low vt for headroom} 1280 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 920 0 0 {name=M49
L=2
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
C {devices/lab_pin.sym} 1580 890 0 1 {name=l200 lab=b2p}
C {devices/lab_pin.sym} 1580 950 0 1 {name=l201 lab=vss}
C {devices/lab_pin.sym} 1540 920 0 0 {name=l202 lab=b2p}
C {devices/lab_pin.sym} 1580 920 0 1 {name=l203 lab=vss}
T {diode, low vt for headroom} 1620 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1080 0 0 {name=M50
L=2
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
C {devices/lab_pin.sym} 220 1050 0 1 {name=l204 lab=c2p}
C {devices/lab_pin.sym} 220 1110 0 1 {name=l205 lab=vss}
C {devices/lab_pin.sym} 180 1080 0 0 {name=l206 lab=a2p}
C {devices/lab_pin.sym} 220 1080 0 1 {name=l207 lab=vss}
T {1:1 from the diode} 260 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 1080 0 0 {name=M51
L=2
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 560 1050 0 1 {name=l208 lab=vdd}
C {devices/lab_pin.sym} 560 1110 0 1 {name=l209 lab=c2p}
C {devices/lab_pin.sym} 520 1080 0 0 {name=l210 lab=c2p}
C {devices/lab_pin.sym} 560 1080 0 1 {name=l211 lab=vdd}
T {turnaround diode} 600 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 1080 0 0 {name=M52
L=2
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 900 1050 0 1 {name=l212 lab=vdd}
C {devices/lab_pin.sym} 900 1110 0 1 {name=l213 lab=gp}
C {devices/lab_pin.sym} 860 1080 0 0 {name=l214 lab=c2p}
C {devices/lab_pin.sym} 900 1080 0 1 {name=l215 lab=vdd}
T {sources into the output} 940 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1080 0 0 {name=M53
L=2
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
C {devices/lab_pin.sym} 1240 1050 0 1 {name=l216 lab=gp}
C {devices/lab_pin.sym} 1240 1110 0 1 {name=l217 lab=vss}
C {devices/lab_pin.sym} 1200 1080 0 0 {name=l218 lab=b2p}
C {devices/lab_pin.sym} 1240 1080 0 1 {name=l219 lab=vss}
T {sinks from the output} 1280 1120 0 0 0.2 0.2 {}
T {wire loads} 160 1165 0 0 0.3 0.3 {}
C {devices/capa.sym} 200 1240 0 0 {name=Cw1 m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 200 1210 0 0 {name=l220 lab=out}
C {devices/lab_pin.sym} 200 1270 0 0 {name=l221 lab=vss}
T {wire load} 230 1280 0 0 0.2 0.2 {}
C {devices/capa.sym} 540 1240 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 540 1210 0 0 {name=l222 lab=up}
C {devices/lab_pin.sym} 540 1270 0 0 {name=l223 lab=vss}
T {wire load} 570 1280 0 0 0.2 0.2 {}
C {devices/capa.sym} 880 1240 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 880 1210 0 0 {name=l224 lab=upb}
C {devices/lab_pin.sym} 880 1270 0 0 {name=l225 lab=vss}
T {wire load} 910 1280 0 0 0.2 0.2 {}
C {devices/capa.sym} 1220 1240 0 0 {name=Cw4 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1220 1210 0 0 {name=l226 lab=dn}
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l227 lab=vss}
T {wire load} 1250 1280 0 0 0.2 0.2 {}
C {devices/capa.sym} 1560 1240 0 0 {name=Cw5 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1560 1210 0 0 {name=l228 lab=dnb}
C {devices/lab_pin.sym} 1560 1270 0 0 {name=l229 lab=vss}
T {wire load} 1590 1280 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1400 0 0 {name=Cw6 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 200 1370 0 0 {name=l230 lab=en}
C {devices/lab_pin.sym} 200 1430 0 0 {name=l231 lab=vss}
T {wire load} 230 1440 0 0 0.2 0.2 {}
C {devices/capa.sym} 540 1400 0 0 {name=Cw7 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 540 1370 0 0 {name=l232 lab=vbn}
C {devices/lab_pin.sym} 540 1430 0 0 {name=l233 lab=vss}
T {wire load} 570 1440 0 0 0.2 0.2 {}
C {devices/capa.sym} 880 1400 0 0 {name=Cw8 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 880 1370 0 0 {name=l234 lab=vbp}
C {devices/lab_pin.sym} 880 1430 0 0 {name=l235 lab=vss}
T {wire load} 910 1440 0 0 0.2 0.2 {}
