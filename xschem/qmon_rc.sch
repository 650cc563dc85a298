v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -700 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} 40 -680 0 0 {name=p2 lab=inp}
C {devices/ipin.sym} 40 -660 0 0 {name=p3 lab=inn}
C {devices/opin.sym} 40 -640 0 0 {name=p4 lab=outp}
C {devices/opin.sym} 40 -620 0 0 {name=p5 lab=outn}
C {sky130_fd_pr/res_high_po.sym} 300 -500 0 0 {name=RP
W=1
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -530 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 300 -470 0 0 {name=l2 lab=outp}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l3 lab=vss}
T {about 20 k, with the 4 k load gives a 48 ns pole} 340 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -500 0 0 {name=RN
W=1
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -530 0 0 {name=l4 lab=inn}
C {devices/lab_pin.sym} 600 -470 0 0 {name=l5 lab=outn}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l6 lab=vss}
T {same as RP} 640 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -500 0 0 {name=CP model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -530 0 0 {name=l7 lab=outp}
C {devices/lab_pin.sym} 900 -470 0 0 {name=l8 lab=vss}
T {about 1.9 pF, also soaks up the comparator kickback} 940 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -500 0 0 {name=CN model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -530 0 0 {name=l9 lab=outn}
C {devices/lab_pin.sym} 1200 -470 0 0 {name=l10 lab=vss}
T {same as CP} 1240 -455 0 0 0.2 0.2 {}
