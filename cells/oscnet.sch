v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=v1p}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=v1n}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=vg1p}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=vg1n}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=inap}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=inan}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=inbp}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=inbn}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=dump}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=dumn}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=osc_en}
C {iopin.sym} -400 -180 0 0 {name=p12 lab=ib3}
C {iopin.sym} -400 -160 0 0 {name=p13 lab=vcm}
C {iopin.sym} -400 -140 0 0 {name=p14 lab=vdda}
C {iopin.sym} -400 -120 0 0 {name=p15 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=osc_enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=osc_en}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdda}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdda}
T {mode inverter} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MIN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=osc_enb}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=osc_en}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=vssa}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=MTNP L=0.15 W=24 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=inap}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=osc_enb}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=inbp}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vssa}
T {lvt input gate: under 0.5 kohm at ss_cold, 1% of Rin half} 550 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 0 0 0 {name=MTPP L=0.35 W=48 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l13 lab=inap}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=osc_en}
C {lab_pin.sym} 800 -30 0 0 {name=l15 lab=inbp}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=MTNN L=0.15 W=24 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=inan}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=osc_enb}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=inbn}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=MTPN L=0.35 W=48 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l21 lab=inan}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=osc_en}
C {lab_pin.sym} 1320 -30 0 0 {name=l23 lab=inbn}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MDNP L=0.15 W=24 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=dump}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=osc_en}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=vcm}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vssa}
T {same as input gate} 30 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 200 0 0 {name=MDPP L=0.35 W=48 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l29 lab=dump}
C {lab_pin.sym} 240 200 0 0 {name=l30 lab=osc_enb}
C {lab_pin.sym} 280 170 0 0 {name=l31 lab=vcm}
C {lab_pin.sym} 280 200 0 0 {name=l32 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 200 0 0 {name=MDNN L=0.15 W=24 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l33 lab=dumn}
C {lab_pin.sym} 500 200 0 0 {name=l34 lab=osc_en}
C {lab_pin.sym} 540 230 0 0 {name=l35 lab=vcm}
C {lab_pin.sym} 540 200 0 0 {name=l36 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 200 0 0 {name=MDPN L=0.35 W=48 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l37 lab=dumn}
C {lab_pin.sym} 760 200 0 0 {name=l38 lab=osc_enb}
C {lab_pin.sym} 800 170 0 0 {name=l39 lab=vcm}
C {lab_pin.sym} 800 200 0 0 {name=l40 lab=vdda}
C {sky130_fd_pr/res_high_po.sym} 1040 200 0 0 {name=RQP W=0.69 L=423.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 170 0 0 {name=l41 lab=vg1p}
C {lab_pin.sym} 1040 230 0 0 {name=l42 lab=rqp}
C {lab_pin.sym} 1020 200 0 0 {name=l43 lab=vssa}
T {Rq 200k: amplitude with 2 uA} 1070 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 200 0 0 {name=RQN W=0.69 L=423.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 170 0 0 {name=l44 lab=vg1n}
C {lab_pin.sym} 1300 230 0 0 {name=l45 lab=rqn}
C {lab_pin.sym} 1280 200 0 0 {name=l46 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MQNP L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l47 lab=rqp}
C {lab_pin.sym} -20 400 0 0 {name=l48 lab=osc_en}
C {lab_pin.sym} 20 430 0 0 {name=l49 lab=v1n}
C {lab_pin.sym} 20 400 0 0 {name=l50 lab=vssa}
T {lvt: Ron under 2% of Rq at ss_cold} 30 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 400 0 0 {name=MQPP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 430 0 0 {name=l51 lab=rqp}
C {lab_pin.sym} 240 400 0 0 {name=l52 lab=osc_enb}
C {lab_pin.sym} 280 370 0 0 {name=l53 lab=v1n}
C {lab_pin.sym} 280 400 0 0 {name=l54 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 400 0 0 {name=MQNN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l55 lab=rqn}
C {lab_pin.sym} 500 400 0 0 {name=l56 lab=osc_en}
C {lab_pin.sym} 540 430 0 0 {name=l57 lab=v1p}
C {lab_pin.sym} 540 400 0 0 {name=l58 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 400 0 0 {name=MQPN L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 430 0 0 {name=l59 lab=rqn}
C {lab_pin.sym} 760 400 0 0 {name=l60 lab=osc_enb}
C {lab_pin.sym} 800 370 0 0 {name=l61 lab=v1p}
C {lab_pin.sym} 800 400 0 0 {name=l62 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 400 0 0 {name=MVNP L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l63 lab=rqp}
C {lab_pin.sym} 1020 400 0 0 {name=l64 lab=osc_enb}
C {lab_pin.sym} 1060 430 0 0 {name=l65 lab=vcm}
C {lab_pin.sym} 1060 400 0 0 {name=l66 lab=vssa}
T {converting: Rq to vcm} 1070 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 400 0 0 {name=MVPP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 430 0 0 {name=l67 lab=rqp}
C {lab_pin.sym} 1280 400 0 0 {name=l68 lab=osc_en}
C {lab_pin.sym} 1320 370 0 0 {name=l69 lab=vcm}
C {lab_pin.sym} 1320 400 0 0 {name=l70 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MVNN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l71 lab=rqn}
C {lab_pin.sym} -20 600 0 0 {name=l72 lab=osc_enb}
C {lab_pin.sym} 20 630 0 0 {name=l73 lab=vcm}
C {lab_pin.sym} 20 600 0 0 {name=l74 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 600 0 0 {name=MVPN L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 630 0 0 {name=l75 lab=rqn}
C {lab_pin.sym} 240 600 0 0 {name=l76 lab=osc_en}
C {lab_pin.sym} 280 570 0 0 {name=l77 lab=vcm}
C {lab_pin.sym} 280 600 0 0 {name=l78 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 600 0 0 {name=MGP L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l79 lab=vg1n}
C {lab_pin.sym} 500 600 0 0 {name=l80 lab=v1p}
C {lab_pin.sym} 540 630 0 0 {name=l81 lab=tail}
C {lab_pin.sym} 540 600 0 0 {name=l82 lab=vssa}
T {weak inversion: soft limit} 550 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 600 0 0 {name=MGN L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l83 lab=vg1p}
C {lab_pin.sym} 760 600 0 0 {name=l84 lab=v1n}
C {lab_pin.sym} 800 630 0 0 {name=l85 lab=tail}
C {lab_pin.sym} 800 600 0 0 {name=l86 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=MTAIL L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 570 0 0 {name=l87 lab=tail}
C {lab_pin.sym} 1020 600 0 0 {name=l88 lab=ib3}
C {lab_pin.sym} 1060 630 0 0 {name=l89 lab=tsw}
C {lab_pin.sym} 1060 600 0 0 {name=l90 lab=vssa}
T {tail 2 uA: one of five units} 1070 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=MSW L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l91 lab=tsw}
C {lab_pin.sym} 1280 600 0 0 {name=l92 lab=osc_en}
C {lab_pin.sym} 1320 630 0 0 {name=l93 lab=vssa}
C {lab_pin.sym} 1320 600 0 0 {name=l94 lab=vssa}
T {off while converting} 1330 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MREF0 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l95 lab=ib3}
C {lab_pin.sym} -20 800 0 0 {name=l96 lab=ib3}
C {lab_pin.sym} 20 830 0 0 {name=l97 lab=vssa}
C {lab_pin.sym} 20 800 0 0 {name=l98 lab=vssa}
T {bias diode, 5 units} 30 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 800 0 0 {name=MREF1 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l99 lab=ib3}
C {lab_pin.sym} 240 800 0 0 {name=l100 lab=ib3}
C {lab_pin.sym} 280 830 0 0 {name=l101 lab=vssa}
C {lab_pin.sym} 280 800 0 0 {name=l102 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 520 800 0 0 {name=MREF2 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l103 lab=ib3}
C {lab_pin.sym} 500 800 0 0 {name=l104 lab=ib3}
C {lab_pin.sym} 540 830 0 0 {name=l105 lab=vssa}
C {lab_pin.sym} 540 800 0 0 {name=l106 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 780 800 0 0 {name=MREF3 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l107 lab=ib3}
C {lab_pin.sym} 760 800 0 0 {name=l108 lab=ib3}
C {lab_pin.sym} 800 830 0 0 {name=l109 lab=vssa}
C {lab_pin.sym} 800 800 0 0 {name=l110 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=MREF4 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 770 0 0 {name=l111 lab=ib3}
C {lab_pin.sym} 1020 800 0 0 {name=l112 lab=ib3}
C {lab_pin.sym} 1060 830 0 0 {name=l113 lab=vssa}
C {lab_pin.sym} 1060 800 0 0 {name=l114 lab=vssa}
T {input shunt: in oscillator mode inap and inan go to vcm, so the open input gate's finger coupling (11 fF drawn) brings next to no input to inbp} 30 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1040 0 0 {name=MSNP L=0.15 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l201 lab=inap}
C {lab_pin.sym} -20 1040 0 0 {name=l202 lab=osc_en}
C {lab_pin.sym} 20 1070 0 0 {name=l203 lab=vcm}
C {lab_pin.sym} 20 1040 0 0 {name=l204 lab=vssa}
T {0.27 kohm at tt, 1.2 kohm at ss_cold (one op run): 1/200 to 1/46 of Rin half} 30 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1040 0 0 {name=MSPP L=0.35 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1070 0 0 {name=l205 lab=inap}
C {lab_pin.sym} 240 1040 0 0 {name=l206 lab=osc_enb}
C {lab_pin.sym} 280 1010 0 0 {name=l207 lab=vcm}
C {lab_pin.sym} 280 1040 0 0 {name=l208 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1040 0 0 {name=MSNN L=0.15 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1010 0 0 {name=l209 lab=inan}
C {lab_pin.sym} 500 1040 0 0 {name=l210 lab=osc_en}
C {lab_pin.sym} 540 1070 0 0 {name=l211 lab=vcm}
C {lab_pin.sym} 540 1040 0 0 {name=l212 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1040 0 0 {name=MSPN L=0.35 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 1070 0 0 {name=l213 lab=inan}
C {lab_pin.sym} 760 1040 0 0 {name=l214 lab=osc_enb}
C {lab_pin.sym} 800 1010 0 0 {name=l215 lab=vcm}
C {lab_pin.sym} 800 1040 0 0 {name=l216 lab=vdda}
