v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -1400 0 0 {name=p1 lab=vdd}
C {devices/ipin.sym} 40 -1380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -1360 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} 40 -1340 0 0 {name=p4 lab=fb}
C {devices/opin.sym} 40 -1320 0 0 {name=p5 lab=up}
C {devices/opin.sym} 40 -1300 0 0 {name=p6 lab=upb}
C {devices/opin.sym} 40 -1280 0 0 {name=p7 lab=dn}
C {devices/opin.sym} 40 -1260 0 0 {name=p8 lab=dnb}
T {up flip-flop, d tied high} 100 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1100 0 0 {name=MPup1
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
C {devices/lab_pin.sym} 220 -1130 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 220 -1070 0 1 {name=l2 lab=stack_up}
C {devices/lab_pin.sym} 180 -1100 0 0 {name=l3 lab=reset}
C {devices/lab_pin.sym} 220 -1100 0 1 {name=l4 lab=vdd}
T {blocks precharge during reset} 260 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1000 0 0 {name=MPup2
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
C {devices/lab_pin.sym} 220 -1030 0 1 {name=l5 lab=stack_up}
C {devices/lab_pin.sym} 220 -970 0 1 {name=l6 lab=hold_up}
C {devices/lab_pin.sym} 180 -1000 0 0 {name=l7 lab=ref}
C {devices/lab_pin.sym} 220 -1000 0 1 {name=l8 lab=vdd}
T {precharges hold while clock low} 260 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -900 0 0 {name=MNup1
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
C {devices/lab_pin.sym} 220 -930 0 1 {name=l9 lab=hold_up}
C {devices/lab_pin.sym} 220 -870 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 180 -900 0 0 {name=l11 lab=reset}
C {devices/lab_pin.sym} 220 -900 0 1 {name=l12 lab=vss}
T {clears hold, in the reset loop} 260 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -1000 0 0 {name=MPup4
L=0.15
W=3.0
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -1030 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 620 -970 0 1 {name=l14 lab=up_n}
C {devices/lab_pin.sym} 580 -1000 0 0 {name=l15 lab=hold_up}
C {devices/lab_pin.sym} 620 -1000 0 1 {name=l16 lab=vdd}
T {releases output on reset, in the reset loop} 660 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -900 0 0 {name=MNup2
L=0.15
W=2.0
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -930 0 1 {name=l17 lab=up_n}
C {devices/lab_pin.sym} 620 -870 0 1 {name=l18 lab=tail_up}
C {devices/lab_pin.sym} 580 -900 0 0 {name=l19 lab=hold_up}
C {devices/lab_pin.sym} 620 -900 0 1 {name=l20 lab=vss}
T {active edge path} 660 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -800 0 0 {name=MNup3
L=0.15
W=2.0
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -830 0 1 {name=l21 lab=tail_up}
C {devices/lab_pin.sym} 620 -770 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l23 lab=ref}
C {devices/lab_pin.sym} 620 -800 0 1 {name=l24 lab=vss}
T {clock at the bottom against charge sharing} 660 -810 0 0 0.2 0.2 {}
T {up and upb aligned outputs} 1000 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -1100 0 0 {name=MPup5
L=0.15
W=2.4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -1130 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1020 -1070 0 1 {name=l26 lab=drive_upb}
C {devices/lab_pin.sym} 980 -1100 0 0 {name=l27 lab=up_n}
C {devices/lab_pin.sym} 1020 -1100 0 1 {name=l28 lab=vdd}
T {extra inversion of the true path} 1060 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -1000 0 0 {name=MNup5
L=0.15
W=1.0
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -1030 0 1 {name=l29 lab=drive_upb}
C {devices/lab_pin.sym} 1020 -970 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 980 -1000 0 0 {name=l31 lab=up_n}
C {devices/lab_pin.sym} 1020 -1000 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -850 0 0 {name=MPup6
L=0.15
W=3.2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -880 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1020 -820 0 1 {name=l34 lab=upb}
C {devices/lab_pin.sym} 980 -850 0 0 {name=l35 lab=drive_upb}
C {devices/lab_pin.sym} 1020 -850 0 1 {name=l36 lab=vdd}
T {drives pump gate 10f and wire 5f} 1060 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -750 0 0 {name=MNup6
L=0.15
W=1.2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -780 0 1 {name=l37 lab=upb}
C {devices/lab_pin.sym} 1020 -720 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 980 -750 0 0 {name=l39 lab=drive_upb}
C {devices/lab_pin.sym} 1020 -750 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -1100 0 0 {name=MNup7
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
C {devices/lab_pin.sym} 1420 -1130 0 1 {name=l41 lab=drive_up}
C {devices/lab_pin.sym} 1420 -1070 0 1 {name=l42 lab=up_n}
C {devices/lab_pin.sym} 1380 -1100 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1420 -1100 0 1 {name=l44 lab=vss}
T {pass gate matches the extra inversion} 1460 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -1000 0 0 {name=MPup7
L=0.15
W=1.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -1030 0 1 {name=l45 lab=up_n}
C {devices/lab_pin.sym} 1420 -970 0 1 {name=l46 lab=drive_up}
C {devices/lab_pin.sym} 1380 -1000 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1420 -1000 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -850 0 0 {name=MPup8
L=0.15
W=3.2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -880 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1420 -820 0 1 {name=l50 lab=up}
C {devices/lab_pin.sym} 1380 -850 0 0 {name=l51 lab=drive_up}
C {devices/lab_pin.sym} 1420 -850 0 1 {name=l52 lab=vdd}
T {drives pump gate 10f and wire 5f} 1460 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -750 0 0 {name=MNup8
L=0.15
W=1.2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -780 0 1 {name=l53 lab=up}
C {devices/lab_pin.sym} 1420 -720 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1380 -750 0 0 {name=l55 lab=drive_up}
C {devices/lab_pin.sym} 1420 -750 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1100 0 0 {name=MPup9
L=0.15
W=0.55
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -1130 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1820 -1070 0 1 {name=l58 lab=upb}
C {devices/lab_pin.sym} 1780 -1100 0 0 {name=l59 lab=up}
C {devices/lab_pin.sym} 1820 -1100 0 1 {name=l60 lab=vdd}
T {weak cross-coupled pair pulls the crossings together} 1860 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -1000 0 0 {name=MNup9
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
C {devices/lab_pin.sym} 1820 -1030 0 1 {name=l61 lab=upb}
C {devices/lab_pin.sym} 1820 -970 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1780 -1000 0 0 {name=l63 lab=up}
C {devices/lab_pin.sym} 1820 -1000 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -850 0 0 {name=MPup10
L=0.15
W=0.55
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -880 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1820 -820 0 1 {name=l66 lab=up}
C {devices/lab_pin.sym} 1780 -850 0 0 {name=l67 lab=upb}
C {devices/lab_pin.sym} 1820 -850 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -750 0 0 {name=MNup10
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
C {devices/lab_pin.sym} 1820 -780 0 1 {name=l69 lab=up}
C {devices/lab_pin.sym} 1820 -720 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1780 -750 0 0 {name=l71 lab=upb}
C {devices/lab_pin.sym} 1820 -750 0 1 {name=l72 lab=vss}
C {devices/capa.sym} 2200 -1100 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2200 -1130 0 0 {name=l73 lab=up}
C {devices/lab_pin.sym} 2200 -1070 0 0 {name=l74 lab=vss}
T {output to pump wire} 2230 -1110 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 -950 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2200 -980 0 0 {name=l75 lab=upb}
C {devices/lab_pin.sym} 2200 -920 0 0 {name=l76 lab=vss}
T {output to pump wire} 2230 -960 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 -800 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2200 -830 0 0 {name=l77 lab=ref}
C {devices/lab_pin.sym} 2200 -770 0 0 {name=l78 lab=vss}
T {input fan-out wire} 2230 -810 0 0 0.2 0.2 {}
T {dn flip-flop, d tied high} 100 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MPdn1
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
C {devices/lab_pin.sym} 220 -430 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l80 lab=stack_dn}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l81 lab=reset}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l82 lab=vdd}
T {blocks precharge during reset} 260 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MPdn2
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
C {devices/lab_pin.sym} 220 -330 0 1 {name=l83 lab=stack_dn}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l84 lab=hold_dn}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l85 lab=fb}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l86 lab=vdd}
T {precharges hold while clock low} 260 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MNdn1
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
C {devices/lab_pin.sym} 220 -230 0 1 {name=l87 lab=hold_dn}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l88 lab=vss}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l89 lab=reset}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l90 lab=vss}
T {clears hold, in the reset loop} 260 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MPdn4
L=0.15
W=3.0
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l92 lab=dn_n}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l93 lab=hold_dn}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l94 lab=vdd}
T {releases output on reset, in the reset loop} 660 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MNdn2
L=0.15
W=2.0
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l95 lab=dn_n}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l96 lab=tail_dn}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l97 lab=hold_dn}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l98 lab=vss}
T {active edge path} 660 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MNdn3
L=0.15
W=2.0
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l99 lab=tail_dn}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l100 lab=vss}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l101 lab=fb}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l102 lab=vss}
T {clock at the bottom against charge sharing} 660 -110 0 0 0.2 0.2 {}
T {dn and dnb aligned outputs} 1000 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MPdn5
L=0.15
W=2.4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l104 lab=drive_dnb}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l105 lab=dn_n}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l106 lab=vdd}
T {extra inversion of the true path} 1060 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=MNdn5
L=0.15
W=1.0
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l107 lab=drive_dnb}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l108 lab=vss}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l109 lab=dn_n}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l110 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -150 0 0 {name=MPdn6
L=0.15
W=3.2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -180 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 1020 -120 0 1 {name=l112 lab=dnb}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l113 lab=drive_dnb}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=l114 lab=vdd}
T {drives pump gate 10f and wire 5f} 1060 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -50 0 0 {name=MNdn6
L=0.15
W=1.2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -80 0 1 {name=l115 lab=dnb}
C {devices/lab_pin.sym} 1020 -20 0 1 {name=l116 lab=vss}
C {devices/lab_pin.sym} 980 -50 0 0 {name=l117 lab=drive_dnb}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l118 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -400 0 0 {name=MNdn7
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
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l119 lab=drive_dn}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l120 lab=dn_n}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l122 lab=vss}
T {pass gate matches the extra inversion} 1460 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=MPdn7
L=0.15
W=1.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l123 lab=dn_n}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l124 lab=drive_dn}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l125 lab=vss}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l126 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -150 0 0 {name=MPdn8
L=0.15
W=3.2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -180 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 1420 -120 0 1 {name=l128 lab=dn}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l129 lab=drive_dn}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l130 lab=vdd}
T {drives pump gate 10f and wire 5f} 1460 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -50 0 0 {name=MNdn8
L=0.15
W=1.2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -80 0 1 {name=l131 lab=dn}
C {devices/lab_pin.sym} 1420 -20 0 1 {name=l132 lab=vss}
C {devices/lab_pin.sym} 1380 -50 0 0 {name=l133 lab=drive_dn}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=l134 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=MPdn9
L=0.15
W=0.55
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -430 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 1820 -370 0 1 {name=l136 lab=dnb}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l137 lab=dn}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=l138 lab=vdd}
T {weak cross-coupled pair pulls the crossings together} 1860 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=MNdn9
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
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l139 lab=dnb}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l140 lab=vss}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l141 lab=dn}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l142 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -150 0 0 {name=MPdn10
L=0.15
W=0.55
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -180 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 1820 -120 0 1 {name=l144 lab=dn}
C {devices/lab_pin.sym} 1780 -150 0 0 {name=l145 lab=dnb}
C {devices/lab_pin.sym} 1820 -150 0 1 {name=l146 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -50 0 0 {name=MNdn10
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
C {devices/lab_pin.sym} 1820 -80 0 1 {name=l147 lab=dn}
C {devices/lab_pin.sym} 1820 -20 0 1 {name=l148 lab=vss}
C {devices/lab_pin.sym} 1780 -50 0 0 {name=l149 lab=dnb}
C {devices/lab_pin.sym} 1820 -50 0 1 {name=l150 lab=vss}
C {devices/capa.sym} 2200 -400 0 0 {name=Cw4 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2200 -430 0 0 {name=l151 lab=dn}
C {devices/lab_pin.sym} 2200 -370 0 0 {name=l152 lab=vss}
T {output to pump wire} 2230 -410 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 -250 0 0 {name=Cw5 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2200 -280 0 0 {name=l153 lab=dnb}
C {devices/lab_pin.sym} 2200 -220 0 0 {name=l154 lab=vss}
T {output to pump wire} 2230 -260 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 -100 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2200 -130 0 0 {name=l155 lab=fb}
C {devices/lab_pin.sym} 2200 -70 0 0 {name=l156 lab=vss}
T {input fan-out wire} 2230 -110 0 0 0.2 0.2 {}
T {reset, both flip-flops active, then a delay} 100 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MPr1
L=0.15
W=2.0
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 270 0 1 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 220 330 0 1 {name=l158 lab=reset_stack_up}
C {devices/lab_pin.sym} 180 300 0 0 {name=l159 lab=up_n}
C {devices/lab_pin.sym} 220 300 0 1 {name=l160 lab=vdd}
T {nor of the active-low outputs} 260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MPr2
L=0.15
W=2.0
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 370 0 1 {name=l161 lab=reset_stack_up}
C {devices/lab_pin.sym} 220 430 0 1 {name=l162 lab=reset_raw}
C {devices/lab_pin.sym} 180 400 0 0 {name=l163 lab=dn_n}
C {devices/lab_pin.sym} 220 400 0 1 {name=l164 lab=vdd}
T {two stacks in opposite order, so up and dn see the same reset delay} 260 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=MPr3
L=0.15
W=2.0
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 470 0 1 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 220 530 0 1 {name=l166 lab=reset_stack_dn}
C {devices/lab_pin.sym} 180 500 0 0 {name=l167 lab=dn_n}
C {devices/lab_pin.sym} 220 500 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MPr4
L=0.15
W=2.0
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 570 0 1 {name=l169 lab=reset_stack_dn}
C {devices/lab_pin.sym} 220 630 0 1 {name=l170 lab=reset_raw}
C {devices/lab_pin.sym} 180 600 0 0 {name=l171 lab=up_n}
C {devices/lab_pin.sym} 220 600 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MNr1
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 670 0 1 {name=l173 lab=reset_raw}
C {devices/lab_pin.sym} 220 730 0 1 {name=l174 lab=vss}
C {devices/lab_pin.sym} 180 700 0 0 {name=l175 lab=up_n}
C {devices/lab_pin.sym} 220 700 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MNr2
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 770 0 1 {name=l177 lab=reset_raw}
C {devices/lab_pin.sym} 220 830 0 1 {name=l178 lab=vss}
C {devices/lab_pin.sym} 180 800 0 0 {name=l179 lab=dn_n}
C {devices/lab_pin.sym} 220 800 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MPd1
L=0.15
W=1.2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 270 0 1 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 620 330 0 1 {name=l182 lab=reset_delay1}
C {devices/lab_pin.sym} 580 300 0 0 {name=l183 lab=reset_raw}
C {devices/lab_pin.sym} 620 300 0 1 {name=l184 lab=vdd}
T {delay stage, sets the reset pulse} 660 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MNd1
L=0.15
W=1.2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 370 0 1 {name=l185 lab=reset_delay1}
C {devices/lab_pin.sym} 620 430 0 1 {name=l186 lab=vss}
C {devices/lab_pin.sym} 580 400 0 0 {name=l187 lab=reset_raw}
C {devices/lab_pin.sym} 620 400 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=MPd2
L=0.15
W=3.0
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l190 lab=reset}
C {devices/lab_pin.sym} 980 300 0 0 {name=l191 lab=reset_delay1}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l192 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MNd2
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l193 lab=reset}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l194 lab=vss}
C {devices/lab_pin.sym} 980 400 0 0 {name=l195 lab=reset_delay1}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l196 lab=vss}
