v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -600 0 0 {name=p1 lab=ap}
C {iopin.sym} -800 -580 0 0 {name=p2 lab=an}
C {iopin.sym} -800 -560 0 0 {name=p3 lab=bp}
C {iopin.sym} -800 -540 0 0 {name=p4 lab=bn}
C {ipin.sym} -800 -520 0 0 {name=p5 lab=on}
C {iopin.sym} -800 -500 0 0 {name=p6 lab=vdda}
C {iopin.sym} -800 -480 0 0 {name=p7 lab=vssa}
T {lvt gates as the input gates at half width: under 1 kohm at ss_cold, 1% of Rin half} -800 -420 0 0 0.2 0.2 {}
T {open: v1 carries only the gates off capacitance} -800 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=onb}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=on}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MIN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=onb}
C {lab_pin.sym} 280 30 0 0 {name=l6 lab=vssa}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=on}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vssa}
T {enable inverter} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=MTNP L=0.15 W=12 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=ap}
C {lab_pin.sym} 540 30 0 0 {name=l10 lab=bp}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=on}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 0 0 0 {name=MTPP L=0.35 W=24 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l13 lab=ap}
C {lab_pin.sym} 800 -30 0 0 {name=l14 lab=bp}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=onb}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=MTNN L=0.15 W=12 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=an}
C {lab_pin.sym} 1060 30 0 0 {name=l18 lab=bn}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=on}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=MTPN L=0.35 W=24 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l21 lab=an}
C {lab_pin.sym} 1320 -30 0 0 {name=l22 lab=bn}
C {lab_pin.sym} 1280 0 0 0 {name=l23 lab=onb}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdda}
