v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -600 0 0 {name=p1 lab=vdd}
C {devices/ipin.sym} 40 -580 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -560 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 40 -540 0 0 {name=p4 lab=inn}
C {devices/opin.sym} 40 -520 0 0 {name=p5 lab=out}
C {devices/ipin.sym} 40 -500 0 0 {name=p6 lab=vbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -400 0 0 {name=M1
L=0.15
W=8
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l1 lab=an}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l4 lab=vss}
T {lvt pair, switches on 0.27 V of tank swing and keeps the tail in saturation at 0.84 V common mode} 340 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -400 0 0 {name=M2
L=0.15
W=8
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l5 lab=ap}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l8 lab=vss}
T {same as M1} 640 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 0 {name=M3
L=1
W=112
nf=28
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l12 lab=vss}
T {tail, 28 units of the 4/1 vbn diode of bias_cgm. Its constant-gm current does not follow vdd, and 28 units hold the swing at ss and -40 C} 940 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -140 0 0 {name=R1
W=0.69
L=3.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -170 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 300 -110 0 0 {name=l21 lab=an}
C {devices/lab_pin.sym} 280 -140 0 0 {name=l22 lab=vss}
T {about 1.8 kOhm, near 1 V of swing} 340 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -140 0 0 {name=R2
W=0.69
L=3.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 600 -110 0 0 {name=l24 lab=ap}
C {devices/lab_pin.sym} 580 -140 0 0 {name=l25 lab=vss}
T {same as R1} 640 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -140 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -170 0 0 {name=l26 lab=an}
C {devices/lab_pin.sym} 900 -110 0 0 {name=l27 lab=ga}
T {128 fF coupling, about ten times the inverter gate} 940 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -140 0 0 {name=C2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -170 0 0 {name=l28 lab=ap}
C {devices/lab_pin.sym} 1200 -110 0 0 {name=l29 lab=gb}
T {same as C1} 1240 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -140 0 0 {name=R4
W=0.35
L=15
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 -170 0 0 {name=l30 lab=b}
C {devices/lab_pin.sym} 1500 -110 0 0 {name=l31 lab=ga}
C {devices/lab_pin.sym} 1480 -140 0 0 {name=l32 lab=vss}
T {about 14 kOhm self-bias, settles with C1 within 2 ns} 1540 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 120 0 0 {name=R5
W=0.35
L=15
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 90 0 0 {name=l33 lab=b}
C {devices/lab_pin.sym} 300 150 0 0 {name=l34 lab=gb}
C {devices/lab_pin.sym} 280 120 0 0 {name=l35 lab=vss}
T {holds the dummy gate at the trip point} 340 165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 120 0 0 {name=M5
L=0.15
W=3.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 90 0 1 {name=l36 lab=b}
C {devices/lab_pin.sym} 580 120 0 0 {name=l37 lab=ga}
C {devices/lab_pin.sym} 620 150 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 620 120 0 1 {name=l39 lab=vss}
T {lvt, keeps the trip point clear of the pfet threshold at ss and -40 C} 640 165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 120 0 0 {name=M6
L=0.15
W=10.5
nf=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 90 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 880 120 0 0 {name=l41 lab=ga}
C {devices/lab_pin.sym} 920 150 0 1 {name=l42 lab=b}
C {devices/lab_pin.sym} 920 120 0 1 {name=l43 lab=vdd}
T {three times M5 against the lvt nfet} 940 165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 120 0 0 {name=M7
L=0.15
W=3.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 90 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 1180 120 0 0 {name=l45 lab=gb}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l47 lab=vss}
T {dummy gate of M5 on ap, no current} 1240 165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 120 0 0 {name=M8
L=0.15
W=10.5
nf=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 90 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 1480 120 0 0 {name=l49 lab=gb}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1520 120 0 1 {name=l51 lab=vdd}
T {dummy gate of M6} 1540 165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 380 0 0 {name=M9
L=0.15
W=6
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 350 0 1 {name=l52 lab=c}
C {devices/lab_pin.sym} 280 380 0 0 {name=l53 lab=b}
C {devices/lab_pin.sym} 320 410 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 320 380 0 1 {name=l55 lab=vss}
T {fan-out of about two from M5 and M6} 340 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 380 0 0 {name=M10
L=0.15
W=18
nf=9
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 350 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 580 380 0 0 {name=l57 lab=b}
C {devices/lab_pin.sym} 620 410 0 1 {name=l58 lab=c}
C {devices/lab_pin.sym} 620 380 0 1 {name=l59 lab=vdd}
T {2 um fingers, fan-out of about three to the driver} 640 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 380 0 0 {name=M11
L=0.15
W=14
nf=7
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 350 0 1 {name=l60 lab=out}
C {devices/lab_pin.sym} 880 380 0 0 {name=l61 lab=c}
C {devices/lab_pin.sym} 920 410 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 920 380 0 1 {name=l63 lab=vss}
T {output driver, lvt for the falling edge at ss and 125 C} 940 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 380 0 0 {name=M12
L=0.15
W=36
nf=18
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 1180 380 0 0 {name=l65 lab=c}
C {devices/lab_pin.sym} 1220 410 0 1 {name=l66 lab=out}
C {devices/lab_pin.sym} 1220 380 0 1 {name=l67 lab=vdd}
T {120 fF to the rails within half a cycle at ss} 1240 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 640 0 0 {name=C3 model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 610 0 0 {name=l72 lab=inp}
C {devices/lab_pin.sym} 300 670 0 0 {name=l73 lab=vss}
T {about 28 fF, brings the tank load to the 45 fF that the band plan holds} 340 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 640 0 0 {name=C4 model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 610 0 0 {name=l74 lab=inn}
C {devices/lab_pin.sym} 600 670 0 0 {name=l75 lab=vss}
T {same as C3} 640 685 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 640 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 900 610 0 0 {name=l76 lab=inp}
C {devices/lab_pin.sym} 900 670 0 0 {name=l77 lab=vss}
T {lead from the tank} 940 685 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 640 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 610 0 0 {name=l78 lab=inn}
C {devices/lab_pin.sym} 1200 670 0 0 {name=l79 lab=vss}
T {lead from the tank} 1240 685 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 640 0 0 {name=Cw3 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1500 610 0 0 {name=l80 lab=out}
C {devices/lab_pin.sym} 1500 670 0 0 {name=l81 lab=vss}
T {driver drains to the port} 1540 685 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 900 0 0 {name=Cw4 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 300 870 0 0 {name=l82 lab=an}
C {devices/lab_pin.sym} 300 930 0 0 {name=l83 lab=vss}
T {load lead and mim bottom plate} 340 945 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 900 0 0 {name=Cw5 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 600 870 0 0 {name=l84 lab=ap}
C {devices/lab_pin.sym} 600 930 0 0 {name=l85 lab=vss}
T {load lead and mim bottom plate} 640 945 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 900 0 0 {name=Cw6 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 900 870 0 0 {name=l86 lab=vbn}
C {devices/lab_pin.sym} 900 930 0 0 {name=l87 lab=vss}
T {bias run from bias_cgm} 940 945 0 0 0.2 0.2 {}
