v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -800 0 0 {name=p1 lab=vdd}
C {devices/ipin.sym} 40 -780 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 40 -760 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} 40 -740 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} 40 -720 0 0 {name=p5 lab=injp}
C {devices/ipin.sym} 40 -700 0 0 {name=p6 lab=injn}
C {devices/ipin.sym} 40 -680 0 0 {name=p7 lab=vctrl}
C {devices/ipin.sym} 40 -660 0 0 {name=p8 lab=band0}
C {devices/ipin.sym} 40 -640 0 0 {name=p9 lab=band1}
C {devices/ipin.sym} 40 -620 0 0 {name=p10 lab=band2}
C {devices/ipin.sym} 40 -600 0 0 {name=p11 lab=vbn}
C {devices/ipin.sym} 40 -580 0 0 {name=p12 lab=vbp}
T {cross-coupled pairs, current reuse} 200 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -700 0 0 {name=MP1
L=0.35
W=48
nf=12
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -730 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 260 -670 0 1 {name=l2 lab=outp}
C {devices/lab_pin.sym} 220 -700 0 0 {name=l3 lab=outn}
C {devices/lab_pin.sym} 260 -700 0 1 {name=l4 lab=vdd}
T {lvt, width sets the tank level} 300 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -700 0 0 {name=MP2
L=0.35
W=48
nf=12
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -730 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 660 -670 0 1 {name=l6 lab=outn}
C {devices/lab_pin.sym} 620 -700 0 0 {name=l7 lab=outp}
C {devices/lab_pin.sym} 660 -700 0 1 {name=l8 lab=vdd}
T {as MP1} 700 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 -500 0 0 {name=MN1
L=0.15
W=24
nf=12
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -530 0 1 {name=l9 lab=outp}
C {devices/lab_pin.sym} 260 -470 0 1 {name=l10 lab=tail}
C {devices/lab_pin.sym} 220 -500 0 0 {name=l11 lab=outn}
C {devices/lab_pin.sym} 260 -500 0 1 {name=l12 lab=vss}
T {lvt, leaves about 0.4 V on the tail at tt} 300 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -500 0 0 {name=MN2
L=0.15
W=24
nf=12
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -530 0 1 {name=l13 lab=outn}
C {devices/lab_pin.sym} 660 -470 0 1 {name=l14 lab=tail}
C {devices/lab_pin.sym} 620 -500 0 0 {name=l15 lab=outp}
C {devices/lab_pin.sym} 660 -500 0 1 {name=l16 lab=vss}
T {as MN1} 700 -510 0 0 0.2 0.2 {}
T {coupling pairs on their own tail} 1000 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -500 0 0 {name=MNC1
L=0.15
W=48
nf=12
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 -530 0 1 {name=l25 lab=outp}
C {devices/lab_pin.sym} 1060 -470 0 1 {name=l26 lab=tailc}
C {devices/lab_pin.sym} 1020 -500 0 0 {name=l27 lab=shp}
C {devices/lab_pin.sym} 1060 -500 0 1 {name=l28 lab=vss}
T {twice MN1, the gates see only 0.2 to 0.35 of the other tank} 1100 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 -500 0 0 {name=MNC2
L=0.15
W=48
nf=12
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -530 0 1 {name=l29 lab=outn}
C {devices/lab_pin.sym} 1460 -470 0 1 {name=l30 lab=tailc}
C {devices/lab_pin.sym} 1420 -500 0 0 {name=l31 lab=shn}
C {devices/lab_pin.sym} 1460 -500 0 1 {name=l32 lab=vss}
T {as MNC1} 1500 -510 0 0 0.2 0.2 {}
T {rc phase shifters, two sections for 90 deg with a third of the swing left} 1800 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1840 -700 0 0 {name=R1
W=1.41
L=1.65
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1840 -730 0 0 {name=l33 lab=injp}
C {devices/lab_pin.sym} 1840 -670 0 0 {name=l34 lab=mdp}
C {devices/lab_pin.sym} 1820 -700 0 0 {name=l35 lab=vss}
T {about 660 ohm} 1870 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2240 -700 0 0 {name=R2
W=1.41
L=1.65
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2240 -730 0 0 {name=l36 lab=injn}
C {devices/lab_pin.sym} 2240 -670 0 0 {name=l37 lab=mdn}
C {devices/lab_pin.sym} 2220 -700 0 0 {name=l38 lab=vss}
T {as R1} 2270 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 -500 0 0 {name=CS1 model=cap_mim_m3_1 W=3.75 L=3.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1840 -530 0 0 {name=l17 lab=mdp}
C {devices/lab_pin.sym} 1840 -470 0 0 {name=l18 lab=vss}
T {about 30 fF, with R1 and R3 about 90 deg at 4 GHz} 1870 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 -500 0 0 {name=CS2 model=cap_mim_m3_1 W=3.75 L=3.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2240 -530 0 0 {name=l19 lab=mdn}
C {devices/lab_pin.sym} 2240 -470 0 0 {name=l20 lab=vss}
T {as CS1} 2270 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2640 -700 0 0 {name=R3
W=1.41
L=1.65
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2640 -730 0 0 {name=l21 lab=mdp}
C {devices/lab_pin.sym} 2640 -670 0 0 {name=l22 lab=shp}
C {devices/lab_pin.sym} 2620 -700 0 0 {name=l23 lab=vss}
T {as R1, tuned with CS1 for a coupling phase within 20 deg at every corner} 2670 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3040 -700 0 0 {name=R4
W=1.41
L=1.65
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3040 -730 0 0 {name=l24 lab=mdn}
C {devices/lab_pin.sym} 3040 -670 0 0 {name=l217 lab=shn}
C {devices/lab_pin.sym} 3020 -700 0 0 {name=l218 lab=vss}
T {as R1} 3070 -710 0 0 0.2 0.2 {}
T {tail} 200 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 -300 0 0 {name=MT
L=1
W=240
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -330 0 1 {name=l39 lab=tail}
C {devices/lab_pin.sym} 260 -270 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l41 lab=vbn}
C {devices/lab_pin.sym} 260 -300 0 1 {name=l42 lab=vss}
T {as wide as 60 vbn units, 1.2 mA} 300 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -300 0 0 {name=MTC
L=1
W=120
nf=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -330 0 1 {name=l219 lab=tailc}
C {devices/lab_pin.sym} 660 -270 0 1 {name=l220 lab=vss}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l221 lab=vbn}
C {devices/lab_pin.sym} 660 -300 0 1 {name=l222 lab=vss}
T {30 units wide, 0.6 mA, so the coupling pairs take nothing from the switching pairs} 700 -310 0 0 0.2 0.2 {}
T {fixed tank capacitor, two antiparallel halves so that each tank node carries one bottom plate} 1800 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 -300 0 0 {name=CFA model=cap_mim_m3_1 W=8.1 L=8.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1840 -330 0 0 {name=l51 lab=outp}
C {devices/lab_pin.sym} 1840 -270 0 0 {name=l52 lab=outn}
T {with CFB about 0.27 pF, centres the extracted core so that ss reaches 4.2 GHz and ff 3.8 GHz} 1870 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 -300 0 0 {name=CFB model=cap_mim_m3_1 W=8.1 L=8.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2240 -330 0 0 {name=l258 lab=outn}
C {devices/lab_pin.sym} 2240 -270 0 0 {name=l259 lab=outp}
T {as CFA, top plate on outn} 2270 -310 0 0 0.2 0.2 {}
T {band bit 0} 200 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -100 0 0 {name=CB0P model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -130 0 0 {name=l53 lab=outp}
C {devices/lab_pin.sym} 240 -70 0 0 {name=l54 lab=x0p}
T {1 lsb per side} 270 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -100 0 0 {name=CB0N model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 -130 0 0 {name=l55 lab=outn}
C {devices/lab_pin.sym} 440 -70 0 0 {name=l56 lab=x0n}
T {1 lsb per side} 470 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 -100 0 0 {name=MS0
L=0.15
W=12
nf=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 760 -130 0 1 {name=l57 lab=x0p}
C {devices/lab_pin.sym} 760 -70 0 1 {name=l58 lab=x0n}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l59 lab=band0}
C {devices/lab_pin.sym} 760 -100 0 1 {name=l60 lab=vss}
T {differential switch, half the width of two to vss} 800 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -100 0 0 {name=MD0P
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
C {devices/lab_pin.sym} 1160 -130 0 1 {name=l61 lab=x0p}
C {devices/lab_pin.sym} 1160 -70 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1120 -100 0 0 {name=l63 lab=band0}
C {devices/lab_pin.sym} 1160 -100 0 1 {name=l64 lab=vss}
T {holds x at vss when on} 1200 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -100 0 0 {name=MD0N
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
C {devices/lab_pin.sym} 1560 -130 0 1 {name=l65 lab=x0n}
C {devices/lab_pin.sym} 1560 -70 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1520 -100 0 0 {name=l67 lab=band0}
C {devices/lab_pin.sym} 1560 -100 0 1 {name=l68 lab=vss}
T {holds x at vss when on} 1600 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1940 -100 0 0 {name=MU0P
L=1
W=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 -130 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1960 -70 0 1 {name=l70 lab=x0p}
C {devices/lab_pin.sym} 1920 -100 0 0 {name=l71 lab=vbp}
C {devices/lab_pin.sym} 1960 -100 0 1 {name=l72 lab=vdd}
T {about 2 uA from vbp, x to vdd when off} 2000 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 -100 0 0 {name=MU0N
L=1
W=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 -130 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 2360 -70 0 1 {name=l74 lab=x0n}
C {devices/lab_pin.sym} 2320 -100 0 0 {name=l75 lab=vbp}
C {devices/lab_pin.sym} 2360 -100 0 1 {name=l76 lab=vdd}
T {as MU0P} 2400 -110 0 0 0.2 0.2 {}
T {band bit 1} 200 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 200 0 0 {name=CB1P model=cap_mim_m3_1 W=7.84 L=7.84 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 170 0 0 {name=l77 lab=outp}
C {devices/lab_pin.sym} 240 230 0 0 {name=l78 lab=x1p}
T {2 lsb per side} 270 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 200 0 0 {name=CB1N model=cap_mim_m3_1 W=7.84 L=7.84 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 170 0 0 {name=l79 lab=outn}
C {devices/lab_pin.sym} 440 230 0 0 {name=l80 lab=x1n}
T {2 lsb per side} 470 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 200 0 0 {name=MS1
L=0.15
W=24
nf=6
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 760 170 0 1 {name=l81 lab=x1p}
C {devices/lab_pin.sym} 760 230 0 1 {name=l82 lab=x1n}
C {devices/lab_pin.sym} 720 200 0 0 {name=l83 lab=band1}
C {devices/lab_pin.sym} 760 200 0 1 {name=l84 lab=vss}
T {differential switch, half the width of two to vss} 800 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 200 0 0 {name=MD1P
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
C {devices/lab_pin.sym} 1160 170 0 1 {name=l85 lab=x1p}
C {devices/lab_pin.sym} 1160 230 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l87 lab=band1}
C {devices/lab_pin.sym} 1160 200 0 1 {name=l88 lab=vss}
T {holds x at vss when on} 1200 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 200 0 0 {name=MD1N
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
C {devices/lab_pin.sym} 1560 170 0 1 {name=l89 lab=x1n}
C {devices/lab_pin.sym} 1560 230 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l91 lab=band1}
C {devices/lab_pin.sym} 1560 200 0 1 {name=l92 lab=vss}
T {holds x at vss when on} 1600 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1940 200 0 0 {name=MU1P
L=1
W=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 170 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1960 230 0 1 {name=l94 lab=x1p}
C {devices/lab_pin.sym} 1920 200 0 0 {name=l95 lab=vbp}
C {devices/lab_pin.sym} 1960 200 0 1 {name=l96 lab=vdd}
T {about 2 uA from vbp, x to vdd when off} 2000 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 200 0 0 {name=MU1N
L=1
W=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 170 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 2360 230 0 1 {name=l98 lab=x1n}
C {devices/lab_pin.sym} 2320 200 0 0 {name=l99 lab=vbp}
C {devices/lab_pin.sym} 2360 200 0 1 {name=l100 lab=vdd}
T {as MU1P} 2400 190 0 0 0.2 0.2 {}
T {band bit 2} 200 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 500 0 0 {name=CB2P model=cap_mim_m3_1 W=11.16 L=11.16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 470 0 0 {name=l101 lab=outp}
C {devices/lab_pin.sym} 240 530 0 0 {name=l102 lab=x2p}
T {4 lsb per side} 270 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 500 0 0 {name=CB2N model=cap_mim_m3_1 W=11.16 L=11.16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 470 0 0 {name=l103 lab=outn}
C {devices/lab_pin.sym} 440 530 0 0 {name=l104 lab=x2n}
T {4 lsb per side} 470 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 500 0 0 {name=MS2
L=0.15
W=48
nf=12
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 760 470 0 1 {name=l105 lab=x2p}
C {devices/lab_pin.sym} 760 530 0 1 {name=l106 lab=x2n}
C {devices/lab_pin.sym} 720 500 0 0 {name=l107 lab=band2}
C {devices/lab_pin.sym} 760 500 0 1 {name=l108 lab=vss}
T {differential switch, half the width of two to vss} 800 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 500 0 0 {name=MD2P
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
C {devices/lab_pin.sym} 1160 470 0 1 {name=l109 lab=x2p}
C {devices/lab_pin.sym} 1160 530 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} 1120 500 0 0 {name=l111 lab=band2}
C {devices/lab_pin.sym} 1160 500 0 1 {name=l112 lab=vss}
T {holds x at vss when on} 1200 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 500 0 0 {name=MD2N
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
C {devices/lab_pin.sym} 1560 470 0 1 {name=l113 lab=x2n}
C {devices/lab_pin.sym} 1560 530 0 1 {name=l114 lab=vss}
C {devices/lab_pin.sym} 1520 500 0 0 {name=l115 lab=band2}
C {devices/lab_pin.sym} 1560 500 0 1 {name=l116 lab=vss}
T {holds x at vss when on} 1600 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1940 500 0 0 {name=MU2P
L=1
W=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 470 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1960 530 0 1 {name=l118 lab=x2p}
C {devices/lab_pin.sym} 1920 500 0 0 {name=l119 lab=vbp}
C {devices/lab_pin.sym} 1960 500 0 1 {name=l120 lab=vdd}
T {about 2 uA from vbp, x to vdd when off} 2000 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 500 0 0 {name=MU2N
L=1
W=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 470 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 2360 530 0 1 {name=l122 lab=x2n}
C {devices/lab_pin.sym} 2320 500 0 0 {name=l123 lab=vbp}
C {devices/lab_pin.sym} 2360 500 0 1 {name=l124 lab=vdd}
T {as MU2P} 2400 490 0 0 0.2 0.2 {}
T {varactors, gates coupled from the tank, wells on vctrl} 200 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 1100 0 0 {name=CC1P model=cap_mim_m3_1 W=20.7 L=20.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 1070 0 0 {name=l145 lab=outp}
C {devices/lab_pin.sym} 240 1130 0 0 {name=l146 lab=vg1p}
T {0.86 pF, in step with MV1P} 270 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 1100 0 0 {name=CC1N model=cap_mim_m3_1 W=20.7 L=20.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 1070 0 0 {name=l147 lab=outn}
C {devices/lab_pin.sym} 640 1130 0 0 {name=l148 lab=vg1n}
T {as CC1P} 670 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1100 0 0 {name=CC2P model=cap_mim_m3_1 W=16.7 L=16.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1070 0 0 {name=l149 lab=outp}
C {devices/lab_pin.sym} 1040 1130 0 0 {name=l150 lab=vg2p}
T {0.56 pF, passes 0.85 of the tank swing or more} 1070 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 1100 0 0 {name=CC2N model=cap_mim_m3_1 W=16.7 L=16.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 1070 0 0 {name=l151 lab=outn}
C {devices/lab_pin.sym} 1440 1130 0 0 {name=l152 lab=vg2n}
T {as CC2P} 1470 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 1100 0 0 {name=CC3P model=cap_mim_m3_1 W=16.7 L=16.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1070 0 0 {name=l153 lab=outp}
C {devices/lab_pin.sym} 1840 1130 0 0 {name=l154 lab=vg3p}
T {as CC2P} 1870 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 1100 0 0 {name=CC3N model=cap_mim_m3_1 W=16.7 L=16.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2240 1070 0 0 {name=l155 lab=outn}
C {devices/lab_pin.sym} 2240 1130 0 0 {name=l156 lab=vg3n}
T {as CC2P} 2270 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 1300 0 0 {name=MV1P
L=0.5
W=40
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 1270 0 1 {name=l157 lab=vss}
C {devices/lab_pin.sym} 260 1330 0 1 {name=l158 lab=vss}
C {devices/lab_pin.sym} 220 1300 0 0 {name=l159 lab=vg1p}
C {devices/lab_pin.sym} 260 1300 0 1 {name=l160 lab=vctrl}
T {half as wide again as the other sections for the reach below vdd/2 at -40 C} 300 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1300 0 0 {name=MV1N
L=0.5
W=40
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 660 1270 0 1 {name=l161 lab=vss}
C {devices/lab_pin.sym} 660 1330 0 1 {name=l162 lab=vss}
C {devices/lab_pin.sym} 620 1300 0 0 {name=l163 lab=vg1n}
C {devices/lab_pin.sym} 660 1300 0 1 {name=l164 lab=vctrl}
T {as MV1P} 700 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1300 0 0 {name=MV2P
L=0.5
W=26
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1270 0 1 {name=l165 lab=vss}
C {devices/lab_pin.sym} 1060 1330 0 1 {name=l166 lab=vss}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l167 lab=vg2p}
C {devices/lab_pin.sym} 1060 1300 0 1 {name=l168 lab=vctrl}
T {source and drain on vss, so no channel forms and C keeps falling as vctrl rises} 1100 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1300 0 0 {name=MV2N
L=0.5
W=26
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 1270 0 1 {name=l169 lab=vss}
C {devices/lab_pin.sym} 1460 1330 0 1 {name=l170 lab=vss}
C {devices/lab_pin.sym} 1420 1300 0 0 {name=l171 lab=vg2n}
C {devices/lab_pin.sym} 1460 1300 0 1 {name=l172 lab=vctrl}
T {as MV2P} 1500 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 1300 0 0 {name=MV3P
L=0.5
W=26
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 1270 0 1 {name=l173 lab=vss}
C {devices/lab_pin.sym} 1860 1330 0 1 {name=l174 lab=vss}
C {devices/lab_pin.sym} 1820 1300 0 0 {name=l175 lab=vg3p}
C {devices/lab_pin.sym} 1860 1300 0 1 {name=l176 lab=vctrl}
T {as MV2P} 1900 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1300 0 0 {name=MV3N
L=0.5
W=26
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 1270 0 1 {name=l177 lab=vss}
C {devices/lab_pin.sym} 2260 1330 0 1 {name=l178 lab=vss}
C {devices/lab_pin.sym} 2220 1300 0 0 {name=l179 lab=vg3n}
C {devices/lab_pin.sym} 2260 1300 0 1 {name=l180 lab=vctrl}
T {as MV2P} 2300 1290 0 0 0.2 0.2 {}
T {varactor gate bias, four levels spread the steep part over the window} 200 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 240 1500 0 0 {name=RB1P
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 1470 0 0 {name=l181 lab=vg1p}
C {devices/lab_pin.sym} 240 1530 0 0 {name=l182 lab=vb1}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l183 lab=vss}
T {about 19 kohm, each adds about 1.5 % to the tank loss} 270 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 1500 0 0 {name=RB1N
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 640 1470 0 0 {name=l184 lab=vg1n}
C {devices/lab_pin.sym} 640 1530 0 0 {name=l185 lab=vb1}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l186 lab=vss}
T {as RB1P} 670 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 1500 0 0 {name=RB2P
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 1470 0 0 {name=l187 lab=vg2p}
C {devices/lab_pin.sym} 1040 1530 0 0 {name=l188 lab=vb2}
C {devices/lab_pin.sym} 1020 1500 0 0 {name=l189 lab=vss}
T {as RB1P} 1070 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 1500 0 0 {name=RB2N
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1440 1470 0 0 {name=l190 lab=vg2n}
C {devices/lab_pin.sym} 1440 1530 0 0 {name=l191 lab=vb2}
C {devices/lab_pin.sym} 1420 1500 0 0 {name=l192 lab=vss}
T {as RB1P} 1470 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1840 1500 0 0 {name=RB3P
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1840 1470 0 0 {name=l193 lab=vg3p}
C {devices/lab_pin.sym} 1840 1530 0 0 {name=l194 lab=vb3}
C {devices/lab_pin.sym} 1820 1500 0 0 {name=l195 lab=vss}
T {as RB1P} 1870 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2240 1500 0 0 {name=RB3N
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2240 1470 0 0 {name=l196 lab=vg3n}
C {devices/lab_pin.sym} 2240 1530 0 0 {name=l197 lab=vb3}
C {devices/lab_pin.sym} 2220 1500 0 0 {name=l198 lab=vss}
T {as RB1P} 2270 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 240 1700 0 0 {name=RL1
W=0.35
L=12.3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 1670 0 0 {name=l199 lab=vb1}
C {devices/lab_pin.sym} 240 1730 0 0 {name=l200 lab=vss}
C {devices/lab_pin.sym} 220 1700 0 0 {name=l201 lab=vss}
T {vb1 at 0.38 vdd, 56 uA down the ladder to keep the taps stiff} 270 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 1700 0 0 {name=RL2
W=0.35
L=4.95
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 640 1670 0 0 {name=l202 lab=vb2}
C {devices/lab_pin.sym} 640 1730 0 0 {name=l203 lab=vb1}
C {devices/lab_pin.sym} 620 1700 0 0 {name=l204 lab=vss}
T {vb2 at 0.55 vdd} 670 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 1700 0 0 {name=RL3
W=0.35
L=4.95
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 1670 0 0 {name=l205 lab=vb3}
C {devices/lab_pin.sym} 1040 1730 0 0 {name=l206 lab=vb2}
C {devices/lab_pin.sym} 1020 1700 0 0 {name=l207 lab=vss}
T {vb3 at 0.72 vdd} 1070 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 1700 0 0 {name=RL4
W=0.35
L=4.95
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1440 1670 0 0 {name=l208 lab=vb4}
C {devices/lab_pin.sym} 1440 1730 0 0 {name=l209 lab=vb3}
C {devices/lab_pin.sym} 1420 1700 0 0 {name=l210 lab=vss}
T {vb4 at 0.89 vdd} 1470 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 1700 0 0 {name=CD1 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1670 0 0 {name=l227 lab=vb1}
C {devices/lab_pin.sym} 1840 1730 0 0 {name=l228 lab=vss}
T {0.5 pF holds the tap while the gates recover from a vctrl or tank step, about 35 ns at ss} 1870 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 1700 0 0 {name=CD2 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2240 1670 0 0 {name=l229 lab=vb2}
C {devices/lab_pin.sym} 2240 1730 0 0 {name=l230 lab=vss}
T {as CD1} 2270 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 1700 0 0 {name=CD3 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2640 1670 0 0 {name=l231 lab=vb3}
C {devices/lab_pin.sym} 2640 1730 0 0 {name=l232 lab=vss}
T {as CD1} 2670 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3040 1700 0 0 {name=CD4 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3040 1670 0 0 {name=l233 lab=vb4}
C {devices/lab_pin.sym} 3040 1730 0 0 {name=l234 lab=vss}
T {as CD1} 3070 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 240 1900 0 0 {name=RL5
W=0.35
L=2.85
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 1870 0 0 {name=l235 lab=vdd}
C {devices/lab_pin.sym} 240 1930 0 0 {name=l236 lab=vb4}
C {devices/lab_pin.sym} 220 1900 0 0 {name=l237 lab=vss}
T {ratio only, so the levels follow vdd} 270 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 1100 0 0 {name=CC4P model=cap_mim_m3_1 W=16.7 L=16.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2640 1070 0 0 {name=l238 lab=outp}
C {devices/lab_pin.sym} 2640 1130 0 0 {name=l239 lab=vg4p}
T {as CC2P} 2670 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3040 1100 0 0 {name=CC4N model=cap_mim_m3_1 W=16.7 L=16.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3040 1070 0 0 {name=l240 lab=outn}
C {devices/lab_pin.sym} 3040 1130 0 0 {name=l241 lab=vg4n}
T {as CC2P} 3070 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 1300 0 0 {name=MV4P
L=0.5
W=26
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2660 1270 0 1 {name=l242 lab=vss}
C {devices/lab_pin.sym} 2660 1330 0 1 {name=l243 lab=vss}
C {devices/lab_pin.sym} 2620 1300 0 0 {name=l244 lab=vg4p}
C {devices/lab_pin.sym} 2660 1300 0 1 {name=l245 lab=vctrl}
T {as MV2P} 2700 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3040 1300 0 0 {name=MV4N
L=0.5
W=26
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3060 1270 0 1 {name=l246 lab=vss}
C {devices/lab_pin.sym} 3060 1330 0 1 {name=l247 lab=vss}
C {devices/lab_pin.sym} 3020 1300 0 0 {name=l248 lab=vg4n}
C {devices/lab_pin.sym} 3060 1300 0 1 {name=l249 lab=vctrl}
T {as MV2P} 3100 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2640 1500 0 0 {name=RB4P
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2640 1470 0 0 {name=l250 lab=vg4p}
C {devices/lab_pin.sym} 2640 1530 0 0 {name=l251 lab=vb4}
C {devices/lab_pin.sym} 2620 1500 0 0 {name=l252 lab=vss}
T {as RB1P} 2670 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3040 1500 0 0 {name=RB4N
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3040 1470 0 0 {name=l253 lab=vg4n}
C {devices/lab_pin.sym} 3040 1530 0 0 {name=l254 lab=vb4}
C {devices/lab_pin.sym} 3020 1500 0 0 {name=l255 lab=vss}
T {as RB1P} 3070 1490 0 0 0.2 0.2 {}
