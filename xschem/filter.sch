v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -1200 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} 40 -1180 0 0 {name=p2 lab=vcp}
C {devices/iopin.sym} 40 -1160 0 0 {name=p3 lab=vc1}
C {devices/iopin.sym} 40 -1140 0 0 {name=p4 lab=vctrl}
T {R1 and C1} 160 -1075 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 200 -1000 0 0 {name=R1
W=1.41
L=16.8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -1030 0 0 {name=l1 lab=vcp}
C {devices/lab_pin.sym} 200 -970 0 0 {name=l2 lab=vc1}
C {devices/lab_pin.sym} 180 -1000 0 0 {name=l3 lab=vss}
T {4.1 kohm: crossover near 2 MHz at the lock point at tt with the extracted QVCO core, and within 1.5 to 2.5 MHz at ss and ff} 230 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -1000 0 0 {name=C1a model=cap_mim_m3_1 W=102.3 L=102.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 -1030 0 0 {name=l4 lab=vc1}
C {devices/lab_pin.sym} 540 -970 0 0 {name=l5 lab=vss}
T {21 pF, one eighth of C1 (168 pF), zero near 240 kHz} 570 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 -1000 0 0 {name=C1b model=cap_mim_m3_1 W=102.3 L=102.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 -1030 0 0 {name=l6 lab=vc1}
C {devices/lab_pin.sym} 880 -970 0 0 {name=l7 lab=vss}
T {21 pF, one eighth of C1 (168 pF), zero near 240 kHz} 910 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 -1000 0 0 {name=C1c model=cap_mim_m3_1 W=102.3 L=102.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -1030 0 0 {name=l8 lab=vc1}
C {devices/lab_pin.sym} 1220 -970 0 0 {name=l9 lab=vss}
T {21 pF, one eighth of C1 (168 pF), zero near 240 kHz} 1250 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 -1000 0 0 {name=C1d model=cap_mim_m3_1 W=102.3 L=102.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -1030 0 0 {name=l10 lab=vc1}
C {devices/lab_pin.sym} 1560 -970 0 0 {name=l11 lab=vss}
T {21 pF, one eighth of C1 (168 pF), zero near 240 kHz} 1590 -960 0 0 0.2 0.2 {}
T {C2 and R3} 160 -915 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -840 0 0 {name=C2 model=cap_mim_m3_1 W=20.8 L=20.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -870 0 0 {name=l12 lab=vcp}
C {devices/lab_pin.sym} 200 -810 0 0 {name=l13 lab=vss}
T {0.88 pF: with the varactors' 1 to 1.8 pF behind R3 the pole stays near 4x the highest crossover} 230 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 540 -840 0 0 {name=R3
W=1.41
L=4.1
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 540 -870 0 0 {name=l14 lab=vcp}
C {devices/lab_pin.sym} 540 -810 0 0 {name=l15 lab=vctrl}
C {devices/lab_pin.sym} 520 -840 0 0 {name=l16 lab=vss}
T {R3 1.2 kohm, varactors are C3; R3 C3 pole above 70 MHz} 570 -800 0 0 0.2 0.2 {}
T {wire loads} 160 -755 0 0 0.3 0.3 {}
C {devices/capa.sym} 200 -680 0 0 {name=Cw1 m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 200 -710 0 0 {name=l17 lab=vcp}
C {devices/lab_pin.sym} 200 -650 0 0 {name=l18 lab=vss}
T {wire load} 230 -640 0 0 0.2 0.2 {}
C {devices/capa.sym} 540 -680 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 540 -710 0 0 {name=l19 lab=vc1}
C {devices/lab_pin.sym} 540 -650 0 0 {name=l20 lab=vss}
T {wire load} 570 -640 0 0 0.2 0.2 {}
C {devices/capa.sym} 880 -680 0 0 {name=Cw3 m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 880 -710 0 0 {name=l21 lab=vctrl}
C {devices/lab_pin.sym} 880 -650 0 0 {name=l22 lab=vss}
T {wire load} 910 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -1140 0 0 {name=C1e model=cap_mim_m3_1 W=102.3 L=102.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -1170 0 0 {name=l30 lab=vc1}
C {devices/lab_pin.sym} 200 -1110 0 0 {name=l31 lab=vss}
T {21 pF, one eighth of C1 (168 pF), zero near 240 kHz} 230 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -1140 0 0 {name=C1f model=cap_mim_m3_1 W=102.3 L=102.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 -1170 0 0 {name=l32 lab=vc1}
C {devices/lab_pin.sym} 540 -1110 0 0 {name=l33 lab=vss}
T {21 pF, one eighth of C1 (168 pF), zero near 240 kHz} 570 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 -1140 0 0 {name=C1g model=cap_mim_m3_1 W=102.3 L=102.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 -1170 0 0 {name=l34 lab=vc1}
C {devices/lab_pin.sym} 880 -1110 0 0 {name=l35 lab=vss}
T {21 pF, one eighth of C1 (168 pF), zero near 240 kHz} 910 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 -1140 0 0 {name=C1h model=cap_mim_m3_1 W=102.3 L=102.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -1170 0 0 {name=l36 lab=vc1}
C {devices/lab_pin.sym} 1220 -1110 0 0 {name=l37 lab=vss}
T {21 pF, one eighth of C1 (168 pF), zero near 240 kHz} 1250 -1100 0 0 0.2 0.2 {}
