v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -800 0 0 {name=p1 lab=clk}
C {ipin.sym} -800 -780 0 0 {name=p2 lab=cmpp}
C {ipin.sym} -800 -760 0 0 {name=p3 lab=cmpn}
C {ipin.sym} -800 -740 0 0 {name=p4 lab=osc_en}
C {ipin.sym} -800 -720 0 0 {name=p5 lab=code0}
C {ipin.sym} -800 -700 0 0 {name=p6 lab=code1}
C {ipin.sym} -800 -680 0 0 {name=p7 lab=code2}
C {ipin.sym} -800 -660 0 0 {name=p8 lab=code3}
C {ipin.sym} -800 -640 0 0 {name=p9 lab=code4}
C {ipin.sym} -800 -620 0 0 {name=p10 lab=code5}
C {ipin.sym} -800 -600 0 0 {name=p11 lab=code6}
C {opin.sym} -800 -580 0 0 {name=p12 lab=clkc}
C {opin.sym} -800 -560 0 0 {name=p13 lab=dout}
C {opin.sym} -800 -540 0 0 {name=p14 lab=dacp}
C {opin.sym} -800 -520 0 0 {name=p15 lab=dacn}
C {opin.sym} -800 -500 0 0 {name=p16 lab=dirp}
C {opin.sym} -800 -480 0 0 {name=p17 lab=dirn}
C {opin.sym} -800 -460 0 0 {name=p18 lab=b1_0}
C {opin.sym} -800 -440 0 0 {name=p19 lab=b1_1}
C {opin.sym} -800 -420 0 0 {name=p20 lab=b1_2}
C {opin.sym} -800 -400 0 0 {name=p21 lab=b1_3}
C {opin.sym} -800 -380 0 0 {name=p22 lab=b1_4}
C {opin.sym} -800 -360 0 0 {name=p23 lab=b1_5}
C {opin.sym} -800 -340 0 0 {name=p24 lab=b2_0}
C {opin.sym} -800 -320 0 0 {name=p25 lab=b2_1}
C {opin.sym} -800 -300 0 0 {name=p26 lab=b2_2}
C {opin.sym} -800 -280 0 0 {name=p27 lab=b2_3}
C {opin.sym} -800 -260 0 0 {name=p28 lab=b2_4}
C {opin.sym} -800 -240 0 0 {name=p29 lab=b2_5}
C {iopin.sym} -800 -220 0 0 {name=p30 lab=vddd}
C {iopin.sym} -800 -200 0 0 {name=p31 lab=vssd}
T {clocks} 0 -900 0 0 0.2 0.2 {}
C {sky130_stdcells/clkbuf_2.sym} 0 -800 0 0 {name=xclkc VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 -800 0 0 {name=l32 lab=clk}
C {lab_pin.sym} 40 -800 0 0 {name=l33 lab=clkc}
T {comparator clock, about 15 fF} -60 -850 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_2.sym} 0 -680 0 0 {name=xclkn VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 -680 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 40 -680 0 0 {name=l35 lab=clkn}
T {four flip-flop clocks} -60 -730 0 0 0.2 0.2 {}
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
T {data on input b, whose pull-up is nearest the output} 1000 -860 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_2.sym} 1100 -760 0 0 {name=xdacp VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1040 -780 0 0 {name=l50 lab=osc_en}
C {lab_pin.sym} 1040 -740 0 0 {name=l51 lab=f2n}
C {lab_pin.sym} 1160 -760 0 0 {name=l52 lab=dacp}
T {feedback dac inverters, about 50 fF} 1040 -810 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_2.sym} 1100 -640 0 0 {name=xdacn VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1040 -660 0 0 {name=l53 lab=osc_en}
C {lab_pin.sym} 1040 -620 0 0 {name=l54 lab=f2p}
C {lab_pin.sym} 1160 -640 0 0 {name=l55 lab=dacn}
C {sky130_stdcells/nor2_2.sym} 1100 -520 0 0 {name=xdirp VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1040 -540 0 0 {name=l56 lab=osc_en}
C {lab_pin.sym} 1040 -500 0 0 {name=l57 lab=f2n}
C {lab_pin.sym} 1160 -520 0 0 {name=l58 lab=dirp}
T {direct dac inverters, about 30 fF} 1040 -570 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_2.sym} 1100 -400 0 0 {name=xdirn VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1040 -420 0 0 {name=l59 lab=osc_en}
C {lab_pin.sym} 1040 -380 0 0 {name=l60 lab=f2p}
C {lab_pin.sym} 1160 -400 0 0 {name=l61 lab=dirn}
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
