v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -780 0 0 {name=p1 lab=vdd}
C {devices/ipin.sym} 40 -760 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -740 0 0 {name=p3 lab=clkp}
C {devices/ipin.sym} 40 -720 0 0 {name=p4 lab=clkn}
C {devices/opin.sym} 40 -700 0 0 {name=p5 lab=outp}
C {devices/opin.sym} 40 -680 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} 40 -660 0 0 {name=p7 lab=vbn}
T {master, transparent while clkp is high} 200 -675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -600 0 0 {name=MA1
L=0.15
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
C {devices/lab_pin.sym} 320 -630 0 1 {name=l1 lab=mn}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l2 lab=outn}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l3 lab=sA1}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l4 lab=vss}
T {data pair, fully switched by the 0.5 V swing} 390 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -600 0 0 {name=MA2
L=0.15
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
C {devices/lab_pin.sym} 740 -630 0 1 {name=l5 lab=mp}
C {devices/lab_pin.sym} 700 -600 0 0 {name=l6 lab=outp}
C {devices/lab_pin.sym} 740 -570 0 1 {name=l7 lab=sA1}
C {devices/lab_pin.sym} 740 -600 0 1 {name=l8 lab=vss}
T {as MA1} 810 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -600 0 0 {name=MA3
L=0.15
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
C {devices/lab_pin.sym} 1160 -630 0 1 {name=l9 lab=mn}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l10 lab=mp}
C {devices/lab_pin.sym} 1160 -570 0 1 {name=l11 lab=sA2}
C {devices/lab_pin.sym} 1160 -600 0 1 {name=l12 lab=vss}
T {hold pair, gm times load about 1.7 at ss} 1230 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -600 0 0 {name=MA4
L=0.15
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
C {devices/lab_pin.sym} 1580 -630 0 1 {name=l13 lab=mp}
C {devices/lab_pin.sym} 1540 -600 0 0 {name=l14 lab=mn}
C {devices/lab_pin.sym} 1580 -570 0 1 {name=l15 lab=sA2}
C {devices/lab_pin.sym} 1580 -600 0 1 {name=l16 lab=vss}
T {as MA3} 1650 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -440 0 0 {name=MA5
L=0.15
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
C {devices/lab_pin.sym} 320 -470 0 1 {name=l17 lab=sA1}
C {devices/lab_pin.sym} 280 -440 0 0 {name=l18 lab=clkp}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l19 lab=tA}
C {devices/lab_pin.sym} 320 -440 0 1 {name=l20 lab=vss}
T {small clock pair, light load on div_inbuf, tail still near 0.24 V at ss} 390 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -440 0 0 {name=MA6
L=0.15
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
C {devices/lab_pin.sym} 740 -470 0 1 {name=l21 lab=sA2}
C {devices/lab_pin.sym} 700 -440 0 0 {name=l22 lab=clkn}
C {devices/lab_pin.sym} 740 -410 0 1 {name=l23 lab=tA}
C {devices/lab_pin.sym} 740 -440 0 1 {name=l24 lab=vss}
T {as MA5} 810 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -440 0 0 {name=MA7
L=1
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
C {devices/lab_pin.sym} 1160 -470 0 1 {name=l25 lab=tA}
C {devices/lab_pin.sym} 1120 -440 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 1160 -410 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1160 -440 0 1 {name=l28 lab=vss}
T {12 units of 20 uA} 1230 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 -440 0 0 {name=RA1
W=0.69
L=3.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 -470 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1560 -410 0 1 {name=l30 lab=mp}
C {devices/lab_pin.sym} 1540 -440 0 0 {name=l31 lab=vss}
T {2.2 kOhm at low current, so the self-oscillation stays near 3 GHz at ss} 1620 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -280 0 0 {name=RA2
W=0.69
L=3.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -310 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 300 -250 0 1 {name=l33 lab=mn}
C {devices/lab_pin.sym} 280 -280 0 0 {name=l34 lab=vss}
T {as RA1} 360 -290 0 0 0.2 0.2 {}
T {slave, transparent while clkn is high} 200 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -120 0 0 {name=MB1
L=0.15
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
C {devices/lab_pin.sym} 320 -150 0 1 {name=l35 lab=outn}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l36 lab=mp}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l37 lab=sB1}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l38 lab=vss}
T {data pair, fully switched by the 0.5 V swing} 390 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -120 0 0 {name=MB2
L=0.15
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
C {devices/lab_pin.sym} 740 -150 0 1 {name=l39 lab=outp}
C {devices/lab_pin.sym} 700 -120 0 0 {name=l40 lab=mn}
C {devices/lab_pin.sym} 740 -90 0 1 {name=l41 lab=sB1}
C {devices/lab_pin.sym} 740 -120 0 1 {name=l42 lab=vss}
T {as MB1} 810 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -120 0 0 {name=MB3
L=0.15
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
C {devices/lab_pin.sym} 1160 -150 0 1 {name=l43 lab=outn}
C {devices/lab_pin.sym} 1120 -120 0 0 {name=l44 lab=outp}
C {devices/lab_pin.sym} 1160 -90 0 1 {name=l45 lab=sB2}
C {devices/lab_pin.sym} 1160 -120 0 1 {name=l46 lab=vss}
T {hold pair, gm times load about 1.7 at ss} 1230 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -120 0 0 {name=MB4
L=0.15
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
C {devices/lab_pin.sym} 1580 -150 0 1 {name=l47 lab=outp}
C {devices/lab_pin.sym} 1540 -120 0 0 {name=l48 lab=outn}
C {devices/lab_pin.sym} 1580 -90 0 1 {name=l49 lab=sB2}
C {devices/lab_pin.sym} 1580 -120 0 1 {name=l50 lab=vss}
T {as MB3} 1650 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 40 0 0 {name=MB5
L=0.15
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
C {devices/lab_pin.sym} 320 10 0 1 {name=l51 lab=sB1}
C {devices/lab_pin.sym} 280 40 0 0 {name=l52 lab=clkn}
C {devices/lab_pin.sym} 320 70 0 1 {name=l53 lab=tB}
C {devices/lab_pin.sym} 320 40 0 1 {name=l54 lab=vss}
T {small clock pair, light load on div_inbuf, tail still near 0.24 V at ss} 390 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 40 0 0 {name=MB6
L=0.15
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
C {devices/lab_pin.sym} 740 10 0 1 {name=l55 lab=sB2}
C {devices/lab_pin.sym} 700 40 0 0 {name=l56 lab=clkp}
C {devices/lab_pin.sym} 740 70 0 1 {name=l57 lab=tB}
C {devices/lab_pin.sym} 740 40 0 1 {name=l58 lab=vss}
T {as MB5} 810 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 40 0 0 {name=MB7
L=1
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
C {devices/lab_pin.sym} 1160 10 0 1 {name=l59 lab=tB}
C {devices/lab_pin.sym} 1120 40 0 0 {name=l60 lab=vbn}
C {devices/lab_pin.sym} 1160 70 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1160 40 0 1 {name=l62 lab=vss}
T {12 units of 20 uA} 1230 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 40 0 0 {name=RB1
W=0.69
L=3.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 10 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1560 70 0 1 {name=l64 lab=outp}
C {devices/lab_pin.sym} 1540 40 0 0 {name=l65 lab=vss}
T {2.2 kOhm at low current, so the self-oscillation stays near 3 GHz at ss} 1620 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 200 0 0 {name=RB2
W=0.69
L=3.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 170 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 300 230 0 1 {name=l67 lab=outn}
C {devices/lab_pin.sym} 280 200 0 0 {name=l68 lab=vss}
T {as RB1} 360 190 0 0 0.2 0.2 {}
