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
T {bias, off while en is low} 160 -2375 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -2320 0 0 {name=MBS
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
C {devices/lab_pin.sym} 320 -2350 0 1 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 280 -2320 0 0 {name=l202 lab=enb}
C {devices/lab_pin.sym} 320 -2290 0 1 {name=l203 lab=biastop}
C {devices/lab_pin.sym} 320 -2320 0 1 {name=l204 lab=vdd}
T {supply switch} 340 -2275 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -2320 0 0 {name=RB
W=0.35
L=120
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -2350 0 0 {name=l205 lab=biastop}
C {devices/lab_pin.sym} 600 -2290 0 0 {name=l206 lab=bias}
C {devices/lab_pin.sym} 580 -2320 0 0 {name=l207 lab=vss}
T {about 120 k, 8 uA at tt; the monitor does not bring vbn to this cell} 640 -2275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -2320 0 0 {name=MBD
L=2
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
C {devices/lab_pin.sym} 920 -2350 0 1 {name=l208 lab=bias}
C {devices/lab_pin.sym} 880 -2320 0 0 {name=l209 lab=bias}
C {devices/lab_pin.sym} 920 -2290 0 1 {name=l210 lab=vss}
C {devices/lab_pin.sym} 920 -2320 0 1 {name=l211 lab=vss}
T {mirror diode, L=2 like the tails} 940 -2275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -2320 0 0 {name=MBO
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
C {devices/lab_pin.sym} 1220 -2350 0 1 {name=l212 lab=bias}
C {devices/lab_pin.sym} 1180 -2320 0 0 {name=l213 lab=enb}
C {devices/lab_pin.sym} 1220 -2290 0 1 {name=l214 lab=vss}
C {devices/lab_pin.sym} 1220 -2320 0 1 {name=l215 lab=vss}
T {holds the tails off} 1240 -2275 0 0 0.2 0.2 {}
T {tails} 160 -2115 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -2060 0 0 {name=MTD
L=2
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
C {devices/lab_pin.sym} 320 -2090 0 1 {name=l216 lab=taild}
C {devices/lab_pin.sym} 280 -2060 0 0 {name=l217 lab=bias}
C {devices/lab_pin.sym} 320 -2030 0 1 {name=l218 lab=vss}
C {devices/lab_pin.sym} 320 -2060 0 1 {name=l219 lab=vss}
T {detector pair, twice MBD (16 uA at tt); a tail of its own keeps its gm off the ladder common level} 340 -2015 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -2060 0 0 {name=MTL
L=2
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
C {devices/lab_pin.sym} 620 -2090 0 1 {name=l220 lab=taill}
C {devices/lab_pin.sym} 580 -2060 0 0 {name=l221 lab=bias}
C {devices/lab_pin.sym} 620 -2030 0 1 {name=l222 lab=vss}
C {devices/lab_pin.sym} 620 -2060 0 1 {name=l223 lab=vss}
T {ladder pair, same as MTD} 640 -2015 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -2060 0 0 {name=MTA
L=2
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
C {devices/lab_pin.sym} 920 -2090 0 1 {name=l224 lab=tailamp}
C {devices/lab_pin.sym} 880 -2060 0 0 {name=l225 lab=bias}
C {devices/lab_pin.sym} 920 -2030 0 1 {name=l226 lab=vss}
C {devices/lab_pin.sym} 920 -2060 0 1 {name=l227 lab=vss}
T {second stage, same as MBD} 940 -2015 0 0 0.2 0.2 {}
T {preamplifier, detector pair and ladder pair summed on one pair of loads} 160 -1855 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -1800 0 0 {name=MD1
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
C {devices/lab_pin.sym} 320 -1830 0 1 {name=l228 lab=kd1}
C {devices/lab_pin.sym} 280 -1800 0 0 {name=l229 lab=inp}
C {devices/lab_pin.sym} 320 -1770 0 1 {name=l230 lab=taild}
C {devices/lab_pin.sym} 320 -1800 0 1 {name=l231 lab=vss}
T {8 um by 1 um for matching; biased all the time, so it draws no charge from the hold at a strobe} 340 -1755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1800 0 0 {name=MD2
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
C {devices/lab_pin.sym} 620 -1830 0 1 {name=l232 lab=kd2}
C {devices/lab_pin.sym} 580 -1800 0 0 {name=l233 lab=inn}
C {devices/lab_pin.sym} 620 -1770 0 1 {name=l234 lab=taild}
C {devices/lab_pin.sym} 620 -1800 0 1 {name=l235 lab=vss}
T {same as MD1} 640 -1755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -1800 0 0 {name=ML1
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
C {devices/lab_pin.sym} 920 -1830 0 1 {name=l236 lab=kl1}
C {devices/lab_pin.sym} 880 -1800 0 0 {name=l237 lab=refn}
C {devices/lab_pin.sym} 920 -1770 0 1 {name=l238 lab=taill}
C {devices/lab_pin.sym} 920 -1800 0 1 {name=l239 lab=vss}
T {same as MD1, so both pairs have one gm; crossed, so the sum compares inp - inn against refp - refn} 940 -1755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -1800 0 0 {name=ML2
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
C {devices/lab_pin.sym} 1220 -1830 0 1 {name=l240 lab=kl2}
C {devices/lab_pin.sym} 1180 -1800 0 0 {name=l241 lab=refp}
C {devices/lab_pin.sym} 1220 -1770 0 1 {name=l242 lab=taill}
C {devices/lab_pin.sym} 1220 -1800 0 1 {name=l243 lab=vss}
T {same as MD1} 1240 -1755 0 0 0.2 0.2 {}
T {cascodes, gates on vdd} 160 -1595 0 0 0.3 0.3 {}
T {The sum swings with every ladder code; without the cascodes it reaches the hold capacitors through the gate-drain capacitance of MD1 and MD2.} 160 -1565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -1480 0 0 {name=MKD1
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
C {devices/lab_pin.sym} 320 -1510 0 1 {name=l244 lab=sumn}
C {devices/lab_pin.sym} 280 -1480 0 0 {name=l245 lab=vdd}
C {devices/lab_pin.sym} 320 -1450 0 1 {name=l246 lab=kd1}
C {devices/lab_pin.sym} 320 -1480 0 1 {name=l247 lab=vss}
T {low vt, so the gate on vdd leaves MD1 saturated} 340 -1435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -1480 0 0 {name=MKD2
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
C {devices/lab_pin.sym} 620 -1510 0 1 {name=l248 lab=sump}
C {devices/lab_pin.sym} 580 -1480 0 0 {name=l249 lab=vdd}
C {devices/lab_pin.sym} 620 -1450 0 1 {name=l250 lab=kd2}
C {devices/lab_pin.sym} 620 -1480 0 1 {name=l251 lab=vss}
T {same as MKD1} 640 -1435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -1480 0 0 {name=MKL1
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
C {devices/lab_pin.sym} 920 -1510 0 1 {name=l252 lab=sumn}
C {devices/lab_pin.sym} 880 -1480 0 0 {name=l253 lab=vdd}
C {devices/lab_pin.sym} 920 -1450 0 1 {name=l254 lab=kl1}
C {devices/lab_pin.sym} 920 -1480 0 1 {name=l255 lab=vss}
T {same as MKD1, so both pairs see one drain voltage} 940 -1435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -1480 0 0 {name=MKL2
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
C {devices/lab_pin.sym} 1220 -1510 0 1 {name=l256 lab=sump}
C {devices/lab_pin.sym} 1180 -1480 0 0 {name=l257 lab=vdd}
C {devices/lab_pin.sym} 1220 -1450 0 1 {name=l258 lab=kl2}
C {devices/lab_pin.sym} 1220 -1480 0 1 {name=l259 lab=vss}
T {same as MKD1} 1240 -1435 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -1480 0 0 {name=RL1
W=1
L=90
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 -1510 0 0 {name=l260 lab=vdd}
C {devices/lab_pin.sym} 1500 -1450 0 0 {name=l261 lab=sump}
C {devices/lab_pin.sym} 1480 -1480 0 0 {name=l262 lab=vss}
T {about 30 k, 0.5 V down at 16 uA leaves the cascodes saturated at ss} 1540 -1435 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 -1480 0 0 {name=RL2
W=1
L=90
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 -1510 0 0 {name=l263 lab=vdd}
C {devices/lab_pin.sym} 1800 -1450 0 0 {name=l264 lab=sumn}
C {devices/lab_pin.sym} 1780 -1480 0 0 {name=l265 lab=vss}
T {same as RL1} 1840 -1435 0 0 0.2 0.2 {}
T {second stage, drives the strongarm and takes its kickback} 160 -1275 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -1220 0 0 {name=MA1
L=0.5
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
C {devices/lab_pin.sym} 320 -1250 0 1 {name=l266 lab=driven}
C {devices/lab_pin.sym} 280 -1220 0 0 {name=l267 lab=sump}
C {devices/lab_pin.sym} 320 -1190 0 1 {name=l268 lab=tailamp}
C {devices/lab_pin.sym} 320 -1220 0 1 {name=l269 lab=vss}
T {its offset is divided by the first stage's gain} 340 -1175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1220 0 0 {name=MA2
L=0.5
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
C {devices/lab_pin.sym} 620 -1250 0 1 {name=l270 lab=drivep}
C {devices/lab_pin.sym} 580 -1220 0 0 {name=l271 lab=sumn}
C {devices/lab_pin.sym} 620 -1190 0 1 {name=l272 lab=tailamp}
C {devices/lab_pin.sym} 620 -1220 0 1 {name=l273 lab=vss}
T {same as MA1} 640 -1175 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -1220 0 0 {name=RA1
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -1250 0 0 {name=l274 lab=vdd}
C {devices/lab_pin.sym} 900 -1190 0 0 {name=l275 lab=drivep}
C {devices/lab_pin.sym} 880 -1220 0 0 {name=l276 lab=vss}
T {about 50 k} 940 -1175 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -1220 0 0 {name=RA2
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -1250 0 0 {name=l277 lab=vdd}
C {devices/lab_pin.sym} 1200 -1190 0 0 {name=l278 lab=driven}
C {devices/lab_pin.sym} 1180 -1220 0 0 {name=l279 lab=vss}
T {same as RA1} 1240 -1175 0 0 0.2 0.2 {}
T {strongarm} 160 -555 0 0 0.3 0.3 {}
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
C {devices/lab_pin.sym} 580 -500 0 0 {name=l30 lab=drivep}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l31 lab=s}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l32 lab=vss}
T {L=0.3 for matching, its offset is divided by the preamplifier} 640 -455 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 880 -500 0 0 {name=l34 lab=driven}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l35 lab=s}
C {devices/lab_pin.sym} 920 -500 0 1 {name=l36 lab=vss}
T {same as M1} 940 -455 0 0 0.2 0.2 {}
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
C {devices/capa.sym} 300 1260 0 0 {name=Cw5[1:0] m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 300 1230 0 0 {name=l149 lab=sump,sumn}
C {devices/lab_pin.sym} 300 1290 0 0 {name=l150 lab=vss}
T {loads, cascodes and second stage} 340 1305 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 1260 0 0 {name=Cw6[1:0] m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l151 lab=drivep,driven}
C {devices/lab_pin.sym} 600 1290 0 0 {name=l152 lab=vss}
T {to the strongarm} 640 1305 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 1260 0 0 {name=Cw7 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 900 1230 0 0 {name=l153 lab=bias}
C {devices/lab_pin.sym} 900 1290 0 0 {name=l154 lab=vss}
T {bias line to three tails} 940 1305 0 0 0.2 0.2 {}
