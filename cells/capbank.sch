v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=xa}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=ga}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=xb}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=gb}
C {ipin.sym} -400 -500 0 0 {name=p5 lab=d0}
C {ipin.sym} -400 -480 0 0 {name=p6 lab=d1}
C {ipin.sym} -400 -460 0 0 {name=p7 lab=d2}
C {ipin.sym} -400 -440 0 0 {name=p8 lab=d3}
C {ipin.sym} -400 -420 0 0 {name=p9 lab=d4}
C {ipin.sym} -400 -400 0 0 {name=p10 lab=d5}
C {ipin.sym} -400 -380 0 0 {name=p13 lab=rng}
C {iopin.sym} -400 -360 0 0 {name=p11 lab=vdda}
C {iopin.sym} -400 -340 0 0 {name=p12 lab=vssa}
T {top plates (c0) at the switches, bottom plates (c1) at the output side} -400 -800 0 0 0.2 0.2 {}
T {The bottom plate's substrate capacitance then loads the driven output instead of the virtual ground.} -400 -780 0 0 0.2 0.2 {}
T {fixed part, 65 units: 0.52 c0} -200 -700 0 0 0.2 0.2 {}
T {units throughout, so edge terms track between fixed part, range plate and bits} -200 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -600 0 0 {name=C1 model=cap_mim_m3_1 W=2.667 L=2.667 MF=65 spiceprefix=X}
C {lab_pin.sym} -100 -630 0 0 {name=l1 lab=ga}
C {lab_pin.sym} -100 -570 0 0 {name=l2 lab=xa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -600 0 0 {name=C2 model=cap_mim_m3_1 W=2.667 L=2.667 MF=65 spiceprefix=X}
C {lab_pin.sym} 100 -630 0 0 {name=l3 lab=gb}
C {lab_pin.sym} 100 -570 0 0 {name=l4 lab=xb}
T {unit 15.87 fF at tt, bit k is 2^k units} -200 -470 0 0 0.2 0.2 {}
T {A bit keeps one mismatch draw, because the mim mismatch of a whole bit is under 0.1 lsb.} -200 -450 0 0 0.2 0.2 {}
T {lvt switches scaled with the bit, one time constant of 0.3 ns at ss_cold} -200 -430 0 0 0.2 0.2 {}
T {off ties at half width, no signal current} -200 -410 0 0 0.2 0.2 {}
T {bit 0} -400 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -40 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -70 0 0 {name=l5 lab=vdda}
C {lab_pin.sym} -320 -40 0 0 {name=l6 lab=d0}
C {lab_pin.sym} -280 -10 0 0 {name=l7 lab=d0b}
C {lab_pin.sym} -280 -40 0 0 {name=l8 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -300 40 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 10 0 0 {name=l9 lab=d0b}
C {lab_pin.sym} -320 40 0 0 {name=l10 lab=d0}
C {lab_pin.sym} -280 70 0 0 {name=l11 lab=vssa}
C {lab_pin.sym} -280 40 0 0 {name=l12 lab=vssa}
T {minimum bit inverter} -260 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C11 model=cap_mim_m3_1 W=2.667 L=2.667 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l13 lab=plate_a0}
C {lab_pin.sym} 0 30 0 0 {name=l14 lab=xa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 0 0 0 {name=M111 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 -30 0 0 {name=l15 lab=plate_a0}
C {lab_pin.sym} 130 0 0 0 {name=l16 lab=d0}
C {lab_pin.sym} 170 30 0 0 {name=l17 lab=ga}
C {lab_pin.sym} 170 0 0 0 {name=l18 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M112 L=0.35 W=2.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l19 lab=ga}
C {lab_pin.sym} 280 0 0 0 {name=l20 lab=d0b}
C {lab_pin.sym} 320 30 0 0 {name=l21 lab=plate_a0}
C {lab_pin.sym} 320 0 0 0 {name=l22 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 0 0 0 {name=M113 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 -30 0 0 {name=l23 lab=plate_a0}
C {lab_pin.sym} 430 0 0 0 {name=l24 lab=d0b}
C {lab_pin.sym} 470 30 0 0 {name=l25 lab=xa}
C {lab_pin.sym} 470 0 0 0 {name=l26 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M114 L=0.35 W=1.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l27 lab=xa}
C {lab_pin.sym} 580 0 0 0 {name=l28 lab=d0}
C {lab_pin.sym} 620 30 0 0 {name=l29 lab=plate_a0}
C {lab_pin.sym} 620 0 0 0 {name=l30 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=C12 model=cap_mim_m3_1 W=2.667 L=2.667 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l31 lab=plate_b0}
C {lab_pin.sym} 1000 30 0 0 {name=l32 lab=xb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1150 0 0 0 {name=M121 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1170 -30 0 0 {name=l33 lab=plate_b0}
C {lab_pin.sym} 1130 0 0 0 {name=l34 lab=d0}
C {lab_pin.sym} 1170 30 0 0 {name=l35 lab=gb}
C {lab_pin.sym} 1170 0 0 0 {name=l36 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=M122 L=0.35 W=2.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l37 lab=gb}
C {lab_pin.sym} 1280 0 0 0 {name=l38 lab=d0b}
C {lab_pin.sym} 1320 30 0 0 {name=l39 lab=plate_b0}
C {lab_pin.sym} 1320 0 0 0 {name=l40 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1450 0 0 0 {name=M123 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1470 -30 0 0 {name=l41 lab=plate_b0}
C {lab_pin.sym} 1430 0 0 0 {name=l42 lab=d0b}
C {lab_pin.sym} 1470 30 0 0 {name=l43 lab=xb}
C {lab_pin.sym} 1470 0 0 0 {name=l44 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=M124 L=0.35 W=1.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l45 lab=xb}
C {lab_pin.sym} 1580 0 0 0 {name=l46 lab=d0}
C {lab_pin.sym} 1620 30 0 0 {name=l47 lab=plate_b0}
C {lab_pin.sym} 1620 0 0 0 {name=l48 lab=vdda}
T {bit 1} -400 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 160 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 130 0 0 {name=l49 lab=vdda}
C {lab_pin.sym} -320 160 0 0 {name=l50 lab=d1}
C {lab_pin.sym} -280 190 0 0 {name=l51 lab=d1b}
C {lab_pin.sym} -280 160 0 0 {name=l52 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -300 240 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 210 0 0 {name=l53 lab=d1b}
C {lab_pin.sym} -320 240 0 0 {name=l54 lab=d1}
C {lab_pin.sym} -280 270 0 0 {name=l55 lab=vssa}
C {lab_pin.sym} -280 240 0 0 {name=l56 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C21 model=cap_mim_m3_1 W=2.667 L=2.667 MF=2 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l57 lab=plate_a1}
C {lab_pin.sym} 0 230 0 0 {name=l58 lab=xa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 200 0 0 {name=M211 L=0.15 W=2.0 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 170 0 0 {name=l59 lab=plate_a1}
C {lab_pin.sym} 130 200 0 0 {name=l60 lab=d1}
C {lab_pin.sym} 170 230 0 0 {name=l61 lab=ga}
C {lab_pin.sym} 170 200 0 0 {name=l62 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=M212 L=0.35 W=4.0 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l63 lab=ga}
C {lab_pin.sym} 280 200 0 0 {name=l64 lab=d1b}
C {lab_pin.sym} 320 230 0 0 {name=l65 lab=plate_a1}
C {lab_pin.sym} 320 200 0 0 {name=l66 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 200 0 0 {name=M213 L=0.15 W=1.0 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 170 0 0 {name=l67 lab=plate_a1}
C {lab_pin.sym} 430 200 0 0 {name=l68 lab=d1b}
C {lab_pin.sym} 470 230 0 0 {name=l69 lab=xa}
C {lab_pin.sym} 470 200 0 0 {name=l70 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=M214 L=0.35 W=2.0 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l71 lab=xa}
C {lab_pin.sym} 580 200 0 0 {name=l72 lab=d1}
C {lab_pin.sym} 620 230 0 0 {name=l73 lab=plate_a1}
C {lab_pin.sym} 620 200 0 0 {name=l74 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 200 0 0 {name=C22 model=cap_mim_m3_1 W=2.667 L=2.667 MF=2 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l75 lab=plate_b1}
C {lab_pin.sym} 1000 230 0 0 {name=l76 lab=xb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1150 200 0 0 {name=M221 L=0.15 W=2.0 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1170 170 0 0 {name=l77 lab=plate_b1}
C {lab_pin.sym} 1130 200 0 0 {name=l78 lab=d1}
C {lab_pin.sym} 1170 230 0 0 {name=l79 lab=gb}
C {lab_pin.sym} 1170 200 0 0 {name=l80 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 200 0 0 {name=M222 L=0.35 W=4.0 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l81 lab=gb}
C {lab_pin.sym} 1280 200 0 0 {name=l82 lab=d1b}
C {lab_pin.sym} 1320 230 0 0 {name=l83 lab=plate_b1}
C {lab_pin.sym} 1320 200 0 0 {name=l84 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1450 200 0 0 {name=M223 L=0.15 W=1.0 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1470 170 0 0 {name=l85 lab=plate_b1}
C {lab_pin.sym} 1430 200 0 0 {name=l86 lab=d1b}
C {lab_pin.sym} 1470 230 0 0 {name=l87 lab=xb}
C {lab_pin.sym} 1470 200 0 0 {name=l88 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 200 0 0 {name=M224 L=0.35 W=2.0 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l89 lab=xb}
C {lab_pin.sym} 1580 200 0 0 {name=l90 lab=d1}
C {lab_pin.sym} 1620 230 0 0 {name=l91 lab=plate_b1}
C {lab_pin.sym} 1620 200 0 0 {name=l92 lab=vdda}
T {bit 2} -400 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 360 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 330 0 0 {name=l93 lab=vdda}
C {lab_pin.sym} -320 360 0 0 {name=l94 lab=d2}
C {lab_pin.sym} -280 390 0 0 {name=l95 lab=d2b}
C {lab_pin.sym} -280 360 0 0 {name=l96 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -300 440 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 410 0 0 {name=l97 lab=d2b}
C {lab_pin.sym} -320 440 0 0 {name=l98 lab=d2}
C {lab_pin.sym} -280 470 0 0 {name=l99 lab=vssa}
C {lab_pin.sym} -280 440 0 0 {name=l100 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C31 model=cap_mim_m3_1 W=2.667 L=2.667 MF=4 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l101 lab=plate_a2}
C {lab_pin.sym} 0 430 0 0 {name=l102 lab=xa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 400 0 0 {name=M311 L=0.15 W=4.0 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 370 0 0 {name=l103 lab=plate_a2}
C {lab_pin.sym} 130 400 0 0 {name=l104 lab=d2}
C {lab_pin.sym} 170 430 0 0 {name=l105 lab=ga}
C {lab_pin.sym} 170 400 0 0 {name=l106 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 400 0 0 {name=M312 L=0.35 W=8.0 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l107 lab=ga}
C {lab_pin.sym} 280 400 0 0 {name=l108 lab=d2b}
C {lab_pin.sym} 320 430 0 0 {name=l109 lab=plate_a2}
C {lab_pin.sym} 320 400 0 0 {name=l110 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 400 0 0 {name=M313 L=0.15 W=2.0 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 370 0 0 {name=l111 lab=plate_a2}
C {lab_pin.sym} 430 400 0 0 {name=l112 lab=d2b}
C {lab_pin.sym} 470 430 0 0 {name=l113 lab=xa}
C {lab_pin.sym} 470 400 0 0 {name=l114 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 400 0 0 {name=M314 L=0.35 W=4.0 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l115 lab=xa}
C {lab_pin.sym} 580 400 0 0 {name=l116 lab=d2}
C {lab_pin.sym} 620 430 0 0 {name=l117 lab=plate_a2}
C {lab_pin.sym} 620 400 0 0 {name=l118 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 400 0 0 {name=C32 model=cap_mim_m3_1 W=2.667 L=2.667 MF=4 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=l119 lab=plate_b2}
C {lab_pin.sym} 1000 430 0 0 {name=l120 lab=xb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1150 400 0 0 {name=M321 L=0.15 W=4.0 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1170 370 0 0 {name=l121 lab=plate_b2}
C {lab_pin.sym} 1130 400 0 0 {name=l122 lab=d2}
C {lab_pin.sym} 1170 430 0 0 {name=l123 lab=gb}
C {lab_pin.sym} 1170 400 0 0 {name=l124 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 400 0 0 {name=M322 L=0.35 W=8.0 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l125 lab=gb}
C {lab_pin.sym} 1280 400 0 0 {name=l126 lab=d2b}
C {lab_pin.sym} 1320 430 0 0 {name=l127 lab=plate_b2}
C {lab_pin.sym} 1320 400 0 0 {name=l128 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1450 400 0 0 {name=M323 L=0.15 W=2.0 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1470 370 0 0 {name=l129 lab=plate_b2}
C {lab_pin.sym} 1430 400 0 0 {name=l130 lab=d2b}
C {lab_pin.sym} 1470 430 0 0 {name=l131 lab=xb}
C {lab_pin.sym} 1470 400 0 0 {name=l132 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 400 0 0 {name=M324 L=0.35 W=4.0 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l133 lab=xb}
C {lab_pin.sym} 1580 400 0 0 {name=l134 lab=d2}
C {lab_pin.sym} 1620 430 0 0 {name=l135 lab=plate_b2}
C {lab_pin.sym} 1620 400 0 0 {name=l136 lab=vdda}
T {bit 3} -400 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 560 0 0 {name=M41 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 530 0 0 {name=l137 lab=vdda}
C {lab_pin.sym} -320 560 0 0 {name=l138 lab=d3}
C {lab_pin.sym} -280 590 0 0 {name=l139 lab=d3b}
C {lab_pin.sym} -280 560 0 0 {name=l140 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -300 640 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 610 0 0 {name=l141 lab=d3b}
C {lab_pin.sym} -320 640 0 0 {name=l142 lab=d3}
C {lab_pin.sym} -280 670 0 0 {name=l143 lab=vssa}
C {lab_pin.sym} -280 640 0 0 {name=l144 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C41 model=cap_mim_m3_1 W=2.667 L=2.667 MF=8 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l145 lab=plate_a3}
C {lab_pin.sym} 0 630 0 0 {name=l146 lab=xa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 600 0 0 {name=M411 L=0.15 W=8.0 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 570 0 0 {name=l147 lab=plate_a3}
C {lab_pin.sym} 130 600 0 0 {name=l148 lab=d3}
C {lab_pin.sym} 170 630 0 0 {name=l149 lab=ga}
C {lab_pin.sym} 170 600 0 0 {name=l150 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 600 0 0 {name=M412 L=0.35 W=16.0 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l151 lab=ga}
C {lab_pin.sym} 280 600 0 0 {name=l152 lab=d3b}
C {lab_pin.sym} 320 630 0 0 {name=l153 lab=plate_a3}
C {lab_pin.sym} 320 600 0 0 {name=l154 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 600 0 0 {name=M413 L=0.15 W=4.0 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 570 0 0 {name=l155 lab=plate_a3}
C {lab_pin.sym} 430 600 0 0 {name=l156 lab=d3b}
C {lab_pin.sym} 470 630 0 0 {name=l157 lab=xa}
C {lab_pin.sym} 470 600 0 0 {name=l158 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 600 0 0 {name=M414 L=0.35 W=8.0 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l159 lab=xa}
C {lab_pin.sym} 580 600 0 0 {name=l160 lab=d3}
C {lab_pin.sym} 620 630 0 0 {name=l161 lab=plate_a3}
C {lab_pin.sym} 620 600 0 0 {name=l162 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 600 0 0 {name=C42 model=cap_mim_m3_1 W=2.667 L=2.667 MF=8 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l163 lab=plate_b3}
C {lab_pin.sym} 1000 630 0 0 {name=l164 lab=xb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1150 600 0 0 {name=M421 L=0.15 W=8.0 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1170 570 0 0 {name=l165 lab=plate_b3}
C {lab_pin.sym} 1130 600 0 0 {name=l166 lab=d3}
C {lab_pin.sym} 1170 630 0 0 {name=l167 lab=gb}
C {lab_pin.sym} 1170 600 0 0 {name=l168 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 600 0 0 {name=M422 L=0.35 W=16.0 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l169 lab=gb}
C {lab_pin.sym} 1280 600 0 0 {name=l170 lab=d3b}
C {lab_pin.sym} 1320 630 0 0 {name=l171 lab=plate_b3}
C {lab_pin.sym} 1320 600 0 0 {name=l172 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1450 600 0 0 {name=M423 L=0.15 W=4.0 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1470 570 0 0 {name=l173 lab=plate_b3}
C {lab_pin.sym} 1430 600 0 0 {name=l174 lab=d3b}
C {lab_pin.sym} 1470 630 0 0 {name=l175 lab=xb}
C {lab_pin.sym} 1470 600 0 0 {name=l176 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 600 0 0 {name=M424 L=0.35 W=8.0 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l177 lab=xb}
C {lab_pin.sym} 1580 600 0 0 {name=l178 lab=d3}
C {lab_pin.sym} 1620 630 0 0 {name=l179 lab=plate_b3}
C {lab_pin.sym} 1620 600 0 0 {name=l180 lab=vdda}
T {bit 4} -400 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 760 0 0 {name=M51 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 730 0 0 {name=l181 lab=vdda}
C {lab_pin.sym} -320 760 0 0 {name=l182 lab=d4}
C {lab_pin.sym} -280 790 0 0 {name=l183 lab=d4b}
C {lab_pin.sym} -280 760 0 0 {name=l184 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -300 840 0 0 {name=M52 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 810 0 0 {name=l185 lab=d4b}
C {lab_pin.sym} -320 840 0 0 {name=l186 lab=d4}
C {lab_pin.sym} -280 870 0 0 {name=l187 lab=vssa}
C {lab_pin.sym} -280 840 0 0 {name=l188 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=C51 model=cap_mim_m3_1 W=2.667 L=2.667 MF=16 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l189 lab=plate_a4}
C {lab_pin.sym} 0 830 0 0 {name=l190 lab=xa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 800 0 0 {name=M511 L=0.15 W=16.0 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 770 0 0 {name=l191 lab=plate_a4}
C {lab_pin.sym} 130 800 0 0 {name=l192 lab=d4}
C {lab_pin.sym} 170 830 0 0 {name=l193 lab=ga}
C {lab_pin.sym} 170 800 0 0 {name=l194 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 800 0 0 {name=M512 L=0.35 W=32.0 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l195 lab=ga}
C {lab_pin.sym} 280 800 0 0 {name=l196 lab=d4b}
C {lab_pin.sym} 320 830 0 0 {name=l197 lab=plate_a4}
C {lab_pin.sym} 320 800 0 0 {name=l198 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 800 0 0 {name=M513 L=0.15 W=8.0 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 770 0 0 {name=l199 lab=plate_a4}
C {lab_pin.sym} 430 800 0 0 {name=l200 lab=d4b}
C {lab_pin.sym} 470 830 0 0 {name=l201 lab=xa}
C {lab_pin.sym} 470 800 0 0 {name=l202 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 800 0 0 {name=M514 L=0.35 W=16.0 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l203 lab=xa}
C {lab_pin.sym} 580 800 0 0 {name=l204 lab=d4}
C {lab_pin.sym} 620 830 0 0 {name=l205 lab=plate_a4}
C {lab_pin.sym} 620 800 0 0 {name=l206 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 800 0 0 {name=C52 model=cap_mim_m3_1 W=2.667 L=2.667 MF=16 spiceprefix=X}
C {lab_pin.sym} 1000 770 0 0 {name=l207 lab=plate_b4}
C {lab_pin.sym} 1000 830 0 0 {name=l208 lab=xb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1150 800 0 0 {name=M521 L=0.15 W=16.0 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1170 770 0 0 {name=l209 lab=plate_b4}
C {lab_pin.sym} 1130 800 0 0 {name=l210 lab=d4}
C {lab_pin.sym} 1170 830 0 0 {name=l211 lab=gb}
C {lab_pin.sym} 1170 800 0 0 {name=l212 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 800 0 0 {name=M522 L=0.35 W=32.0 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l213 lab=gb}
C {lab_pin.sym} 1280 800 0 0 {name=l214 lab=d4b}
C {lab_pin.sym} 1320 830 0 0 {name=l215 lab=plate_b4}
C {lab_pin.sym} 1320 800 0 0 {name=l216 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1450 800 0 0 {name=M523 L=0.15 W=8.0 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1470 770 0 0 {name=l217 lab=plate_b4}
C {lab_pin.sym} 1430 800 0 0 {name=l218 lab=d4b}
C {lab_pin.sym} 1470 830 0 0 {name=l219 lab=xb}
C {lab_pin.sym} 1470 800 0 0 {name=l220 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 800 0 0 {name=M524 L=0.35 W=16.0 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l221 lab=xb}
C {lab_pin.sym} 1580 800 0 0 {name=l222 lab=d4}
C {lab_pin.sym} 1620 830 0 0 {name=l223 lab=plate_b4}
C {lab_pin.sym} 1620 800 0 0 {name=l224 lab=vdda}
T {bit 5} -400 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 960 0 0 {name=M61 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 930 0 0 {name=l225 lab=vdda}
C {lab_pin.sym} -320 960 0 0 {name=l226 lab=d5}
C {lab_pin.sym} -280 990 0 0 {name=l227 lab=d5b}
C {lab_pin.sym} -280 960 0 0 {name=l228 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -300 1040 0 0 {name=M62 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 1010 0 0 {name=l229 lab=d5b}
C {lab_pin.sym} -320 1040 0 0 {name=l230 lab=d5}
C {lab_pin.sym} -280 1070 0 0 {name=l231 lab=vssa}
C {lab_pin.sym} -280 1040 0 0 {name=l232 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=C61 model=cap_mim_m3_1 W=2.667 L=2.667 MF=32 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l233 lab=plate_a5}
C {lab_pin.sym} 0 1030 0 0 {name=l234 lab=xa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 1000 0 0 {name=M611 L=0.15 W=32.0 nf=32 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 970 0 0 {name=l235 lab=plate_a5}
C {lab_pin.sym} 130 1000 0 0 {name=l236 lab=d5}
C {lab_pin.sym} 170 1030 0 0 {name=l237 lab=ga}
C {lab_pin.sym} 170 1000 0 0 {name=l238 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1000 0 0 {name=M612 L=0.35 W=64.0 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l239 lab=ga}
C {lab_pin.sym} 280 1000 0 0 {name=l240 lab=d5b}
C {lab_pin.sym} 320 1030 0 0 {name=l241 lab=plate_a5}
C {lab_pin.sym} 320 1000 0 0 {name=l242 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 1000 0 0 {name=M613 L=0.15 W=16.0 nf=32 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 970 0 0 {name=l243 lab=plate_a5}
C {lab_pin.sym} 430 1000 0 0 {name=l244 lab=d5b}
C {lab_pin.sym} 470 1030 0 0 {name=l245 lab=xa}
C {lab_pin.sym} 470 1000 0 0 {name=l246 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1000 0 0 {name=M614 L=0.35 W=32.0 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l247 lab=xa}
C {lab_pin.sym} 580 1000 0 0 {name=l248 lab=d5}
C {lab_pin.sym} 620 1030 0 0 {name=l249 lab=plate_a5}
C {lab_pin.sym} 620 1000 0 0 {name=l250 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1000 0 0 {name=C62 model=cap_mim_m3_1 W=2.667 L=2.667 MF=32 spiceprefix=X}
C {lab_pin.sym} 1000 970 0 0 {name=l251 lab=plate_b5}
C {lab_pin.sym} 1000 1030 0 0 {name=l252 lab=xb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1150 1000 0 0 {name=M621 L=0.15 W=32.0 nf=32 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1170 970 0 0 {name=l253 lab=plate_b5}
C {lab_pin.sym} 1130 1000 0 0 {name=l254 lab=d5}
C {lab_pin.sym} 1170 1030 0 0 {name=l255 lab=gb}
C {lab_pin.sym} 1170 1000 0 0 {name=l256 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1000 0 0 {name=M622 L=0.35 W=64.0 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 970 0 0 {name=l257 lab=gb}
C {lab_pin.sym} 1280 1000 0 0 {name=l258 lab=d5b}
C {lab_pin.sym} 1320 1030 0 0 {name=l259 lab=plate_b5}
C {lab_pin.sym} 1320 1000 0 0 {name=l260 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1450 1000 0 0 {name=M623 L=0.15 W=16.0 nf=32 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1470 970 0 0 {name=l261 lab=plate_b5}
C {lab_pin.sym} 1430 1000 0 0 {name=l262 lab=d5b}
C {lab_pin.sym} 1470 1030 0 0 {name=l263 lab=xb}
C {lab_pin.sym} 1470 1000 0 0 {name=l264 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1000 0 0 {name=M624 L=0.35 W=32.0 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l265 lab=xb}
C {lab_pin.sym} 1580 1000 0 0 {name=l266 lab=d5}
C {lab_pin.sym} 1620 1030 0 0 {name=l267 lab=plate_b5}
C {lab_pin.sym} 1620 1000 0 0 {name=l268 lab=vdda}
T {range plate, 40 units} -400 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 1180 0 0 {name=M71 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 1150 0 0 {name=l269 lab=vdda}
C {lab_pin.sym} -320 1180 0 0 {name=l270 lab=rng}
C {lab_pin.sym} -280 1210 0 0 {name=l271 lab=rngb}
C {lab_pin.sym} -280 1180 0 0 {name=l272 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -300 1260 0 0 {name=M72 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 1230 0 0 {name=l273 lab=rngb}
C {lab_pin.sym} -320 1260 0 0 {name=l274 lab=rng}
C {lab_pin.sym} -280 1290 0 0 {name=l275 lab=vssa}
C {lab_pin.sym} -280 1260 0 0 {name=l276 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1220 0 0 {name=C71 model=cap_mim_m3_1 W=2.667 L=2.667 MF=40 spiceprefix=X}
C {lab_pin.sym} 0 1190 0 0 {name=l277 lab=plate_ar}
C {lab_pin.sym} 0 1250 0 0 {name=l278 lab=xa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 1220 0 0 {name=M711 L=0.15 W=40.0 nf=40 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 1190 0 0 {name=l279 lab=plate_ar}
C {lab_pin.sym} 130 1220 0 0 {name=l280 lab=rng}
C {lab_pin.sym} 170 1250 0 0 {name=l281 lab=ga}
C {lab_pin.sym} 170 1220 0 0 {name=l282 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1220 0 0 {name=M712 L=0.35 W=80.0 nf=40 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1190 0 0 {name=l283 lab=ga}
C {lab_pin.sym} 280 1220 0 0 {name=l284 lab=rngb}
C {lab_pin.sym} 320 1250 0 0 {name=l285 lab=plate_ar}
C {lab_pin.sym} 320 1220 0 0 {name=l286 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 1220 0 0 {name=M713 L=0.15 W=20.0 nf=40 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 1190 0 0 {name=l287 lab=plate_ar}
C {lab_pin.sym} 430 1220 0 0 {name=l288 lab=rngb}
C {lab_pin.sym} 470 1250 0 0 {name=l289 lab=xa}
C {lab_pin.sym} 470 1220 0 0 {name=l290 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1220 0 0 {name=M714 L=0.35 W=40.0 nf=40 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1190 0 0 {name=l291 lab=xa}
C {lab_pin.sym} 580 1220 0 0 {name=l292 lab=rng}
C {lab_pin.sym} 620 1250 0 0 {name=l293 lab=plate_ar}
C {lab_pin.sym} 620 1220 0 0 {name=l294 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1220 0 0 {name=C72 model=cap_mim_m3_1 W=2.667 L=2.667 MF=40 spiceprefix=X}
C {lab_pin.sym} 1000 1190 0 0 {name=l295 lab=plate_br}
C {lab_pin.sym} 1000 1250 0 0 {name=l296 lab=xb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1150 1220 0 0 {name=M721 L=0.15 W=40.0 nf=40 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1170 1190 0 0 {name=l297 lab=plate_br}
C {lab_pin.sym} 1130 1220 0 0 {name=l298 lab=rng}
C {lab_pin.sym} 1170 1250 0 0 {name=l299 lab=gb}
C {lab_pin.sym} 1170 1220 0 0 {name=l300 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1220 0 0 {name=M722 L=0.35 W=80.0 nf=40 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 1190 0 0 {name=l301 lab=gb}
C {lab_pin.sym} 1280 1220 0 0 {name=l302 lab=rngb}
C {lab_pin.sym} 1320 1250 0 0 {name=l303 lab=plate_br}
C {lab_pin.sym} 1320 1220 0 0 {name=l304 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1450 1220 0 0 {name=M723 L=0.15 W=20.0 nf=40 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1470 1190 0 0 {name=l305 lab=plate_br}
C {lab_pin.sym} 1430 1220 0 0 {name=l306 lab=rngb}
C {lab_pin.sym} 1470 1250 0 0 {name=l307 lab=xb}
C {lab_pin.sym} 1470 1220 0 0 {name=l308 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1220 0 0 {name=M724 L=0.35 W=40.0 nf=40 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1190 0 0 {name=l309 lab=xb}
C {lab_pin.sym} 1580 1220 0 0 {name=l310 lab=rng}
C {lab_pin.sym} 1620 1250 0 0 {name=l311 lab=plate_br}
C {lab_pin.sym} 1620 1220 0 0 {name=l312 lab=vdda}
