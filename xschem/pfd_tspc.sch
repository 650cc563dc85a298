v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -1500 0 0 {name=p1 lab=vdd}
C {devices/ipin.sym} 40 -1480 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -1460 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} 40 -1440 0 0 {name=p4 lab=fb}
C {devices/opin.sym} 40 -1420 0 0 {name=p5 lab=up}
C {devices/opin.sym} 40 -1400 0 0 {name=p6 lab=upb}
C {devices/opin.sym} 40 -1380 0 0 {name=p7 lab=dn}
C {devices/opin.sym} 40 -1360 0 0 {name=p8 lab=dnb}
T {up flip-flop, d tied high} 100 -1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1200 0 0 {name=MPup1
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
C {devices/lab_pin.sym} 220 -1230 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 220 -1170 0 1 {name=l2 lab=stack_up}
C {devices/lab_pin.sym} 180 -1200 0 0 {name=l3 lab=reset}
C {devices/lab_pin.sym} 220 -1200 0 1 {name=l4 lab=vdd}
T {blocks the precharge during reset} 260 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1100 0 0 {name=MPup2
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
C {devices/lab_pin.sym} 220 -1130 0 1 {name=l5 lab=stack_up}
C {devices/lab_pin.sym} 220 -1070 0 1 {name=l6 lab=hold_up}
C {devices/lab_pin.sym} 180 -1100 0 0 {name=l7 lab=ref}
C {devices/lab_pin.sym} 220 -1100 0 1 {name=l8 lab=vdd}
T {precharges hold while the clock is low} 260 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1000 0 0 {name=MNup1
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
C {devices/lab_pin.sym} 220 -1030 0 1 {name=l9 lab=hold_up}
C {devices/lab_pin.sym} 220 -970 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 180 -1000 0 0 {name=l11 lab=reset}
C {devices/lab_pin.sym} 220 -1000 0 1 {name=l12 lab=vss}
T {clears hold fast, part of the reset loop} 260 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -1200 0 0 {name=MPup4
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
C {devices/lab_pin.sym} 820 -1230 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 820 -1170 0 1 {name=l14 lab=up_n}
C {devices/lab_pin.sym} 780 -1200 0 0 {name=l15 lab=hold_up}
C {devices/lab_pin.sym} 820 -1200 0 1 {name=l16 lab=vdd}
T {only pull-up of the output, wide for a short reset} 860 -1210 0 0 0.2 0.2 {}
T {no clocked pull-up here, the output holds while the clock is low} 860 -1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -1000 0 0 {name=MNup2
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
C {devices/lab_pin.sym} 820 -1030 0 1 {name=l17 lab=up_n}
C {devices/lab_pin.sym} 820 -970 0 1 {name=l18 lab=tail_up}
C {devices/lab_pin.sym} 780 -1000 0 0 {name=l19 lab=hold_up}
C {devices/lab_pin.sym} 820 -1000 0 1 {name=l20 lab=vss}
T {evaluates on the clock edge} 860 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -900 0 0 {name=MNup3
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
C {devices/lab_pin.sym} 820 -930 0 1 {name=l21 lab=tail_up}
C {devices/lab_pin.sym} 820 -870 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 780 -900 0 0 {name=l23 lab=ref}
C {devices/lab_pin.sym} 820 -900 0 1 {name=l24 lab=vss}
T {clock at the bottom against charge sharing} 860 -910 0 0 0.2 0.2 {}
T {up and upb aligned, then buffered} 1400 -1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -1200 0 0 {name=MPup5
L=0.15
W=1.8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -1230 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1420 -1170 0 1 {name=l26 lab=drive_upb}
C {devices/lab_pin.sym} 1380 -1200 0 0 {name=l27 lab=up_n}
C {devices/lab_pin.sym} 1420 -1200 0 1 {name=l28 lab=vdd}
T {extra inversion of the complement path} 1460 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -1100 0 0 {name=MNup5
L=0.15
W=0.76
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -1130 0 1 {name=l29 lab=drive_upb}
C {devices/lab_pin.sym} 1420 -1070 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1380 -1100 0 0 {name=l31 lab=up_n}
C {devices/lab_pin.sym} 1420 -1100 0 1 {name=l32 lab=vss}
T {sized with the pass gate for skew under 4 ps} 1460 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -950 0 0 {name=MPup6
L=0.15
W=3.1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -980 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1420 -920 0 1 {name=l34 lab=pre_upb}
C {devices/lab_pin.sym} 1380 -950 0 0 {name=l35 lab=drive_upb}
C {devices/lab_pin.sym} 1420 -950 0 1 {name=l36 lab=vdd}
T {drives an output inverter} 1460 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -850 0 0 {name=MNup6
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
C {devices/lab_pin.sym} 1420 -880 0 1 {name=l37 lab=pre_upb}
C {devices/lab_pin.sym} 1420 -820 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1380 -850 0 0 {name=l39 lab=drive_upb}
C {devices/lab_pin.sym} 1420 -850 0 1 {name=l40 lab=vss}
T {p/n 2.6 balances the skew of both edges} 1460 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -1200 0 0 {name=MNup7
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
C {devices/lab_pin.sym} 2020 -1230 0 1 {name=l41 lab=drive_up}
C {devices/lab_pin.sym} 2020 -1170 0 1 {name=l42 lab=up_n}
C {devices/lab_pin.sym} 1980 -1200 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 2020 -1200 0 1 {name=l44 lab=vss}
T {pass gate stands in for the extra inversion} 2060 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -1100 0 0 {name=MPup7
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
C {devices/lab_pin.sym} 2020 -1130 0 1 {name=l45 lab=up_n}
C {devices/lab_pin.sym} 2020 -1070 0 1 {name=l46 lab=drive_up}
C {devices/lab_pin.sym} 1980 -1100 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2020 -1100 0 1 {name=l48 lab=vdd}
T {always on, gates on the rails} 2060 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -950 0 0 {name=MPup8
L=0.15
W=3.1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -980 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 2020 -920 0 1 {name=l50 lab=pre_up}
C {devices/lab_pin.sym} 1980 -950 0 0 {name=l51 lab=drive_up}
C {devices/lab_pin.sym} 2020 -950 0 1 {name=l52 lab=vdd}
T {drives an output inverter} 2060 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -850 0 0 {name=MNup8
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
C {devices/lab_pin.sym} 2020 -880 0 1 {name=l53 lab=pre_up}
C {devices/lab_pin.sym} 2020 -820 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1980 -850 0 0 {name=l55 lab=drive_up}
C {devices/lab_pin.sym} 2020 -850 0 1 {name=l56 lab=vss}
T {same as the complement driver} 2060 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -1200 0 0 {name=MPup9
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
C {devices/lab_pin.sym} 2620 -1230 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 2620 -1170 0 1 {name=l58 lab=pre_upb}
C {devices/lab_pin.sym} 2580 -1200 0 0 {name=l59 lab=pre_up}
C {devices/lab_pin.sym} 2620 -1200 0 1 {name=l60 lab=vdd}
T {weak cross-coupled pair pulls the crossings together} 2660 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -1100 0 0 {name=MNup9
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
C {devices/lab_pin.sym} 2620 -1130 0 1 {name=l61 lab=pre_upb}
C {devices/lab_pin.sym} 2620 -1070 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 2580 -1100 0 0 {name=l63 lab=pre_up}
C {devices/lab_pin.sym} 2620 -1100 0 1 {name=l64 lab=vss}
T {minimum size, so the drivers win} 2660 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -950 0 0 {name=MPup10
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
C {devices/lab_pin.sym} 2620 -980 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 2620 -920 0 1 {name=l66 lab=pre_up}
C {devices/lab_pin.sym} 2580 -950 0 0 {name=l67 lab=pre_upb}
C {devices/lab_pin.sym} 2620 -950 0 1 {name=l68 lab=vdd}
T {other half of the pair} 2660 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -850 0 0 {name=MNup10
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
C {devices/lab_pin.sym} 2620 -880 0 1 {name=l69 lab=pre_up}
C {devices/lab_pin.sym} 2620 -820 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 2580 -850 0 0 {name=l71 lab=pre_upb}
C {devices/lab_pin.sym} 2620 -850 0 1 {name=l72 lab=vss}
T {minimum size} 2660 -860 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 -1200 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3200 -1230 0 0 {name=l73 lab=up}
C {devices/lab_pin.sym} 3200 -1170 0 0 {name=l74 lab=vss}
T {output to pump wire} 3230 -1210 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 -1050 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3200 -1080 0 0 {name=l75 lab=upb}
C {devices/lab_pin.sym} 3200 -1020 0 0 {name=l76 lab=vss}
T {output to pump wire} 3230 -1060 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 -900 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3200 -930 0 0 {name=l77 lab=ref}
C {devices/lab_pin.sym} 3200 -870 0 0 {name=l78 lab=vss}
T {input fan-out wire} 3230 -910 0 0 0.2 0.2 {}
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
T {blocks the precharge during reset} 260 -410 0 0 0.2 0.2 {}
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
T {precharges hold while the clock is low} 260 -310 0 0 0.2 0.2 {}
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
T {clears hold fast, part of the reset loop} 260 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MPdn4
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
C {devices/lab_pin.sym} 820 -430 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l92 lab=dn_n}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l93 lab=hold_dn}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l94 lab=vdd}
T {only pull-up of the output, wide for a short reset} 860 -410 0 0 0.2 0.2 {}
T {no clocked pull-up here, the output holds while the clock is low} 860 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=MNdn2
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
C {devices/lab_pin.sym} 820 -230 0 1 {name=l95 lab=dn_n}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l96 lab=tail_dn}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l97 lab=hold_dn}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l98 lab=vss}
T {evaluates on the clock edge} 860 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MNdn3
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
C {devices/lab_pin.sym} 820 -130 0 1 {name=l99 lab=tail_dn}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l100 lab=vss}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l101 lab=fb}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l102 lab=vss}
T {clock at the bottom against charge sharing} 860 -110 0 0 0.2 0.2 {}
T {dn and dnb aligned, then buffered} 1400 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=MPdn5
L=0.15
W=1.8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l104 lab=drive_dnb}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l105 lab=dn_n}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l106 lab=vdd}
T {extra inversion of the complement path} 1460 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=MNdn5
L=0.15
W=0.76
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l107 lab=drive_dnb}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l108 lab=vss}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l109 lab=dn_n}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l110 lab=vss}
T {sized with the pass gate for skew under 4 ps} 1460 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -150 0 0 {name=MPdn6
L=0.15
W=3.1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -180 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 1420 -120 0 1 {name=l112 lab=pre_dnb}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l113 lab=drive_dnb}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l114 lab=vdd}
T {drives an output inverter} 1460 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -50 0 0 {name=MNdn6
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
C {devices/lab_pin.sym} 1420 -80 0 1 {name=l115 lab=pre_dnb}
C {devices/lab_pin.sym} 1420 -20 0 1 {name=l116 lab=vss}
C {devices/lab_pin.sym} 1380 -50 0 0 {name=l117 lab=drive_dnb}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=l118 lab=vss}
T {p/n 2.6 balances the skew of both edges} 1460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -400 0 0 {name=MNdn7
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
C {devices/lab_pin.sym} 2020 -430 0 1 {name=l119 lab=drive_dn}
C {devices/lab_pin.sym} 2020 -370 0 1 {name=l120 lab=dn_n}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 2020 -400 0 1 {name=l122 lab=vss}
T {pass gate stands in for the extra inversion} 2060 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=MPdn7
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
C {devices/lab_pin.sym} 2020 -330 0 1 {name=l123 lab=dn_n}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=l124 lab=drive_dn}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l125 lab=vss}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=l126 lab=vdd}
T {always on, gates on the rails} 2060 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -150 0 0 {name=MPdn8
L=0.15
W=3.1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -180 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 2020 -120 0 1 {name=l128 lab=pre_dn}
C {devices/lab_pin.sym} 1980 -150 0 0 {name=l129 lab=drive_dn}
C {devices/lab_pin.sym} 2020 -150 0 1 {name=l130 lab=vdd}
T {drives an output inverter} 2060 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -50 0 0 {name=MNdn8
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
C {devices/lab_pin.sym} 2020 -80 0 1 {name=l131 lab=pre_dn}
C {devices/lab_pin.sym} 2020 -20 0 1 {name=l132 lab=vss}
C {devices/lab_pin.sym} 1980 -50 0 0 {name=l133 lab=drive_dn}
C {devices/lab_pin.sym} 2020 -50 0 1 {name=l134 lab=vss}
T {same as the complement driver} 2060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -400 0 0 {name=MPdn9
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
C {devices/lab_pin.sym} 2620 -430 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 2620 -370 0 1 {name=l136 lab=pre_dnb}
C {devices/lab_pin.sym} 2580 -400 0 0 {name=l137 lab=pre_dn}
C {devices/lab_pin.sym} 2620 -400 0 1 {name=l138 lab=vdd}
T {weak cross-coupled pair pulls the crossings together} 2660 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -300 0 0 {name=MNdn9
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
C {devices/lab_pin.sym} 2620 -330 0 1 {name=l139 lab=pre_dnb}
C {devices/lab_pin.sym} 2620 -270 0 1 {name=l140 lab=vss}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l141 lab=pre_dn}
C {devices/lab_pin.sym} 2620 -300 0 1 {name=l142 lab=vss}
T {minimum size, so the drivers win} 2660 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -150 0 0 {name=MPdn10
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
C {devices/lab_pin.sym} 2620 -180 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 2620 -120 0 1 {name=l144 lab=pre_dn}
C {devices/lab_pin.sym} 2580 -150 0 0 {name=l145 lab=pre_dnb}
C {devices/lab_pin.sym} 2620 -150 0 1 {name=l146 lab=vdd}
T {other half of the pair} 2660 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -50 0 0 {name=MNdn10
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
C {devices/lab_pin.sym} 2620 -80 0 1 {name=l147 lab=pre_dn}
C {devices/lab_pin.sym} 2620 -20 0 1 {name=l148 lab=vss}
C {devices/lab_pin.sym} 2580 -50 0 0 {name=l149 lab=pre_dnb}
C {devices/lab_pin.sym} 2620 -50 0 1 {name=l150 lab=vss}
T {minimum size} 2660 -60 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 -400 0 0 {name=Cw4 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3200 -430 0 0 {name=l151 lab=dn}
C {devices/lab_pin.sym} 3200 -370 0 0 {name=l152 lab=vss}
T {output to pump wire} 3230 -410 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 -250 0 0 {name=Cw5 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3200 -280 0 0 {name=l153 lab=dnb}
C {devices/lab_pin.sym} 3200 -220 0 0 {name=l154 lab=vss}
T {output to pump wire} 3230 -260 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 -100 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3200 -130 0 0 {name=l155 lab=fb}
C {devices/lab_pin.sym} 3200 -70 0 0 {name=l156 lab=vss}
T {input fan-out wire} 3230 -110 0 0 0.2 0.2 {}
T {reset when both are active, through a delay} 100 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MPr1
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
C {devices/lab_pin.sym} 220 370 0 1 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 220 430 0 1 {name=l158 lab=reset_stack_up}
C {devices/lab_pin.sym} 180 400 0 0 {name=l159 lab=up_n}
C {devices/lab_pin.sym} 220 400 0 1 {name=l160 lab=vdd}
T {nor of the active-low outputs, wide p for a fast reset edge} 260 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=MPr2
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
C {devices/lab_pin.sym} 220 470 0 1 {name=l161 lab=reset_stack_up}
C {devices/lab_pin.sym} 220 530 0 1 {name=l162 lab=reset_raw}
C {devices/lab_pin.sym} 180 500 0 0 {name=l163 lab=dn_n}
C {devices/lab_pin.sym} 220 500 0 1 {name=l164 lab=vdd}
T {two stacks in opposite order give up and dn the same reset delay} 260 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MPr3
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
C {devices/lab_pin.sym} 220 570 0 1 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 220 630 0 1 {name=l166 lab=reset_stack_dn}
C {devices/lab_pin.sym} 180 600 0 0 {name=l167 lab=dn_n}
C {devices/lab_pin.sym} 220 600 0 1 {name=l168 lab=vdd}
T {mirror stack} 260 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=MPr4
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
C {devices/lab_pin.sym} 220 670 0 1 {name=l169 lab=reset_stack_dn}
C {devices/lab_pin.sym} 220 730 0 1 {name=l170 lab=reset_raw}
C {devices/lab_pin.sym} 180 700 0 0 {name=l171 lab=up_n}
C {devices/lab_pin.sym} 220 700 0 1 {name=l172 lab=vdd}
T {mirror stack} 260 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MNr1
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
C {devices/lab_pin.sym} 220 770 0 1 {name=l173 lab=reset_raw}
C {devices/lab_pin.sym} 220 830 0 1 {name=l174 lab=vss}
C {devices/lab_pin.sym} 180 800 0 0 {name=l175 lab=up_n}
C {devices/lab_pin.sym} 220 800 0 1 {name=l176 lab=vss}
T {ends the reset early enough for a 180 ps pulse} 260 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=MNr2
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
C {devices/lab_pin.sym} 220 870 0 1 {name=l177 lab=reset_raw}
C {devices/lab_pin.sym} 220 930 0 1 {name=l178 lab=vss}
C {devices/lab_pin.sym} 180 900 0 0 {name=l179 lab=dn_n}
C {devices/lab_pin.sym} 220 900 0 1 {name=l180 lab=vss}
T {same as the up side} 260 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MPd1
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
C {devices/lab_pin.sym} 820 370 0 1 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 820 430 0 1 {name=l182 lab=reset_delay1}
C {devices/lab_pin.sym} 780 400 0 0 {name=l183 lab=reset_raw}
C {devices/lab_pin.sym} 820 400 0 1 {name=l184 lab=vdd}
T {delay stage, strong n for the reset edge} 860 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MNd1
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
C {devices/lab_pin.sym} 820 470 0 1 {name=l185 lab=reset_delay1}
C {devices/lab_pin.sym} 820 530 0 1 {name=l186 lab=vss}
C {devices/lab_pin.sym} 780 500 0 0 {name=l187 lab=reset_raw}
C {devices/lab_pin.sym} 820 500 0 1 {name=l188 lab=vss}
T {together with the nor sets the reset pulse} 860 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=MPd2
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
C {devices/lab_pin.sym} 1420 370 0 1 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l190 lab=reset}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l191 lab=reset_delay1}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l192 lab=vdd}
T {drives the four reset gates, strong p for the reset edge} 1460 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=MNd2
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
C {devices/lab_pin.sym} 1420 470 0 1 {name=l193 lab=reset}
C {devices/lab_pin.sym} 1420 530 0 1 {name=l194 lab=vss}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l195 lab=reset_delay1}
C {devices/lab_pin.sym} 1420 500 0 1 {name=l196 lab=vss}
T {releases the reset} 1460 490 0 0 0.2 0.2 {}
T {output inverters into the pump switch gates} 3700 -1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -1200 0 0 {name=MPup11
L=0.15
W=12
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3820 -1230 0 1 {name=l197 lab=vdd}
C {devices/lab_pin.sym} 3820 -1170 0 1 {name=l198 lab=up}
C {devices/lab_pin.sym} 3780 -1200 0 0 {name=l199 lab=pre_upb}
C {devices/lab_pin.sym} 3820 -1200 0 1 {name=l200 lab=vdd}
T {30 to 40f of switch gate each, 55 ps edges} 3860 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -1100 0 0 {name=MNup11
L=0.15
W=4.8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3820 -1130 0 1 {name=l201 lab=up}
C {devices/lab_pin.sym} 3820 -1070 0 1 {name=l202 lab=vss}
C {devices/lab_pin.sym} 3780 -1100 0 0 {name=l203 lab=pre_upb}
C {devices/lab_pin.sym} 3820 -1100 0 1 {name=l204 lab=vss}
T {p/n 2.5} 3860 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -950 0 0 {name=MPup12
L=0.15
W=12
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3820 -980 0 1 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 3820 -920 0 1 {name=l206 lab=upb}
C {devices/lab_pin.sym} 3780 -950 0 0 {name=l207 lab=pre_up}
C {devices/lab_pin.sym} 3820 -950 0 1 {name=l208 lab=vdd}
T {same as the true output} 3860 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -850 0 0 {name=MNup12
L=0.15
W=4.8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3820 -880 0 1 {name=l209 lab=upb}
C {devices/lab_pin.sym} 3820 -820 0 1 {name=l210 lab=vss}
C {devices/lab_pin.sym} 3780 -850 0 0 {name=l211 lab=pre_up}
C {devices/lab_pin.sym} 3820 -850 0 1 {name=l212 lab=vss}
T {output inverters into the pump switch gates} 3700 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -400 0 0 {name=MPdn11
L=0.15
W=12
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3820 -430 0 1 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 3820 -370 0 1 {name=l214 lab=dn}
C {devices/lab_pin.sym} 3780 -400 0 0 {name=l215 lab=pre_dnb}
C {devices/lab_pin.sym} 3820 -400 0 1 {name=l216 lab=vdd}
T {30 to 40f of switch gate each, 55 ps edges} 3860 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -300 0 0 {name=MNdn11
L=0.15
W=4.8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3820 -330 0 1 {name=l217 lab=dn}
C {devices/lab_pin.sym} 3820 -270 0 1 {name=l218 lab=vss}
C {devices/lab_pin.sym} 3780 -300 0 0 {name=l219 lab=pre_dnb}
C {devices/lab_pin.sym} 3820 -300 0 1 {name=l220 lab=vss}
T {p/n 2.5} 3860 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -150 0 0 {name=MPdn12
L=0.15
W=12
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3820 -180 0 1 {name=l221 lab=vdd}
C {devices/lab_pin.sym} 3820 -120 0 1 {name=l222 lab=dnb}
C {devices/lab_pin.sym} 3780 -150 0 0 {name=l223 lab=pre_dn}
C {devices/lab_pin.sym} 3820 -150 0 1 {name=l224 lab=vdd}
T {same as the true output} 3860 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -50 0 0 {name=MNdn12
L=0.15
W=4.8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3820 -80 0 1 {name=l225 lab=dnb}
C {devices/lab_pin.sym} 3820 -20 0 1 {name=l226 lab=vss}
C {devices/lab_pin.sym} 3780 -50 0 0 {name=l227 lab=pre_dn}
C {devices/lab_pin.sym} 3820 -50 0 1 {name=l228 lab=vss}
