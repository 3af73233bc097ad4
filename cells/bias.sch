v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -600 -600 0 0 {name=p1 lab=ib1}
C {opin.sym} -600 -580 0 0 {name=p2 lab=ib2}
C {opin.sym} -600 -560 0 0 {name=p3 lab=ib3}
C {opin.sym} -600 -540 0 0 {name=p4 lab=vcm}
C {iopin.sym} -600 -520 0 0 {name=p5 lab=vdda}
C {iopin.sym} -600 -500 0 0 {name=p6 lab=vssa}
T {beta multiplier, k = 4} -600 -470 0 0 0.2 0.2 {}
T {m2 as four copies of m1 for matching} -600 -450 0 0 0.2 0.2 {}
T {l = 4 for matching and output resistance} -600 -430 0 0 0.2 0.2 {}
T {r1 8.78 kohm for 10 uA at tt} -600 -410 0 0 0.2 0.2 {}
T {lvt mirrors, since an svt pmos needs 1.3 V of vsg at ss_cold} -600 -390 0 0 0.2 0.2 {}
T {outputs within 1% of m3 from 0.5 to 0.9 V} -600 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 0 0 0 {name=M1 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -30 0 0 {name=l1 lab=vbn}
C {lab_pin.sym} -420 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} -380 30 0 0 {name=l3 lab=vssa}
C {lab_pin.sym} -380 0 0 0 {name=l4 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} -250 0 0 0 {name=M21 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 -30 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} -270 0 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} -230 30 0 0 {name=l7 lab=degen}
C {lab_pin.sym} -230 0 0 0 {name=l8 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=M22 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -30 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} -120 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} -80 30 0 0 {name=l11 lab=degen}
C {lab_pin.sym} -80 0 0 0 {name=l12 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 50 0 0 0 {name=M23 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 70 -30 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 30 0 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 70 30 0 0 {name=l15 lab=degen}
C {lab_pin.sym} 70 0 0 0 {name=l16 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M24 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 180 0 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 220 30 0 0 {name=l19 lab=degen}
C {lab_pin.sym} 220 0 0 0 {name=l20 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 400 100 0 0 {name=R1 W=1 L=25.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 70 0 0 {name=l21 lab=degen}
C {lab_pin.sym} 400 130 0 0 {name=l22 lab=vssa}
C {lab_pin.sym} 380 100 0 0 {name=l23 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -200 0 0 {name=M3 L=4 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 -230 0 0 {name=l24 lab=vdda}
C {lab_pin.sym} -420 -200 0 0 {name=l25 lab=vbp}
C {lab_pin.sym} -380 -170 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} -380 -200 0 0 {name=l27 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -250 -200 0 0 {name=M4 L=4 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -230 -230 0 0 {name=l28 lab=vdda}
C {lab_pin.sym} -270 -200 0 0 {name=l29 lab=vbp}
C {lab_pin.sym} -230 -170 0 0 {name=l30 lab=vbp}
C {lab_pin.sym} -230 -200 0 0 {name=l31 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M5 L=4 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l32 lab=vdda}
C {lab_pin.sym} -20 -200 0 0 {name=l33 lab=vbp}
C {lab_pin.sym} 20 -170 0 0 {name=l34 lab=ib1}
C {lab_pin.sym} 20 -200 0 0 {name=l35 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 -200 0 0 {name=M6 L=4 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 -230 0 0 {name=l36 lab=vdda}
C {lab_pin.sym} 130 -200 0 0 {name=l37 lab=vbp}
C {lab_pin.sym} 170 -170 0 0 {name=l38 lab=ib2}
C {lab_pin.sym} 170 -200 0 0 {name=l39 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=M7 L=4 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l40 lab=vdda}
C {lab_pin.sym} 280 -200 0 0 {name=l41 lab=vbp}
C {lab_pin.sym} 320 -170 0 0 {name=l42 lab=ib3}
C {lab_pin.sym} 320 -200 0 0 {name=l43 lab=vdda}
T {start-up} -600 190 0 0 0.2 0.2 {}
T {m8 feeds vbn while kick is high.} -600 210 0 0 0.2 0.2 {}
T {Once vbn rises, m10 holds kick low and m8 sits at negative vgs, so only the pull-up draws current.} -600 230 0 0 0.2 0.2 {}
T {weak pull-up, under 1 uA} -600 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 300 0 0 {name=M8 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 270 0 0 {name=l44 lab=vdda}
C {lab_pin.sym} -420 300 0 0 {name=l45 lab=kick}
C {lab_pin.sym} -380 330 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} -380 300 0 0 {name=l47 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} -250 300 0 0 {name=M91 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 270 0 0 {name=l48 lab=vdda}
C {lab_pin.sym} -270 300 0 0 {name=l49 lab=vssa}
C {lab_pin.sym} -230 330 0 0 {name=l50 lab=pull1}
C {lab_pin.sym} -230 300 0 0 {name=l51 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} -100 300 0 0 {name=M92 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 270 0 0 {name=l52 lab=pull1}
C {lab_pin.sym} -120 300 0 0 {name=l53 lab=vssa}
C {lab_pin.sym} -80 330 0 0 {name=l54 lab=pull2}
C {lab_pin.sym} -80 300 0 0 {name=l55 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 50 300 0 0 {name=M93 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 70 270 0 0 {name=l56 lab=pull2}
C {lab_pin.sym} 30 300 0 0 {name=l57 lab=vssa}
C {lab_pin.sym} 70 330 0 0 {name=l58 lab=pull3}
C {lab_pin.sym} 70 300 0 0 {name=l59 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=M94 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l60 lab=pull3}
C {lab_pin.sym} 180 300 0 0 {name=l61 lab=vssa}
C {lab_pin.sym} 220 330 0 0 {name=l62 lab=kick}
C {lab_pin.sym} 220 300 0 0 {name=l63 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M10 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l64 lab=kick}
C {lab_pin.sym} 380 300 0 0 {name=l65 lab=vbn}
C {lab_pin.sym} 420 330 0 0 {name=l66 lab=vssa}
C {lab_pin.sym} 420 300 0 0 {name=l67 lab=vssa}
T {vcm divider, 4 x 75 kohm, 6 uA} -600 480 0 0 0.2 0.2 {}
T {4 pF decoupling, pole near 0.5 MHz} -600 500 0 0 0.2 0.2 {}
T {bottom plates on vssa} -600 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -400 600 0 0 {name=R21 W=0.5 L=111.33 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 570 0 0 {name=l68 lab=vdda}
C {lab_pin.sym} -400 630 0 0 {name=l69 lab=upper}
C {lab_pin.sym} -420 600 0 0 {name=l70 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} -250 600 0 0 {name=R22 W=0.5 L=111.33 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -250 570 0 0 {name=l71 lab=upper}
C {lab_pin.sym} -250 630 0 0 {name=l72 lab=vcm}
C {lab_pin.sym} -270 600 0 0 {name=l73 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} -100 600 0 0 {name=R23 W=0.5 L=111.33 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -100 570 0 0 {name=l74 lab=vcm}
C {lab_pin.sym} -100 630 0 0 {name=l75 lab=lower}
C {lab_pin.sym} -120 600 0 0 {name=l76 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 50 600 0 0 {name=R24 W=0.5 L=111.33 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 50 570 0 0 {name=l77 lab=lower}
C {lab_pin.sym} 50 630 0 0 {name=l78 lab=vssa}
C {lab_pin.sym} 30 600 0 0 {name=l79 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 600 0 0 {name=C11 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l80 lab=vcm}
C {lab_pin.sym} 300 630 0 0 {name=l81 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 600 0 0 {name=C12 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 450 570 0 0 {name=l82 lab=vcm}
C {lab_pin.sym} 450 630 0 0 {name=l83 lab=vssa}
