v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -1000 0 0 {name=p1 lab=clk}
C {ipin.sym} -800 -980 0 0 {name=p2 lab=cmpp}
C {ipin.sym} -800 -960 0 0 {name=p3 lab=cmpn}
C {ipin.sym} -800 -940 0 0 {name=p4 lab=osc_en}
C {ipin.sym} -800 -920 0 0 {name=p5 lab=code0}
C {ipin.sym} -800 -900 0 0 {name=p6 lab=code1}
C {ipin.sym} -800 -880 0 0 {name=p7 lab=code2}
C {ipin.sym} -800 -860 0 0 {name=p8 lab=code3}
C {ipin.sym} -800 -840 0 0 {name=p9 lab=code4}
C {ipin.sym} -800 -820 0 0 {name=p10 lab=code5}
C {ipin.sym} -800 -800 0 0 {name=p11 lab=code6}
C {ipin.sym} -800 -780 0 0 {name=p12 lab=order4}
C {ipin.sym} -800 -760 0 0 {name=p13 lab=pd}
C {ipin.sym} -800 -740 0 0 {name=p14 lab=osc_en2}
C {ipin.sym} -800 -720 0 0 {name=p15 lab=code2_0}
C {ipin.sym} -800 -700 0 0 {name=p16 lab=code2_1}
C {ipin.sym} -800 -680 0 0 {name=p17 lab=code2_2}
C {ipin.sym} -800 -660 0 0 {name=p18 lab=code2_3}
C {ipin.sym} -800 -640 0 0 {name=p19 lab=code2_4}
C {ipin.sym} -800 -620 0 0 {name=p20 lab=code2_5}
C {ipin.sym} -800 -600 0 0 {name=p21 lab=code2_6}
C {opin.sym} -800 -580 0 0 {name=p22 lab=clkc}
C {opin.sym} -800 -560 0 0 {name=p23 lab=dout}
C {opin.sym} -800 -540 0 0 {name=p24 lab=dacp}
C {opin.sym} -800 -520 0 0 {name=p25 lab=dacn}
C {opin.sym} -800 -500 0 0 {name=p26 lab=dirp}
C {opin.sym} -800 -480 0 0 {name=p27 lab=dirn}
C {opin.sym} -800 -460 0 0 {name=p28 lab=b1_0}
C {opin.sym} -800 -440 0 0 {name=p29 lab=b1_1}
C {opin.sym} -800 -420 0 0 {name=p30 lab=b1_2}
C {opin.sym} -800 -400 0 0 {name=p31 lab=b1_3}
C {opin.sym} -800 -380 0 0 {name=p32 lab=b1_4}
C {opin.sym} -800 -360 0 0 {name=p33 lab=b1_5}
C {opin.sym} -800 -340 0 0 {name=p34 lab=b2_0}
C {opin.sym} -800 -320 0 0 {name=p35 lab=b2_1}
C {opin.sym} -800 -300 0 0 {name=p36 lab=b2_2}
C {opin.sym} -800 -280 0 0 {name=p37 lab=b2_3}
C {opin.sym} -800 -260 0 0 {name=p38 lab=b2_4}
C {opin.sym} -800 -240 0 0 {name=p39 lab=b2_5}
C {opin.sym} -800 -220 0 0 {name=p40 lab=osc1}
C {opin.sym} -800 -200 0 0 {name=p41 lab=osc2}
C {opin.sym} -800 -180 0 0 {name=p42 lab=off1}
C {opin.sym} -800 -160 0 0 {name=p43 lab=off2}
C {opin.sym} -800 -140 0 0 {name=p44 lab=link_on}
C {opin.sym} -800 -120 0 0 {name=p45 lab=onb}
C {opin.sym} -800 -100 0 0 {name=p46 lab=onc}
C {opin.sym} -800 -80 0 0 {name=p47 lab=b3_0}
C {opin.sym} -800 -60 0 0 {name=p48 lab=b3_1}
C {opin.sym} -800 -40 0 0 {name=p49 lab=b3_2}
C {opin.sym} -800 -20 0 0 {name=p50 lab=b3_3}
C {opin.sym} -800 0 0 0 {name=p51 lab=b3_4}
C {opin.sym} -800 20 0 0 {name=p52 lab=b3_5}
C {opin.sym} -800 40 0 0 {name=p53 lab=b4_0}
C {opin.sym} -800 60 0 0 {name=p54 lab=b4_1}
C {opin.sym} -800 80 0 0 {name=p55 lab=b4_2}
C {opin.sym} -800 100 0 0 {name=p56 lab=b4_3}
C {opin.sym} -800 120 0 0 {name=p57 lab=b4_4}
C {opin.sym} -800 140 0 0 {name=p58 lab=b4_5}
C {iopin.sym} -800 160 0 0 {name=p59 lab=vddd}
C {iopin.sym} -800 180 0 0 {name=p60 lab=vssd}
T {clocks} 0 -900 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_2.sym} 0 -800 0 0 {name=xclkc VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 -820 0 0 {name=l201 lab=clk}
C {lab_pin.sym} -60 -780 0 0 {name=l202 lab=pdb}
C {lab_pin.sym} 60 -800 0 0 {name=l203 lab=clkc}
T {comparator clock, about 15 fF; held low in power-down} -60 -870 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_4.sym} 0 -680 0 0 {name=xclkn VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 -700 0 0 {name=l204 lab=pd}
C {lab_pin.sym} -60 -660 0 0 {name=l205 lab=clk}
C {lab_pin.sym} 60 -680 0 0 {name=l206 lab=clkn}
T {four flip-flop clocks, held low in power-down: x4, near the inverter's rise} -60 -750 0 0 0.2 0.2 {}
T {decision pipeline, captured on the falling edge} 300 -900 0 0 0.2 0.2 {}
T {each side has its own flip-flops, so dacp and dacn switch through equal paths} 300 -880 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 400 -800 0 0 {name=xf1p VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 310 -810 0 0 {name=l36 lab=clkn}
C {lab_pin.sym} 310 -790 0 0 {name=l37 lab=cmpp}
C {lab_pin.sym} 490 -810 0 0 {name=l38 lab=f1p}
C {sky130_stdcells/dfxtp_1.sym} 400 -680 0 0 {name=xf1n VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 310 -690 0 0 {name=l39 lab=clkn}
C {lab_pin.sym} 310 -670 0 0 {name=l40 lab=cmpn}
C {lab_pin.sym} 490 -690 0 0 {name=l41 lab=f1n}
C {sky130_stdcells/dfxtp_1.sym} 700 -800 0 0 {name=xf2p VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 610 -810 0 0 {name=l42 lab=clkn}
C {lab_pin.sym} 610 -790 0 0 {name=l43 lab=f1p}
C {lab_pin.sym} 790 -810 0 0 {name=l44 lab=f2p}
C {sky130_stdcells/dfxtp_1.sym} 700 -680 0 0 {name=xf2n VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 610 -690 0 0 {name=l45 lab=clkn}
C {lab_pin.sym} 610 -670 0 0 {name=l46 lab=f1n}
C {lab_pin.sym} 790 -690 0 0 {name=l47 lab=f2n}
C {sky130_stdcells/buf_2.sym} 1000 -1000 0 0 {name=xdout VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 -1000 0 0 {name=l48 lab=f2p}
C {lab_pin.sym} 1040 -1000 0 0 {name=l49 lab=dout}
T {keeps the pin load off f2p} 940 -1050 0 0 0.2 0.2 {}
T {dac gating, one gate after the flip-flop} 1000 -880 0 0 0.2 0.2 {}
T {data on input a2, whose pull-up is nearest the output; pdb on b1 sets every side low in power-down} 1000 -860 0 0 0.2 0.2 {}
T {osc1 freezes both dacs during either trim} 1000 -840 0 0 0.2 0.2 {}
C {sky130_stdcells/o21ai_2.sym} 1100 -760 0 0 {name=xdacp VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1020 -800 0 0 {name=l207 lab=osc1}
C {lab_pin.sym} 1020 -760 0 0 {name=l208 lab=f2n}
C {lab_pin.sym} 1020 -720 0 0 {name=l209 lab=pdb}
C {lab_pin.sym} 1180 -760 0 0 {name=l210 lab=dacp}
T {feedback dac inverters, about 50 fF} 1040 -810 0 0 0.2 0.2 {}
C {sky130_stdcells/o21ai_2.sym} 1100 -640 0 0 {name=xdacn VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1020 -680 0 0 {name=l211 lab=osc1}
C {lab_pin.sym} 1020 -640 0 0 {name=l212 lab=f2p}
C {lab_pin.sym} 1020 -600 0 0 {name=l213 lab=pdb}
C {lab_pin.sym} 1180 -640 0 0 {name=l214 lab=dacn}
C {sky130_stdcells/o21ai_2.sym} 1100 -520 0 0 {name=xdirp VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1020 -560 0 0 {name=l215 lab=osc1}
C {lab_pin.sym} 1020 -520 0 0 {name=l216 lab=f2n}
C {lab_pin.sym} 1020 -480 0 0 {name=l217 lab=pdb}
C {lab_pin.sym} 1180 -520 0 0 {name=l218 lab=dirp}
T {direct dac inverters, about 30 fF} 1040 -570 0 0 0.2 0.2 {}
C {sky130_stdcells/o21ai_2.sym} 1100 -400 0 0 {name=xdirn VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1020 -440 0 0 {name=l219 lab=osc1}
C {lab_pin.sym} 1020 -400 0 0 {name=l220 lab=f2p}
C {lab_pin.sym} 1020 -360 0 0 {name=l221 lab=pdb}
C {lab_pin.sym} 1180 -400 0 0 {name=l222 lab=dirn}
T {bank 2 takes code >> 1} 0 -300 0 0 0.2 0.2 {}
T {static code, minimum drive} 0 -280 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 100 -240 0 0 {name=xb2_0 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 60 -240 0 0 {name=l62 lab=code1}
C {lab_pin.sym} 140 -240 0 0 {name=l63 lab=b2_0}
C {sky130_stdcells/buf_1.sym} 100 -160 0 0 {name=xb2_1 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 60 -160 0 0 {name=l64 lab=code2}
C {lab_pin.sym} 140 -160 0 0 {name=l65 lab=b2_1}
C {sky130_stdcells/buf_1.sym} 100 -80 0 0 {name=xb2_2 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 60 -80 0 0 {name=l66 lab=code3}
C {lab_pin.sym} 140 -80 0 0 {name=l67 lab=b2_2}
C {sky130_stdcells/buf_1.sym} 100 0 0 0 {name=xb2_3 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 60 0 0 0 {name=l68 lab=code4}
C {lab_pin.sym} 140 0 0 0 {name=l69 lab=b2_3}
C {sky130_stdcells/buf_1.sym} 100 80 0 0 {name=xb2_4 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 60 80 0 0 {name=l70 lab=code5}
C {lab_pin.sym} 140 80 0 0 {name=l71 lab=b2_4}
C {sky130_stdcells/buf_1.sym} 100 160 0 0 {name=xb2_5 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 60 160 0 0 {name=l72 lab=code6}
C {lab_pin.sym} 140 160 0 0 {name=l73 lab=b2_5}
T {bank 1 takes (code + 1) >> 1, held at 63 for code 127} 400 -300 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 400 -240 0 0 {name=xcarry1 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 340 -260 0 0 {name=l74 lab=code0}
C {lab_pin.sym} 340 -220 0 0 {name=l75 lab=code1}
C {lab_pin.sym} 460 -240 0 0 {name=l76 lab=carry1}
C {sky130_stdcells/and2_1.sym} 400 -120 0 0 {name=xcarry2 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 340 -140 0 0 {name=l77 lab=carry1}
C {lab_pin.sym} 340 -100 0 0 {name=l78 lab=code2}
C {lab_pin.sym} 460 -120 0 0 {name=l79 lab=carry2}
C {sky130_stdcells/and2_1.sym} 400 0 0 0 {name=xcarry3 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 340 -20 0 0 {name=l80 lab=carry2}
C {lab_pin.sym} 340 20 0 0 {name=l81 lab=code3}
C {lab_pin.sym} 460 0 0 0 {name=l82 lab=carry3}
C {sky130_stdcells/and2_1.sym} 400 120 0 0 {name=xcarry4 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 340 100 0 0 {name=l83 lab=carry3}
C {lab_pin.sym} 340 140 0 0 {name=l84 lab=code4}
C {lab_pin.sym} 460 120 0 0 {name=l85 lab=carry4}
C {sky130_stdcells/and2_1.sym} 400 240 0 0 {name=xcarry5 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 340 220 0 0 {name=l86 lab=carry4}
C {lab_pin.sym} 340 260 0 0 {name=l87 lab=code5}
C {lab_pin.sym} 460 240 0 0 {name=l88 lab=carry5}
C {sky130_stdcells/and2_1.sym} 400 360 0 0 {name=xcarry6 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 340 340 0 0 {name=l89 lab=carry5}
C {lab_pin.sym} 340 380 0 0 {name=l90 lab=code6}
C {lab_pin.sym} 460 360 0 0 {name=l91 lab=carry6}
C {sky130_stdcells/xor2_1.sym} 700 -240 0 0 {name=xsum0 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 640 -260 0 0 {name=l92 lab=code1}
C {lab_pin.sym} 640 -220 0 0 {name=l93 lab=code0}
C {lab_pin.sym} 760 -240 0 0 {name=l94 lab=sum0}
C {sky130_stdcells/or2_1.sym} 1000 -240 0 0 {name=xb1_0 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 -260 0 0 {name=l95 lab=sum0}
C {lab_pin.sym} 940 -220 0 0 {name=l96 lab=carry6}
C {lab_pin.sym} 1060 -240 0 0 {name=l97 lab=b1_0}
C {sky130_stdcells/xor2_1.sym} 700 -120 0 0 {name=xsum1 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 640 -140 0 0 {name=l98 lab=code2}
C {lab_pin.sym} 640 -100 0 0 {name=l99 lab=carry1}
C {lab_pin.sym} 760 -120 0 0 {name=l100 lab=sum1}
C {sky130_stdcells/or2_1.sym} 1000 -120 0 0 {name=xb1_1 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 -140 0 0 {name=l101 lab=sum1}
C {lab_pin.sym} 940 -100 0 0 {name=l102 lab=carry6}
C {lab_pin.sym} 1060 -120 0 0 {name=l103 lab=b1_1}
C {sky130_stdcells/xor2_1.sym} 700 0 0 0 {name=xsum2 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 640 -20 0 0 {name=l104 lab=code3}
C {lab_pin.sym} 640 20 0 0 {name=l105 lab=carry2}
C {lab_pin.sym} 760 0 0 0 {name=l106 lab=sum2}
C {sky130_stdcells/or2_1.sym} 1000 0 0 0 {name=xb1_2 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 -20 0 0 {name=l107 lab=sum2}
C {lab_pin.sym} 940 20 0 0 {name=l108 lab=carry6}
C {lab_pin.sym} 1060 0 0 0 {name=l109 lab=b1_2}
C {sky130_stdcells/xor2_1.sym} 700 120 0 0 {name=xsum3 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 640 100 0 0 {name=l110 lab=code4}
C {lab_pin.sym} 640 140 0 0 {name=l111 lab=carry3}
C {lab_pin.sym} 760 120 0 0 {name=l112 lab=sum3}
C {sky130_stdcells/or2_1.sym} 1000 120 0 0 {name=xb1_3 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 100 0 0 {name=l113 lab=sum3}
C {lab_pin.sym} 940 140 0 0 {name=l114 lab=carry6}
C {lab_pin.sym} 1060 120 0 0 {name=l115 lab=b1_3}
C {sky130_stdcells/xor2_1.sym} 700 240 0 0 {name=xsum4 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 640 220 0 0 {name=l116 lab=code5}
C {lab_pin.sym} 640 260 0 0 {name=l117 lab=carry4}
C {lab_pin.sym} 760 240 0 0 {name=l118 lab=sum4}
C {sky130_stdcells/or2_1.sym} 1000 240 0 0 {name=xb1_4 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 220 0 0 {name=l119 lab=sum4}
C {lab_pin.sym} 940 260 0 0 {name=l120 lab=carry6}
C {lab_pin.sym} 1060 240 0 0 {name=l121 lab=b1_4}
C {sky130_stdcells/xor2_1.sym} 700 360 0 0 {name=xsum5 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 640 340 0 0 {name=l122 lab=code6}
C {lab_pin.sym} 640 380 0 0 {name=l123 lab=carry5}
C {lab_pin.sym} 760 360 0 0 {name=l124 lab=sum5}
C {sky130_stdcells/or2_1.sym} 1000 360 0 0 {name=xb1_5 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 340 0 0 {name=l125 lab=sum5}
C {lab_pin.sym} 940 380 0 0 {name=l126 lab=carry6}
C {lab_pin.sym} 1060 360 0 0 {name=l127 lab=b1_5}
T {mode and power-down decode, static: minimum drive} 1400 -1100 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1500 -1000 0 0 {name=xpdb VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1460 -1000 0 0 {name=l223 lab=pd}
C {lab_pin.sym} 1540 -1000 0 0 {name=l224 lab=pdb}
C {sky130_stdcells/and2_1.sym} 1500 -900 0 0 {name=xosc2 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1440 -920 0 0 {name=l225 lab=osc_en2}
C {lab_pin.sym} 1440 -880 0 0 {name=l226 lab=order4}
C {lab_pin.sym} 1560 -900 0 0 {name=l227 lab=osc2}
C {sky130_stdcells/or2_1.sym} 1500 -800 0 0 {name=xosc1 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1440 -820 0 0 {name=l228 lab=osc_en}
C {lab_pin.sym} 1440 -780 0 0 {name=l229 lab=osc2}
C {lab_pin.sym} 1560 -800 0 0 {name=l230 lab=osc1}
T {osc1 opens res1's gates and freezes both dacs in either trim; off1 stops res1 in res2's} 1650 -810 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 1500 -700 0 0 {name=xoff1 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1460 -700 0 0 {name=l231 lab=osc2}
C {lab_pin.sym} 1540 -700 0 0 {name=l232 lab=off1}
C {sky130_stdcells/or2b_1.sym} 1500 -600 0 0 {name=xoff2 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1440 -620 0 0 {name=l233 lab=osc_en}
C {lab_pin.sym} 1440 -580 0 0 {name=l234 lab=order4}
C {lab_pin.sym} 1560 -600 0 0 {name=l235 lab=off2}
T {res2 down in mode 2 and in res1's trim} 1650 -610 0 0 0.2 0.2 {}
C {sky130_stdcells/nor4b_1.sym} 1500 -460 0 0 {name=xlink VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1440 -520 0 0 {name=l236 lab=osc_en}
C {lab_pin.sym} 1440 -480 0 0 {name=l237 lab=osc_en2}
C {lab_pin.sym} 1440 -440 0 0 {name=l238 lab=pd}
C {lab_pin.sym} 1440 -400 0 0 {name=l239 lab=order4}
C {lab_pin.sym} 1560 -460 0 0 {name=l240 lab=link_on}
C {sky130_stdcells/nor4b_1.sym} 1500 -300 0 0 {name=xonb VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1440 -360 0 0 {name=l241 lab=osc_en}
C {lab_pin.sym} 1440 -320 0 0 {name=l242 lab=osc_en2}
C {lab_pin.sym} 1440 -280 0 0 {name=l243 lab=pd}
C {lab_pin.sym} 1440 -240 0 0 {name=l244 lab=order4}
C {lab_pin.sym} 1560 -300 0 0 {name=l245 lab=onb}
C {sky130_stdcells/nor3b_1.sym} 1500 -160 0 0 {name=xonc VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1440 -200 0 0 {name=l246 lab=osc_en}
C {lab_pin.sym} 1440 -160 0 0 {name=l247 lab=pd}
C {lab_pin.sym} 1440 -120 0 0 {name=l248 lab=order4}
C {lab_pin.sym} 1560 -160 0 0 {name=l249 lab=onc}
T {rc stays on in res2's trim: the comparator counts res2} 1650 -170 0 0 0.2 0.2 {}
T {res2: bank 4 takes code2 >> 1} 0 500 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 100 560 0 0 {name=xb4_0 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 60 560 0 0 {name=l250 lab=code2_1}
C {lab_pin.sym} 140 560 0 0 {name=l251 lab=b4_0}
C {sky130_stdcells/buf_1.sym} 100 640 0 0 {name=xb4_1 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 60 640 0 0 {name=l252 lab=code2_2}
C {lab_pin.sym} 140 640 0 0 {name=l253 lab=b4_1}
C {sky130_stdcells/buf_1.sym} 100 720 0 0 {name=xb4_2 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 60 720 0 0 {name=l254 lab=code2_3}
C {lab_pin.sym} 140 720 0 0 {name=l255 lab=b4_2}
C {sky130_stdcells/buf_1.sym} 100 800 0 0 {name=xb4_3 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 60 800 0 0 {name=l256 lab=code2_4}
C {lab_pin.sym} 140 800 0 0 {name=l257 lab=b4_3}
C {sky130_stdcells/buf_1.sym} 100 880 0 0 {name=xb4_4 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 60 880 0 0 {name=l258 lab=code2_5}
C {lab_pin.sym} 140 880 0 0 {name=l259 lab=b4_4}
C {sky130_stdcells/buf_1.sym} 100 960 0 0 {name=xb4_5 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 60 960 0 0 {name=l260 lab=code2_6}
C {lab_pin.sym} 140 960 0 0 {name=l261 lab=b4_5}
T {res2: bank 3 takes (code2 + 1) >> 1, held at 63 for code2 127} 400 500 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 400 560 0 0 {name=xc3_1 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 340 540 0 0 {name=l262 lab=code2_0}
C {lab_pin.sym} 340 580 0 0 {name=l263 lab=code2_1}
C {lab_pin.sym} 460 560 0 0 {name=l264 lab=c3_1}
C {sky130_stdcells/and2_1.sym} 400 680 0 0 {name=xc3_2 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 340 660 0 0 {name=l265 lab=c3_1}
C {lab_pin.sym} 340 700 0 0 {name=l266 lab=code2_2}
C {lab_pin.sym} 460 680 0 0 {name=l267 lab=c3_2}
C {sky130_stdcells/and2_1.sym} 400 800 0 0 {name=xc3_3 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 340 780 0 0 {name=l268 lab=c3_2}
C {lab_pin.sym} 340 820 0 0 {name=l269 lab=code2_3}
C {lab_pin.sym} 460 800 0 0 {name=l270 lab=c3_3}
C {sky130_stdcells/and2_1.sym} 400 920 0 0 {name=xc3_4 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 340 900 0 0 {name=l271 lab=c3_3}
C {lab_pin.sym} 340 940 0 0 {name=l272 lab=code2_4}
C {lab_pin.sym} 460 920 0 0 {name=l273 lab=c3_4}
C {sky130_stdcells/and2_1.sym} 400 1040 0 0 {name=xc3_5 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 340 1020 0 0 {name=l274 lab=c3_4}
C {lab_pin.sym} 340 1060 0 0 {name=l275 lab=code2_5}
C {lab_pin.sym} 460 1040 0 0 {name=l276 lab=c3_5}
C {sky130_stdcells/and2_1.sym} 400 1160 0 0 {name=xc3_6 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 340 1140 0 0 {name=l277 lab=c3_5}
C {lab_pin.sym} 340 1180 0 0 {name=l278 lab=code2_6}
C {lab_pin.sym} 460 1160 0 0 {name=l279 lab=c3_6}
C {sky130_stdcells/xor2_1.sym} 700 560 0 0 {name=xs3_0 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 640 540 0 0 {name=l280 lab=code2_1}
C {lab_pin.sym} 640 580 0 0 {name=l281 lab=code2_0}
C {lab_pin.sym} 760 560 0 0 {name=l282 lab=s3_0}
C {sky130_stdcells/or2_1.sym} 1000 560 0 0 {name=xb3_0 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 540 0 0 {name=l283 lab=s3_0}
C {lab_pin.sym} 940 580 0 0 {name=l284 lab=c3_6}
C {lab_pin.sym} 1060 560 0 0 {name=l285 lab=b3_0}
C {sky130_stdcells/xor2_1.sym} 700 680 0 0 {name=xs3_1 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 640 660 0 0 {name=l286 lab=code2_2}
C {lab_pin.sym} 640 700 0 0 {name=l287 lab=c3_1}
C {lab_pin.sym} 760 680 0 0 {name=l288 lab=s3_1}
C {sky130_stdcells/or2_1.sym} 1000 680 0 0 {name=xb3_1 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 660 0 0 {name=l289 lab=s3_1}
C {lab_pin.sym} 940 700 0 0 {name=l290 lab=c3_6}
C {lab_pin.sym} 1060 680 0 0 {name=l291 lab=b3_1}
C {sky130_stdcells/xor2_1.sym} 700 800 0 0 {name=xs3_2 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 640 780 0 0 {name=l292 lab=code2_3}
C {lab_pin.sym} 640 820 0 0 {name=l293 lab=c3_2}
C {lab_pin.sym} 760 800 0 0 {name=l294 lab=s3_2}
C {sky130_stdcells/or2_1.sym} 1000 800 0 0 {name=xb3_2 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 780 0 0 {name=l295 lab=s3_2}
C {lab_pin.sym} 940 820 0 0 {name=l296 lab=c3_6}
C {lab_pin.sym} 1060 800 0 0 {name=l297 lab=b3_2}
C {sky130_stdcells/xor2_1.sym} 700 920 0 0 {name=xs3_3 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 640 900 0 0 {name=l298 lab=code2_4}
C {lab_pin.sym} 640 940 0 0 {name=l299 lab=c3_3}
C {lab_pin.sym} 760 920 0 0 {name=l300 lab=s3_3}
C {sky130_stdcells/or2_1.sym} 1000 920 0 0 {name=xb3_3 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 900 0 0 {name=l301 lab=s3_3}
C {lab_pin.sym} 940 940 0 0 {name=l302 lab=c3_6}
C {lab_pin.sym} 1060 920 0 0 {name=l303 lab=b3_3}
C {sky130_stdcells/xor2_1.sym} 700 1040 0 0 {name=xs3_4 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 640 1020 0 0 {name=l304 lab=code2_5}
C {lab_pin.sym} 640 1060 0 0 {name=l305 lab=c3_4}
C {lab_pin.sym} 760 1040 0 0 {name=l306 lab=s3_4}
C {sky130_stdcells/or2_1.sym} 1000 1040 0 0 {name=xb3_4 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 1020 0 0 {name=l307 lab=s3_4}
C {lab_pin.sym} 940 1060 0 0 {name=l308 lab=c3_6}
C {lab_pin.sym} 1060 1040 0 0 {name=l309 lab=b3_4}
C {sky130_stdcells/xor2_1.sym} 700 1160 0 0 {name=xs3_5 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 640 1140 0 0 {name=l310 lab=code2_6}
C {lab_pin.sym} 640 1180 0 0 {name=l311 lab=c3_5}
C {lab_pin.sym} 760 1160 0 0 {name=l312 lab=s3_5}
C {sky130_stdcells/or2_1.sym} 1000 1160 0 0 {name=xb3_5 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 1140 0 0 {name=l313 lab=s3_5}
C {lab_pin.sym} 940 1180 0 0 {name=l314 lab=c3_6}
C {lab_pin.sym} 1060 1160 0 0 {name=l315 lab=b3_5}
