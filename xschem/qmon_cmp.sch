v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -900 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -880 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -860 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 40 -840 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} 40 -820 0 0 {name=p5 lab=refp}
C {devices/ipin.sym} 40 -800 0 0 {name=p6 lab=refn}
C {devices/ipin.sym} 40 -780 0 0 {name=p7 lab=strobe}
C {devices/ipin.sym} 40 -760 0 0 {name=p8 lab=en}
C {devices/opin.sym} 40 -740 0 0 {name=p9 lab=out}
T {strobe gated by en} 160 -815 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -760 0 0 {name=MG1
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
C {devices/lab_pin.sym} 320 -790 0 1 {name=l1 lab=clkb}
C {devices/lab_pin.sym} 280 -760 0 0 {name=l2 lab=strobe}
C {devices/lab_pin.sym} 320 -730 0 1 {name=l3 lab=gx}
C {devices/lab_pin.sym} 320 -760 0 1 {name=l4 lab=vss}
T {nand, minimum drive is enough} 340 -715 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -760 0 0 {name=MG2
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
C {devices/lab_pin.sym} 620 -790 0 1 {name=l5 lab=gx}
C {devices/lab_pin.sym} 580 -760 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 620 -730 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 620 -760 0 1 {name=l8 lab=vss}
T {same as MG1} 640 -715 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -760 0 0 {name=MG3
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
C {devices/lab_pin.sym} 920 -790 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 880 -760 0 0 {name=l10 lab=strobe}
C {devices/lab_pin.sym} 920 -730 0 1 {name=l11 lab=clkb}
C {devices/lab_pin.sym} 920 -760 0 1 {name=l12 lab=vdd}
T {nand pull-up} 940 -715 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -760 0 0 {name=MG4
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
C {devices/lab_pin.sym} 1220 -790 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1180 -760 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 1220 -730 0 1 {name=l15 lab=clkb}
C {devices/lab_pin.sym} 1220 -760 0 1 {name=l16 lab=vdd}
T {same as MG3} 1240 -715 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -760 0 0 {name=MG5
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
C {devices/lab_pin.sym} 1520 -790 0 1 {name=l17 lab=clk}
C {devices/lab_pin.sym} 1480 -760 0 0 {name=l18 lab=clkb}
C {devices/lab_pin.sym} 1520 -730 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1520 -760 0 1 {name=l20 lab=vss}
T {clock driver, tail and four reset gates} 1540 -715 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -760 0 0 {name=MG6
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
C {devices/lab_pin.sym} 1820 -790 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1780 -760 0 0 {name=l22 lab=clkb}
C {devices/lab_pin.sym} 1820 -730 0 1 {name=l23 lab=clk}
C {devices/lab_pin.sym} 1820 -760 0 1 {name=l24 lab=vdd}
T {same as MG5, p:n 2:1} 1840 -715 0 0 0.2 0.2 {}
T {strongarm, detector pair and ladder pair on one tail} 160 -555 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -500 0 0 {name=MC0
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
C {devices/lab_pin.sym} 320 -530 0 1 {name=l25 lab=s}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l26 lab=clk}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l28 lab=vss}
T {clocked tail} 340 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -500 0 0 {name=M1
L=0.3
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
C {devices/lab_pin.sym} 620 -530 0 1 {name=l29 lab=p}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l30 lab=inp}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l31 lab=s}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l32 lab=vss}
T {L=0.3 for matching, all four input devices alike so both pairs have one gm} 640 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -500 0 0 {name=M2
L=0.3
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
C {devices/lab_pin.sym} 920 -530 0 1 {name=l33 lab=q}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l34 lab=inn}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l35 lab=s}
C {devices/lab_pin.sym} 920 -500 0 1 {name=l36 lab=vss}
T {same as M1} 940 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -500 0 0 {name=M3
L=0.3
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
C {devices/lab_pin.sym} 1220 -530 0 1 {name=l37 lab=p}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l38 lab=refn}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l39 lab=s}
C {devices/lab_pin.sym} 1220 -500 0 1 {name=l40 lab=vss}
T {ladder pair crossed, so p compares inp-inn against refp-refn} 1240 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -500 0 0 {name=M4
L=0.3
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
C {devices/lab_pin.sym} 1520 -530 0 1 {name=l41 lab=q}
C {devices/lab_pin.sym} 1480 -500 0 0 {name=l42 lab=refp}
C {devices/lab_pin.sym} 1520 -470 0 1 {name=l43 lab=s}
C {devices/lab_pin.sym} 1520 -500 0 1 {name=l44 lab=vss}
T {same as M3} 1540 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -240 0 0 {name=M5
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
C {devices/lab_pin.sym} 320 -270 0 1 {name=l45 lab=outn}
C {devices/lab_pin.sym} 280 -240 0 0 {name=l46 lab=outp}
C {devices/lab_pin.sym} 320 -210 0 1 {name=l47 lab=p}
C {devices/lab_pin.sym} 320 -240 0 1 {name=l48 lab=vss}
T {cross-coupled nfet} 340 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -240 0 0 {name=M6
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
C {devices/lab_pin.sym} 620 -270 0 1 {name=l49 lab=outp}
C {devices/lab_pin.sym} 580 -240 0 0 {name=l50 lab=outn}
C {devices/lab_pin.sym} 620 -210 0 1 {name=l51 lab=q}
C {devices/lab_pin.sym} 620 -240 0 1 {name=l52 lab=vss}
T {same as M5} 640 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -240 0 0 {name=M7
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
C {devices/lab_pin.sym} 920 -270 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 880 -240 0 0 {name=l54 lab=outp}
C {devices/lab_pin.sym} 920 -210 0 1 {name=l55 lab=outn}
C {devices/lab_pin.sym} 920 -240 0 1 {name=l56 lab=vdd}
T {cross-coupled pfet} 940 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -240 0 0 {name=M8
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
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1180 -240 0 0 {name=l58 lab=outn}
C {devices/lab_pin.sym} 1220 -210 0 1 {name=l59 lab=outp}
C {devices/lab_pin.sym} 1220 -240 0 1 {name=l60 lab=vdd}
T {same as M7} 1240 -195 0 0 0.2 0.2 {}
T {reset while the strobe is low} 160 -35 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 20 0 0 {name=M9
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
C {devices/lab_pin.sym} 320 -10 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 280 20 0 0 {name=l62 lab=clk}
C {devices/lab_pin.sym} 320 50 0 1 {name=l63 lab=outn}
C {devices/lab_pin.sym} 320 20 0 1 {name=l64 lab=vdd}
T {reset} 340 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 20 0 0 {name=M10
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
C {devices/lab_pin.sym} 620 -10 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 580 20 0 0 {name=l66 lab=clk}
C {devices/lab_pin.sym} 620 50 0 1 {name=l67 lab=outp}
C {devices/lab_pin.sym} 620 20 0 1 {name=l68 lab=vdd}
T {reset} 640 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 20 0 0 {name=M11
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
C {devices/lab_pin.sym} 920 -10 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 880 20 0 0 {name=l70 lab=clk}
C {devices/lab_pin.sym} 920 50 0 1 {name=l71 lab=p}
C {devices/lab_pin.sym} 920 20 0 1 {name=l72 lab=vdd}
T {precharge, no memory of the last decision} 940 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 20 0 0 {name=M12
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
C {devices/lab_pin.sym} 1220 -10 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1180 20 0 0 {name=l74 lab=clk}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l75 lab=q}
C {devices/lab_pin.sym} 1220 20 0 1 {name=l76 lab=vdd}
T {same as M11} 1240 65 0 0 0.2 0.2 {}
T {set-reset latch behind two equal inverters, cleared while en is low} 160 225 0 0 0.3 0.3 {}
T {the inverters keep the latch state off outp and outn, whose load must not depend on the last decision} 160 255 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 340 0 0 {name=MS[1:0]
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
C {devices/lab_pin.sym} 320 310 0 1 {name=l77 lab=set,clear}
C {devices/lab_pin.sym} 280 340 0 0 {name=l78 lab=outn,outp}
C {devices/lab_pin.sym} 320 370 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 320 340 0 1 {name=l80 lab=vss}
T {minimum, the only load on the latch nodes besides the latch} 340 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 340 0 0 {name=MSP[1:0]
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
C {devices/lab_pin.sym} 620 310 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 580 340 0 0 {name=l82 lab=outn,outp}
C {devices/lab_pin.sym} 620 370 0 1 {name=l83 lab=set,clear}
C {devices/lab_pin.sym} 620 340 0 1 {name=l84 lab=vdd}
T {p:n 2:1} 640 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 340 0 0 {name=MEN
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
C {devices/lab_pin.sym} 920 310 0 1 {name=l85 lab=enb}
C {devices/lab_pin.sym} 880 340 0 0 {name=l86 lab=en}
C {devices/lab_pin.sym} 920 370 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 920 340 0 1 {name=l88 lab=vss}
T {en inverter, static} 940 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 340 0 0 {name=MEP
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
C {devices/lab_pin.sym} 1220 310 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1180 340 0 0 {name=l90 lab=en}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l91 lab=enb}
C {devices/lab_pin.sym} 1220 340 0 1 {name=l92 lab=vdd}
T {static} 1240 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 540 0 0 {name=MQ[2:0]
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
C {devices/lab_pin.sym} 320 510 0 1 {name=l93 lab=hold}
C {devices/lab_pin.sym} 280 540 0 0 {name=l94 lab=clear,holdb,enb}
C {devices/lab_pin.sym} 320 570 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 320 540 0 1 {name=l96 lab=vss}
T {three-input nor, hold} 340 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 540 0 0 {name=MQP[2:0]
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
C {devices/lab_pin.sym} 620 510 0 1 {name=l97 lab=vdd,hx[1:0]}
C {devices/lab_pin.sym} 580 540 0 0 {name=l98 lab=clear,holdb,enb}
C {devices/lab_pin.sym} 620 570 0 1 {name=l99 lab=hx[1:0],hold}
C {devices/lab_pin.sym} 620 540 0 1 {name=l100 lab=vdd}
T {series pull-up, slow is fine here} 640 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 540 0 0 {name=MR[1:0]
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
C {devices/lab_pin.sym} 920 510 0 1 {name=l101 lab=holdb}
C {devices/lab_pin.sym} 880 540 0 0 {name=l102 lab=set,hold}
C {devices/lab_pin.sym} 920 570 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 920 540 0 1 {name=l104 lab=vss}
T {two-input nor, holdb} 940 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 540 0 0 {name=MRP[1:0]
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
C {devices/lab_pin.sym} 1220 510 0 1 {name=l105 lab=vdd,rx}
C {devices/lab_pin.sym} 1180 540 0 0 {name=l106 lab=set,hold}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l107 lab=rx,holdb}
C {devices/lab_pin.sym} 1220 540 0 1 {name=l108 lab=vdd}
T {series pull-up} 1240 585 0 0 0.2 0.2 {}
T {output buffer} 160 745 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MO1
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
C {devices/lab_pin.sym} 320 770 0 1 {name=l125 lab=outb}
C {devices/lab_pin.sym} 280 800 0 0 {name=l126 lab=hold}
C {devices/lab_pin.sym} 320 830 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 320 800 0 1 {name=l128 lab=vss}
T {minimum, keeps hold lightly loaded} 340 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MO2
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
C {devices/lab_pin.sym} 620 770 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 580 800 0 0 {name=l130 lab=hold}
C {devices/lab_pin.sym} 620 830 0 1 {name=l131 lab=outb}
C {devices/lab_pin.sym} 620 800 0 1 {name=l132 lab=vdd}
T {p:n 2:1} 640 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MO3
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
C {devices/lab_pin.sym} 920 770 0 1 {name=l133 lab=out}
C {devices/lab_pin.sym} 880 800 0 0 {name=l134 lab=outb}
C {devices/lab_pin.sym} 920 830 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 920 800 0 1 {name=l136 lab=vss}
T {drives the route to the logic} 940 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MO4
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
C {devices/lab_pin.sym} 1220 770 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l138 lab=outb}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l139 lab=out}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l140 lab=vdd}
T {p:n 2:1} 1240 845 0 0 0.2 0.2 {}
T {wire loads} 160 1005 0 0 0.3 0.3 {}
C {devices/capa.sym} 300 1060 0 0 {name=Cw1 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 300 1030 0 0 {name=l141 lab=outp}
C {devices/lab_pin.sym} 300 1090 0 0 {name=l142 lab=vss}
T {latch node} 340 1105 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 1060 0 0 {name=Cw2 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 600 1030 0 0 {name=l143 lab=outn}
C {devices/lab_pin.sym} 600 1090 0 0 {name=l144 lab=vss}
T {same as Cw1} 640 1105 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 1060 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 900 1030 0 0 {name=l145 lab=clk}
C {devices/lab_pin.sym} 900 1090 0 0 {name=l146 lab=vss}
T {clock to tail and resets} 940 1105 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1060 0 0 {name=Cw4 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l147 lab=out}
C {devices/lab_pin.sym} 1200 1090 0 0 {name=l148 lab=vss}
T {route to the logic} 1240 1105 0 0 0.2 0.2 {}
