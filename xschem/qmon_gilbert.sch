v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -900 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -880 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -860 0 0 {name=p3 lab=pp}
C {devices/ipin.sym} 40 -840 0 0 {name=p4 lab=pn}
C {devices/ipin.sym} 40 -820 0 0 {name=p5 lab=rp}
C {devices/ipin.sym} 40 -800 0 0 {name=p6 lab=rn}
C {devices/ipin.sym} 40 -780 0 0 {name=p7 lab=en}
C {devices/ipin.sym} 40 -760 0 0 {name=p8 lab=exchange}
C {devices/ipin.sym} 40 -740 0 0 {name=p9 lab=vbn}
C {devices/opin.sym} 40 -720 0 0 {name=p10 lab=outp}
C {devices/opin.sym} 40 -700 0 0 {name=p11 lab=outn}
C {devices/opin.sym} 40 -680 0 0 {name=p12 lab=enable_direct}
C {devices/opin.sym} 40 -660 0 0 {name=p13 lab=enable_exchange}
T {port buffers, one inverter per port, and keepers for the open swap cells} 160 -915 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -860 0 0 {name=MBN[3:0]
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
C {devices/lab_pin.sym} 320 -890 0 1 {name=l140 lab=gpp,gpn,grp,grn}
C {devices/lab_pin.sym} 280 -860 0 0 {name=l141 lab=pp,pn,rp,rn}
C {devices/lab_pin.sym} 320 -830 0 1 {name=l142 lab=vss}
C {devices/lab_pin.sym} 320 -860 0 1 {name=l143 lab=vss}
T {restores the edge after the swap gate; 2 um, which lowers its threshold on the slow edge from the swap gate and raised the slope at every corner} 340 -815 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -860 0 0 {name=MBP[3:0]
L=0.15
W=4.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -890 0 1 {name=l144 lab=vdd}
C {devices/lab_pin.sym} 580 -860 0 0 {name=l145 lab=pp,pn,rp,rn}
C {devices/lab_pin.sym} 620 -830 0 1 {name=l146 lab=gpp,gpn,grp,grn}
C {devices/lab_pin.sym} 620 -860 0 1 {name=l147 lab=vdd}
T {pull-up well above the pull-down, so each pair crosses high and one gate always carries the tail} 640 -815 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -860 0 0 {name=MK[3:0]
L=0.15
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
C {devices/lab_pin.sym} 1520 -890 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 1480 -860 0 0 {name=l134 lab=en}
C {devices/lab_pin.sym} 1520 -830 0 1 {name=l135 lab=pp,pn,rp,rn}
C {devices/lab_pin.sym} 1520 -860 0 1 {name=l136 lab=vdd}
T {holds the buffer inputs high while the swap cells are open} 1540 -815 0 0 0.2 0.2 {}
T {two cores always on, A with port p below and r above, B the other way round, so the charge each lower edge pulls from the outputs cancels between them} 160 -375 0 0 0.3 0.3 {}
T {lower pairs, indices 3 to 0 are A+, A-, B+, B-. Every buffer drives one lower and two upper gates} 160 -345 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -240 0 0 {name=ML[3:0]
L=0.15
W=1.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l17 lab=xap,xan,xbp,xbn}
C {devices/lab_pin.sym} 280 -240 0 0 {name=l18 lab=gpp,gpn,grp,grn}
C {devices/lab_pin.sym} 320 -210 0 1 {name=l19 lab=taila,taila,tailb,tailb}
C {devices/lab_pin.sym} 320 -240 0 1 {name=l20 lab=vss}
T {rail-to-rail gates, a switch in triode; low threshold, which raised the slope most at ss_cold} 340 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -240 0 0 {name=MU[7:0]
L=0.3
W=1.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l21 lab=outp,outn,outn,outp,outp,outn,outn,outp}
C {devices/lab_pin.sym} 580 -240 0 0 {name=l22 lab=grp,grn,grp,grn,gpp,gpn,gpp,gpn}
C {devices/lab_pin.sym} 620 -210 0 1 {name=l23 lab=xap,xap,xan,xan,xbp,xbp,xbn,xbn}
C {devices/lab_pin.sym} 620 -240 0 1 {name=l24 lab=vss}
T {upper quads, four times the minimum area because their offset is not chopped, low threshold as the lower pairs. outp falls while the two ports agree, so outp-outn rises with the skew} 640 -195 0 0 0.2 0.2 {}
T {tail} 160 -35 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 20 0 0 {name=MT[1:0]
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
C {devices/lab_pin.sym} 320 -10 0 1 {name=l25 lab=tmira,tmirb}
C {devices/lab_pin.sym} 280 20 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 320 50 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 320 20 0 1 {name=l28 lab=vss}
T {two vbn units, 40 uA, for each core, same unit as the ladder sink} 340 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 20 0 0 {name=MS[1:0]
L=0.15
W=4
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -10 0 1 {name=l29 lab=taila,tailb}
C {devices/lab_pin.sym} 580 20 0 0 {name=l30 lab=en,en}
C {devices/lab_pin.sym} 620 50 0 1 {name=l31 lab=tmira,tmirb}
C {devices/lab_pin.sym} 620 20 0 1 {name=l32 lab=vss}
T {switches in the mirror drains, so enabling never pulls charge from the shared vbn} 640 65 0 0 0.2 0.2 {}
T {swap cell enables, the direct pair while exchange is low and the exchanging pair while it is high, both low while off} 160 225 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 280 0 0 {name=MNI[1:0]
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
C {devices/lab_pin.sym} 320 250 0 1 {name=l33 lab=enb,exchangeb}
C {devices/lab_pin.sym} 280 280 0 0 {name=l34 lab=en,exchange}
C {devices/lab_pin.sym} 320 310 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 320 280 0 1 {name=l36 lab=vss}
T {inverters} 340 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 280 0 0 {name=MPI[1:0]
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
C {devices/lab_pin.sym} 620 250 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 580 280 0 0 {name=l38 lab=en,exchange}
C {devices/lab_pin.sym} 620 310 0 1 {name=l39 lab=enb,exchangeb}
C {devices/lab_pin.sym} 620 280 0 1 {name=l40 lab=vdd}
T {same} 640 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 280 0 0 {name=MNA[1:0]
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
C {devices/lab_pin.sym} 920 250 0 1 {name=l41 lab=enable_direct,enable_exchange}
C {devices/lab_pin.sym} 880 280 0 0 {name=l42 lab=exchange,exchangeb}
C {devices/lab_pin.sym} 920 310 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 920 280 0 1 {name=l44 lab=vss}
T {nor with enb} 940 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 280 0 0 {name=MNB[1:0]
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
C {devices/lab_pin.sym} 1220 250 0 1 {name=l45 lab=enable_direct,enable_exchange}
C {devices/lab_pin.sym} 1180 280 0 0 {name=l46 lab=enb,enb}
C {devices/lab_pin.sym} 1220 310 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l48 lab=vss}
T {same} 1240 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 280 0 0 {name=MPA[1:0]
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
C {devices/lab_pin.sym} 1520 250 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1480 280 0 0 {name=l50 lab=exchange,exchangeb}
C {devices/lab_pin.sym} 1520 310 0 1 {name=l51 lab=ra,rb}
C {devices/lab_pin.sym} 1520 280 0 1 {name=l52 lab=vdd}
T {nor pull-up} 1540 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 280 0 0 {name=MPB[1:0]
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
C {devices/lab_pin.sym} 1820 250 0 1 {name=l53 lab=ra,rb}
C {devices/lab_pin.sym} 1780 280 0 0 {name=l54 lab=enb,enb}
C {devices/lab_pin.sym} 1820 310 0 1 {name=l55 lab=enable_direct,enable_exchange}
C {devices/lab_pin.sym} 1820 280 0 1 {name=l56 lab=vdd}
T {same} 1840 325 0 0 0.2 0.2 {}
T {loads, two units in series on each side} 160 485 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 300 540 0 0 {name=RL[3:0]
W=1
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 510 0 0 {name=l57 lab=vdd,midp,vdd,midn}
C {devices/lab_pin.sym} 300 570 0 0 {name=l58 lab=midp,outp,midn,outn}
C {devices/lab_pin.sym} 280 540 0 0 {name=l59 lab=vss}
T {unit of about 2 k, the ladder step is the same unit in parallel} 340 585 0 0 0.2 0.2 {}
T {wire loads} 160 745 0 0 0.3 0.3 {}
C {devices/capa.sym} 300 800 0 0 {name=Cw1[1:0] m=1 value=4f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 300 770 0 0 {name=l60 lab=outp,outn}
C {devices/lab_pin.sym} 300 830 0 0 {name=l61 lab=vss}
T {loads to both quads and the filter} 340 845 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 800 0 0 {name=Cw2[3:0] m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 600 770 0 0 {name=l62 lab=gpp,gpn,grp,grn}
C {devices/lab_pin.sym} 600 830 0 0 {name=l63 lab=vss}
T {buffer to both cores, drawn alike for the four} 640 845 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 800 0 0 {name=Cw3[3:0] m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 900 770 0 0 {name=l64 lab=xap,xan,xbp,xbn}
C {devices/lab_pin.sym} 900 830 0 0 {name=l65 lab=vss}
T {inside each core} 940 845 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 800 0 0 {name=Cw4 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l66 lab=vbn}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l67 lab=vss}
T {bias line from bias_cgm} 1240 845 0 0 0.2 0.2 {}
