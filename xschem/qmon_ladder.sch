v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -900 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -880 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -860 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 40 -840 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} 40 -820 0 0 {name=p5 lab=code0}
C {devices/ipin.sym} 40 -800 0 0 {name=p6 lab=code1}
C {devices/ipin.sym} 40 -780 0 0 {name=p7 lab=code2}
C {devices/ipin.sym} 40 -760 0 0 {name=p8 lab=code3}
C {devices/ipin.sym} 40 -740 0 0 {name=p9 lab=code4}
C {devices/opin.sym} 40 -720 0 0 {name=p10 lab=refp}
C {devices/opin.sym} 40 -700 0 0 {name=p11 lab=refn}
T {string current} 160 -1415 0 0 0.3 0.3 {}
T {The step is the string current times a load unit, and the reading is the detector slope over the step. MKV mirrors vbn as the Gilbert tails do, so this share follows the bias cell, its corners and its mismatch, as the tail current does. RK sets the other share from vdd less two gate-source voltages, which follows the supply and threshold dependence of the detector slope.} 160 -1385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -1140 0 0 {name=MKV
L=1
W=5.3
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -1170 0 1 {name=l201 lab=kmir}
C {devices/lab_pin.sym} 280 -1140 0 0 {name=l202 lab=vbn}
C {devices/lab_pin.sym} 320 -1110 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 320 -1140 0 1 {name=l204 lab=vss}
T {vbn share into the string, about 26 uA at tt; L=1 as the Gilbert tails and the vbn unit, so its ratio to the tail current holds over the corners} 340 -1095 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -980 0 0 {name=MKE
L=0.15
W=8
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -1010 0 1 {name=l233 lab=vdd}
C {devices/lab_pin.sym} 280 -980 0 0 {name=l234 lab=enb}
C {devices/lab_pin.sym} 320 -950 0 1 {name=l235 lab=rtop}
C {devices/lab_pin.sym} 320 -980 0 1 {name=l236 lab=vdd}
T {supply switch of the threshold share, wide, so RK keeps its headroom at 1.71 V; a pfet, because an nfet with its gate on en dropped up to 0.4 V} 340 -935 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -980 0 0 {name=MKD
L=1
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -1010 0 1 {name=l240 lab=mirror}
C {devices/lab_pin.sym} 880 -980 0 0 {name=l241 lab=mirror}
C {devices/lab_pin.sym} 920 -950 0 1 {name=l242 lab=vss}
C {devices/lab_pin.sym} 920 -980 0 1 {name=l243 lab=vss}
T {diode of the threshold share; L=1 as MK, at L=4 the mirror gates took some 6 ns to recover from each code change} 940 -935 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 -1140 0 0 {name=RK
W=0.35
L=17
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 -1170 0 0 {name=l301 lab=rtop}
C {devices/lab_pin.sym} 1800 -1110 0 0 {name=l302 lab=kstack}
C {devices/lab_pin.sym} 1780 -1140 0 0 {name=l303 lab=vss}
T {about 14 k, sets the threshold share, about 15 uA at tt and 8 uA at ss_cold} 1840 -1095 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -980 0 0 {name=MKX
L=1
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -1010 0 1 {name=l304 lab=kstack}
C {devices/lab_pin.sym} 1780 -980 0 0 {name=l305 lab=kstack}
C {devices/lab_pin.sym} 1820 -950 0 1 {name=l306 lab=mirror}
C {devices/lab_pin.sym} 1820 -980 0 1 {name=l307 lab=vss}
T {diode in series with MKD, so this share falls with two gate-source voltages} 1840 -935 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -980 0 0 {name=MEN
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
C {devices/lab_pin.sym} 1220 -1010 0 1 {name=l90 lab=enb}
C {devices/lab_pin.sym} 1180 -980 0 0 {name=l91 lab=en}
C {devices/lab_pin.sym} 1220 -950 0 1 {name=l92 lab=vss}
C {devices/lab_pin.sym} 1220 -980 0 1 {name=l93 lab=vss}
T {en inverter, static, minimum} 1240 -935 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -980 0 0 {name=MEP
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
C {devices/lab_pin.sym} 1520 -1010 0 1 {name=l96 lab=vdd}
C {devices/lab_pin.sym} 1480 -980 0 0 {name=l97 lab=en}
C {devices/lab_pin.sym} 1520 -950 0 1 {name=l98 lab=enb}
C {devices/lab_pin.sym} 1520 -980 0 1 {name=l99 lab=vdd}
T {p:n 2:1} 1540 -935 0 0 0.2 0.2 {}
T {string} 160 -555 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 300 -500 0 0 {name=RT1
W=1
L=5
model=res_high_po
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 300 -530 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 300 -470 0 0 {name=l2 lab=top1}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l3 lab=vss}
T {head of the string, three units of two in parallel put tap 16 near the detector common mode} 340 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -500 0 0 {name=RT2
W=1
L=5
model=res_high_po
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 600 -530 0 0 {name=l4 lab=top1}
C {devices/lab_pin.sym} 600 -470 0 0 {name=l5 lab=top2}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l6 lab=vss}
T {unit} 640 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -500 0 0 {name=RT3
W=1
L=5
model=res_high_po
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 900 -530 0 0 {name=l7 lab=top2}
C {devices/lab_pin.sym} 900 -470 0 0 {name=l8 lab=tap[31]}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l9 lab=vss}
T {unit} 940 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -500 0 0 {name=RS[30:0]
W=1
L=5
model=res_high_po
spiceprefix=X
mult=26}
C {devices/lab_pin.sym} 1200 -530 0 0 {name=l10 lab=tap[31:1]}
C {devices/lab_pin.sym} 1200 -470 0 0 {name=l11 lab=tap[30:0]}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l12 lab=vss}
T {step, 26 Gilbert load units in parallel, about half the string impedance of 20 uA into 11 units, so a tap settles faster} 1240 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -500 0 0 {name=MKS
L=0.15
W=1.68
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -530 0 1 {name=l13 lab=tap[0]}
C {devices/lab_pin.sym} 1480 -500 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 1520 -470 0 1 {name=l15 lab=kmir}
C {devices/lab_pin.sym} 1520 -500 0 1 {name=l16 lab=vss}
T {drain switch as in the Gilbert tail, taps rise to vdd when off} 1540 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -500 0 0 {name=MK
L=1
W=8.7
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -530 0 1 {name=l17 lab=kmir}
C {devices/lab_pin.sym} 1780 -500 0 0 {name=l18 lab=mirror}
C {devices/lab_pin.sym} 1820 -470 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1820 -500 0 1 {name=l20 lab=vss}
T {threshold share into the string, about 17 uA at tt; with MKV it sets the step against the detector slope} 1840 -455 0 0 0.2 0.2 {}
T {code inverters} 160 -295 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -240 0 0 {name=MCN[4:0]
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
C {devices/lab_pin.sym} 320 -270 0 1 {name=l21 lab=codeb[4:0]}
C {devices/lab_pin.sym} 280 -240 0 0 {name=l22 lab=code4,code3,code2,code1,code0}
C {devices/lab_pin.sym} 320 -210 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 320 -240 0 1 {name=l24 lab=vss}
T {static, minimum} 340 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -240 0 0 {name=MCP[4:0]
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
C {devices/lab_pin.sym} 620 -270 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 580 -240 0 0 {name=l26 lab=code4,code3,code2,code1,code0}
C {devices/lab_pin.sym} 620 -210 0 1 {name=l27 lab=codeb[4:0]}
C {devices/lab_pin.sym} 620 -240 0 1 {name=l28 lab=vdd}
T {static} 640 -195 0 0 0.2 0.2 {}
T {coarse tap to refp: taps 0, 8, 16 and 24 by code4 and code3} 160 -35 0 0 0.3 0.3 {}
T {pfet switches because the taps sit 0.1 to 0.3 V below vdd; refp - refn = (code - 16) steps} 160 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 80 0 0 {name=MC3A[1:0]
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
C {devices/lab_pin.sym} 320 50 0 1 {name=l29 lab=tap[16],tap[0]}
C {devices/lab_pin.sym} 280 80 0 0 {name=l30 lab=code3}
C {devices/lab_pin.sym} 320 110 0 1 {name=l31 lab=coarse[1:0]}
C {devices/lab_pin.sym} 320 80 0 1 {name=l32 lab=vdd}
T {2 um, about 1.5 k on, same size at every level} 340 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 80 0 0 {name=MC3B[1:0]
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
C {devices/lab_pin.sym} 620 50 0 1 {name=l33 lab=tap[24],tap[8]}
C {devices/lab_pin.sym} 580 80 0 0 {name=l34 lab=codeb[3]}
C {devices/lab_pin.sym} 620 110 0 1 {name=l35 lab=coarse[1:0]}
C {devices/lab_pin.sym} 620 80 0 1 {name=l36 lab=vdd}
T {same} 640 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 80 0 0 {name=MC4A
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
C {devices/lab_pin.sym} 920 50 0 1 {name=l37 lab=coarse[0]}
C {devices/lab_pin.sym} 880 80 0 0 {name=l38 lab=code4}
C {devices/lab_pin.sym} 920 110 0 1 {name=l39 lab=coarse2}
C {devices/lab_pin.sym} 920 80 0 1 {name=l40 lab=vdd}
T {same} 940 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 80 0 0 {name=MC4B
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
C {devices/lab_pin.sym} 1220 50 0 1 {name=l41 lab=coarse[1]}
C {devices/lab_pin.sym} 1180 80 0 0 {name=l42 lab=codeb[4]}
C {devices/lab_pin.sym} 1220 110 0 1 {name=l43 lab=coarse2}
C {devices/lab_pin.sym} 1220 80 0 1 {name=l44 lab=vdd}
T {same} 1240 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 80 0 0 {name=MCD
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
C {devices/lab_pin.sym} 1520 50 0 1 {name=l45 lab=coarse2}
C {devices/lab_pin.sym} 1480 80 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1520 110 0 1 {name=l47 lab=refp}
C {devices/lab_pin.sym} 1520 80 0 1 {name=l48 lab=vdd}
T {held on, three switches in each path like refn} 1540 125 0 0 0.2 0.2 {}
T {fine tap to refn: tap 16 - code[2:0], taps 16 down to 9} 160 285 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 340 0 0 {name=MF0A[3:0]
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
C {devices/lab_pin.sym} 320 310 0 1 {name=l49 lab=tap[10],tap[12],tap[14],tap[16]}
C {devices/lab_pin.sym} 280 340 0 0 {name=l50 lab=code0}
C {devices/lab_pin.sym} 320 370 0 1 {name=l51 lab=fine1[3:0]}
C {devices/lab_pin.sym} 320 340 0 1 {name=l52 lab=vdd}
T {same as the coarse switches} 340 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 340 0 0 {name=MF0B[3:0]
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
C {devices/lab_pin.sym} 620 310 0 1 {name=l53 lab=tap[9],tap[11],tap[13],tap[15]}
C {devices/lab_pin.sym} 580 340 0 0 {name=l54 lab=codeb[0]}
C {devices/lab_pin.sym} 620 370 0 1 {name=l55 lab=fine1[3:0]}
C {devices/lab_pin.sym} 620 340 0 1 {name=l56 lab=vdd}
T {same} 640 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 340 0 0 {name=MF1A[1:0]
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
C {devices/lab_pin.sym} 920 310 0 1 {name=l57 lab=fine1[2],fine1[0]}
C {devices/lab_pin.sym} 880 340 0 0 {name=l58 lab=code1}
C {devices/lab_pin.sym} 920 370 0 1 {name=l59 lab=fine2[1:0]}
C {devices/lab_pin.sym} 920 340 0 1 {name=l60 lab=vdd}
T {same} 940 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 340 0 0 {name=MF1B[1:0]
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
C {devices/lab_pin.sym} 1220 310 0 1 {name=l61 lab=fine1[3],fine1[1]}
C {devices/lab_pin.sym} 1180 340 0 0 {name=l62 lab=codeb[1]}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l63 lab=fine2[1:0]}
C {devices/lab_pin.sym} 1220 340 0 1 {name=l64 lab=vdd}
T {same} 1240 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 340 0 0 {name=MF2A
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
C {devices/lab_pin.sym} 1520 310 0 1 {name=l65 lab=fine2[0]}
C {devices/lab_pin.sym} 1480 340 0 0 {name=l66 lab=code2}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l67 lab=refn}
C {devices/lab_pin.sym} 1520 340 0 1 {name=l68 lab=vdd}
T {same} 1540 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 340 0 0 {name=MF2B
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
C {devices/lab_pin.sym} 1820 310 0 1 {name=l69 lab=fine2[1]}
C {devices/lab_pin.sym} 1780 340 0 0 {name=l70 lab=codeb[2]}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l71 lab=refn}
C {devices/lab_pin.sym} 1820 340 0 1 {name=l72 lab=vdd}
T {same} 1840 385 0 0 0.2 0.2 {}
T {hold capacitors} 160 745 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 800 0 0 {name=CP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 770 0 0 {name=l73 lab=refp}
C {devices/lab_pin.sym} 300 830 0 0 {name=l74 lab=vss}
T {about 0.1 pF against the strobe kickback, settles in a few ns through the tree} 340 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 800 0 0 {name=CN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 770 0 0 {name=l75 lab=refn}
C {devices/lab_pin.sym} 600 830 0 0 {name=l76 lab=vss}
T {same as CP} 640 845 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 800 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l94 lab=mirror}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l95 lab=vss}
T {mirror gates} 1240 845 0 0 0.2 0.2 {}
