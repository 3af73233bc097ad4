v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -600 0 0 {name=p1 lab=v2p}
C {ipin.sym} -800 -580 0 0 {name=p2 lab=v2n}
C {ipin.sym} -800 -560 0 0 {name=p3 lab=v3p}
C {ipin.sym} -800 -540 0 0 {name=p4 lab=v3n}
C {iopin.sym} -800 -520 0 0 {name=p5 lab=sump}
C {iopin.sym} -800 -500 0 0 {name=p6 lab=sumn}
C {ipin.sym} -800 -480 0 0 {name=p7 lab=onb}
C {ipin.sym} -800 -460 0 0 {name=p8 lab=onc}
C {iopin.sym} -800 -440 0 0 {name=p9 lab=vdda}
C {iopin.sym} -800 -420 0 0 {name=p10 lab=vssa}
T {the summer unit, 6.25 kohm: rb 80 and rc 12 units realise the fourth-order loop with ra 8 and rd 57} -800 -420 0 0 0.2 0.2 {}
T {rb crossed from v2, rc straight from v3} -800 -400 0 0 0.2 0.2 {}
T {each chain is one instance array of separate units, so every unit draws its own mismatch} -800 -380 0 0 0.2 0.2 {}
T {switches at the sum side: open, a branch leaves only its gates off capacitance on the sum} -800 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MBP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=onbb}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=onb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MBN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=onbb}
C {lab_pin.sym} 280 30 0 0 {name=l6 lab=vssa}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=onb}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vssa}
T {enable inverters} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MCP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l9 lab=oncb}
C {lab_pin.sym} 20 170 0 0 {name=l10 lab=vdda}
C {lab_pin.sym} -20 200 0 0 {name=l11 lab=onc}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=MCN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l13 lab=oncb}
C {lab_pin.sym} 280 230 0 0 {name=l14 lab=vssa}
C {lab_pin.sym} 240 200 0 0 {name=l15 lab=onc}
C {lab_pin.sym} 280 200 0 0 {name=l16 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 520 0 0 0 {name=RB1[1:80] W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 -30 0 0 {name=l17 lab=v2n,rb_p[1:79]}
C {lab_pin.sym} 520 30 0 0 {name=l18 lab=rb_p[1:79],bp}
C {lab_pin.sym} 500 0 0 0 {name=l19 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 780 0 0 0 {name=RB2[1:80] W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 -30 0 0 {name=l20 lab=v2p,rb_n[1:79]}
C {lab_pin.sym} 780 30 0 0 {name=l21 lab=rb_n[1:79],bn}
C {lab_pin.sym} 760 0 0 0 {name=l22 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 520 200 0 0 {name=RC1[1:12] W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 170 0 0 {name=l23 lab=v3p,rc_p[1:11]}
C {lab_pin.sym} 520 230 0 0 {name=l24 lab=rc_p[1:11],cp}
C {lab_pin.sym} 500 200 0 0 {name=l25 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 780 200 0 0 {name=RC2[1:12] W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 170 0 0 {name=l26 lab=v3n,rc_n[1:11]}
C {lab_pin.sym} 780 230 0 0 {name=l27 lab=rc_n[1:11],cn}
C {lab_pin.sym} 760 200 0 0 {name=l28 lab=vssa}
T {rb switch: 500 kohm branch, minimum gates (lvt pmos 0.35 long at least)} 1000 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=MSBNP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l29 lab=bp}
C {lab_pin.sym} 1060 30 0 0 {name=l30 lab=sump}
C {lab_pin.sym} 1020 0 0 0 {name=l31 lab=onb}
C {lab_pin.sym} 1060 0 0 0 {name=l32 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=MSBPP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l33 lab=bp}
C {lab_pin.sym} 1320 -30 0 0 {name=l34 lab=sump}
C {lab_pin.sym} 1280 0 0 0 {name=l35 lab=onbb}
C {lab_pin.sym} 1320 0 0 0 {name=l36 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 0 0 0 {name=MSBNN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l37 lab=bn}
C {lab_pin.sym} 1580 30 0 0 {name=l38 lab=sumn}
C {lab_pin.sym} 1540 0 0 0 {name=l39 lab=onb}
C {lab_pin.sym} 1580 0 0 0 {name=l40 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 0 0 0 {name=MSBPN L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 30 0 0 {name=l41 lab=bn}
C {lab_pin.sym} 1840 -30 0 0 {name=l42 lab=sumn}
C {lab_pin.sym} 1800 0 0 0 {name=l43 lab=onbb}
C {lab_pin.sym} 1840 0 0 0 {name=l44 lab=vdda}
T {rc switch: under 1 kohm at ss_cold, about 1% of rc} 1000 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 200 0 0 {name=MSCNP L=0.15 W=12 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l45 lab=cp}
C {lab_pin.sym} 1060 230 0 0 {name=l46 lab=sump}
C {lab_pin.sym} 1020 200 0 0 {name=l47 lab=onc}
C {lab_pin.sym} 1060 200 0 0 {name=l48 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 200 0 0 {name=MSCPP L=0.35 W=24 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=l49 lab=cp}
C {lab_pin.sym} 1320 170 0 0 {name=l50 lab=sump}
C {lab_pin.sym} 1280 200 0 0 {name=l51 lab=oncb}
C {lab_pin.sym} 1320 200 0 0 {name=l52 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 200 0 0 {name=MSCNN L=0.15 W=12 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 170 0 0 {name=l53 lab=cn}
C {lab_pin.sym} 1580 230 0 0 {name=l54 lab=sumn}
C {lab_pin.sym} 1540 200 0 0 {name=l55 lab=onc}
C {lab_pin.sym} 1580 200 0 0 {name=l56 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 200 0 0 {name=MSCPN L=0.35 W=24 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 230 0 0 {name=l57 lab=cn}
C {lab_pin.sym} 1840 170 0 0 {name=l58 lab=sumn}
C {lab_pin.sym} 1800 200 0 0 {name=l59 lab=oncb}
C {lab_pin.sym} 1840 200 0 0 {name=l60 lab=vdda}
