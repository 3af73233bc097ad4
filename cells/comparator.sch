v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -380 0 0 {name=p2 lab=inn}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=clk}
C {opin.sym} -600 -340 0 0 {name=p4 lab=outp}
C {opin.sym} -600 -320 0 0 {name=p5 lab=outn}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=vddd}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=vssd}
T {strongarm latch} 0 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=Mtail L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l8 lab=tail}
C {lab_pin.sym} 180 300 0 0 {name=l9 lab=clk}
C {lab_pin.sym} 220 330 0 0 {name=l10 lab=vssd}
C {lab_pin.sym} 220 300 0 0 {name=l11 lab=vssd}
T {tail switch, short for speed} -900 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=Minp L=1 W=12 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l12 lab=drainp}
C {lab_pin.sym} -20 200 0 0 {name=l13 lab=inp}
C {lab_pin.sym} 20 230 0 0 {name=l14 lab=tail}
C {lab_pin.sym} 20 200 0 0 {name=l15 lab=vssd}
T {input pair: low vt resolves a 0.7 V common mode at ss_cold, 12 um2 each for 3 mV offset sigma} -900 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=Minn L=1 W=12 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l16 lab=drainn}
C {lab_pin.sym} 380 200 0 0 {name=l17 lab=inn}
C {lab_pin.sym} 420 230 0 0 {name=l18 lab=tail}
C {lab_pin.sym} 420 200 0 0 {name=l19 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=Mlatchnp L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 50 0 0 {name=l20 lab=latchp}
C {lab_pin.sym} -20 80 0 0 {name=l21 lab=latchn}
C {lab_pin.sym} 20 110 0 0 {name=l22 lab=drainp}
C {lab_pin.sym} 20 80 0 0 {name=l23 lab=vssd}
T {cross-coupled pair, long for matching} -900 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 80 0 0 {name=Mlatchnn L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 50 0 0 {name=l24 lab=latchn}
C {lab_pin.sym} 380 80 0 0 {name=l25 lab=latchp}
C {lab_pin.sym} 420 110 0 0 {name=l26 lab=drainn}
C {lab_pin.sym} 420 80 0 0 {name=l27 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=Mlatchpp L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -10 0 0 {name=l28 lab=latchp}
C {lab_pin.sym} -20 -40 0 0 {name=l29 lab=latchn}
C {lab_pin.sym} 20 -70 0 0 {name=l30 lab=vddd}
C {lab_pin.sym} 20 -40 0 0 {name=l31 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -40 0 0 {name=Mlatchpn L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -10 0 0 {name=l32 lab=latchn}
C {lab_pin.sym} 380 -40 0 0 {name=l33 lab=latchp}
C {lab_pin.sym} 420 -70 0 0 {name=l34 lab=vddd}
C {lab_pin.sym} 420 -40 0 0 {name=l35 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} -200 -40 0 0 {name=Mresetlp L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -10 0 0 {name=l36 lab=latchp}
C {lab_pin.sym} -220 -40 0 0 {name=l37 lab=clk}
C {lab_pin.sym} -180 -70 0 0 {name=l38 lab=vddd}
C {lab_pin.sym} -180 -40 0 0 {name=l39 lab=vddd}
T {reset switches, small: a half period to reset} -900 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -40 0 0 {name=Mresetln L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -10 0 0 {name=l40 lab=latchn}
C {lab_pin.sym} 580 -40 0 0 {name=l41 lab=clk}
C {lab_pin.sym} 620 -70 0 0 {name=l42 lab=vddd}
C {lab_pin.sym} 620 -40 0 0 {name=l43 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} -200 100 0 0 {name=Mresetdp L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 130 0 0 {name=l44 lab=drainp}
C {lab_pin.sym} -220 100 0 0 {name=l45 lab=clk}
C {lab_pin.sym} -180 70 0 0 {name=l46 lab=vddd}
C {lab_pin.sym} -180 100 0 0 {name=l47 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=Mresetdn L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=l48 lab=drainn}
C {lab_pin.sym} 580 100 0 0 {name=l49 lab=clk}
C {lab_pin.sym} 620 70 0 0 {name=l50 lab=vddd}
C {lab_pin.sym} 620 100 0 0 {name=l51 lab=vddd}
T {sr latch holds the decision through reset} 900 -160 0 0 0.2 0.2 {}
T {minimum nand, one flip-flop input to drive} 900 -140 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1000 -40 0 0 {name=xsetp VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 -60 0 0 {name=l52 lab=outn}
C {lab_pin.sym} 940 -20 0 0 {name=l53 lab=latchp}
C {lab_pin.sym} 1060 -40 0 0 {name=l54 lab=outp}
C {sky130_stdcells/nand2_1.sym} 1000 100 0 0 {name=xsetn VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 80 0 0 {name=l55 lab=outp}
C {lab_pin.sym} 940 120 0 0 {name=l56 lab=latchn}
C {lab_pin.sym} 1060 100 0 0 {name=l57 lab=outn}
