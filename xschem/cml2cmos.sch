v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -780 0 0 {name=p1 lab=vdd}
C {devices/ipin.sym} 40 -760 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -740 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 40 -720 0 0 {name=p4 lab=inn}
C {devices/opin.sym} 40 -700 0 0 {name=p5 lab=out}
C {devices/ipin.sym} 40 -680 0 0 {name=p6 lab=vbn}
C {sky130_fd_pr/res_high_po.sym} 300 -1080 0 0 {name=RA1
W=0.35
L=10.8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -1110 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 300 -1050 0 1 {name=l82 lab=pre_n}
C {devices/lab_pin.sym} 280 -1080 0 0 {name=l83 lab=vss}
T {about 10 kOhm, 0.8 V a side at the full tail} 360 -1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 -1080 0 0 {name=RA2
W=0.35
L=10.8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 -1110 0 1 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 720 -1050 0 1 {name=l85 lab=pre_p}
C {devices/lab_pin.sym} 700 -1080 0 0 {name=l86 lab=vss}
T {as RA1} 780 -1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -920 0 0 {name=MA1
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
C {devices/lab_pin.sym} 320 -950 0 1 {name=l87 lab=pre_n}
C {devices/lab_pin.sym} 280 -920 0 0 {name=l88 lab=inp}
C {devices/lab_pin.sym} 320 -890 0 1 {name=l89 lab=tail}
C {devices/lab_pin.sym} 320 -920 0 1 {name=l90 lab=vss}
T {small, light load on the div2_cml outputs} 390 -930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -920 0 0 {name=MA2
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
C {devices/lab_pin.sym} 740 -950 0 1 {name=l91 lab=pre_p}
C {devices/lab_pin.sym} 700 -920 0 0 {name=l92 lab=inn}
C {devices/lab_pin.sym} 740 -890 0 1 {name=l93 lab=tail}
C {devices/lab_pin.sym} 740 -920 0 1 {name=l94 lab=vss}
T {as MA1} 810 -930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -920 0 0 {name=MA3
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
C {devices/lab_pin.sym} 1160 -950 0 1 {name=l95 lab=tail}
C {devices/lab_pin.sym} 1120 -920 0 0 {name=l96 lab=vbn}
C {devices/lab_pin.sym} 1160 -890 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 1160 -920 0 1 {name=l98 lab=vss}
T {four 20 uA units of vbn} 1230 -930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -600 0 0 {name=C1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -630 0 1 {name=l1 lab=pre_p}
C {devices/lab_pin.sym} 300 -570 0 1 {name=l2 lab=ga}
T {18 fF ac coupling, several times the inverter gate} 360 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -600 0 0 {name=C2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -630 0 1 {name=l3 lab=pre_n}
C {devices/lab_pin.sym} 720 -570 0 1 {name=l4 lab=gb}
T {as C1} 780 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1140 -600 0 0 {name=R1
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1140 -630 0 1 {name=l5 lab=xa}
C {devices/lab_pin.sym} 1140 -570 0 1 {name=l6 lab=ga}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l7 lab=vss}
T {about 90 kOhm, holds the gate at the trip point} 1200 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 -600 0 0 {name=R2
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 -630 0 1 {name=l8 lab=xb}
C {devices/lab_pin.sym} 1560 -570 0 1 {name=l9 lab=gb}
C {devices/lab_pin.sym} 1540 -600 0 0 {name=l10 lab=vss}
T {as R1} 1620 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -440 0 0 {name=MP1
L=0.35
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 280 -440 0 0 {name=l12 lab=ga}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l13 lab=xa}
C {devices/lab_pin.sym} 320 -440 0 1 {name=l14 lab=vdd}
T {lvt at L=0.35, gain at 1.71 V and -40 C} 390 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -440 0 0 {name=MN1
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
C {devices/lab_pin.sym} 740 -470 0 1 {name=l15 lab=xa}
C {devices/lab_pin.sym} 700 -440 0 0 {name=l16 lab=ga}
C {devices/lab_pin.sym} 740 -410 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 740 -440 0 1 {name=l18 lab=vss}
T {half the pfet width} 810 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 -440 0 0 {name=MP2
L=0.35
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 -470 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1120 -440 0 0 {name=l20 lab=gb}
C {devices/lab_pin.sym} 1160 -410 0 1 {name=l21 lab=xb}
C {devices/lab_pin.sym} 1160 -440 0 1 {name=l22 lab=vdd}
T {as MP1} 1230 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -440 0 0 {name=MN2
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
C {devices/lab_pin.sym} 1580 -470 0 1 {name=l23 lab=xb}
C {devices/lab_pin.sym} 1540 -440 0 0 {name=l24 lab=gb}
C {devices/lab_pin.sym} 1580 -410 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1580 -440 0 1 {name=l26 lab=vss}
T {half the pfet width} 1650 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -280 0 0 {name=MP3
L=0.35
W=1.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -310 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 280 -280 0 0 {name=l28 lab=xa}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l29 lab=ya}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l30 lab=vdd}
T {lvt, three quarters of MP1, light load on xa} 390 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -280 0 0 {name=MN3
L=0.15
W=0.75
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -310 0 1 {name=l31 lab=ya}
C {devices/lab_pin.sym} 700 -280 0 0 {name=l32 lab=xa}
C {devices/lab_pin.sym} 740 -250 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 740 -280 0 1 {name=l34 lab=vss}
T {half the pfet width} 810 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 -280 0 0 {name=MP4
L=0.35
W=1.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 -310 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1120 -280 0 0 {name=l36 lab=xb}
C {devices/lab_pin.sym} 1160 -250 0 1 {name=l37 lab=yb}
C {devices/lab_pin.sym} 1160 -280 0 1 {name=l38 lab=vdd}
T {as MP3} 1230 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -280 0 0 {name=MN4
L=0.15
W=0.75
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -310 0 1 {name=l39 lab=yb}
C {devices/lab_pin.sym} 1540 -280 0 0 {name=l40 lab=xb}
C {devices/lab_pin.sym} 1580 -250 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1580 -280 0 1 {name=l42 lab=vss}
T {half the pfet width} 1650 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -120 0 0 {name=MP5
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
C {devices/lab_pin.sym} 320 -150 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l44 lab=ya}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l45 lab=yb}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l46 lab=vdd}
T {weak cross pair keeps the two paths complementary} 390 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -120 0 0 {name=MN5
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
C {devices/lab_pin.sym} 740 -150 0 1 {name=l47 lab=yb}
C {devices/lab_pin.sym} 700 -120 0 0 {name=l48 lab=ya}
C {devices/lab_pin.sym} 740 -90 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 740 -120 0 1 {name=l50 lab=vss}
T {half the pfet width} 810 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -120 0 0 {name=MP6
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
C {devices/lab_pin.sym} 1160 -150 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1120 -120 0 0 {name=l52 lab=yb}
C {devices/lab_pin.sym} 1160 -90 0 1 {name=l53 lab=ya}
C {devices/lab_pin.sym} 1160 -120 0 1 {name=l54 lab=vdd}
T {as MP5} 1230 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -120 0 0 {name=MN6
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
C {devices/lab_pin.sym} 1580 -150 0 1 {name=l55 lab=ya}
C {devices/lab_pin.sym} 1540 -120 0 0 {name=l56 lab=yb}
C {devices/lab_pin.sym} 1580 -90 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1580 -120 0 1 {name=l58 lab=vss}
T {half the pfet width} 1650 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 40 0 0 {name=MP7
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
C {devices/lab_pin.sym} 320 10 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 280 40 0 0 {name=l60 lab=ya}
C {devices/lab_pin.sym} 320 70 0 1 {name=l61 lab=out}
C {devices/lab_pin.sym} 320 40 0 1 {name=l62 lab=vdd}
T {drives the first TSPC stage} 390 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 40 0 0 {name=MN7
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
C {devices/lab_pin.sym} 740 10 0 1 {name=l63 lab=out}
C {devices/lab_pin.sym} 700 40 0 0 {name=l64 lab=ya}
C {devices/lab_pin.sym} 740 70 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 740 40 0 1 {name=l66 lab=vss}
T {half the pfet width} 810 30 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 200 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 720 170 0 1 {name=l79 lab=out}
C {devices/lab_pin.sym} 720 230 0 1 {name=l80 lab=vss}
T {short run to tspc_div16} 780 190 0 0 0.2 0.2 {}
