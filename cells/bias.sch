v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -600 -840 0 0 {name=p1 lab=ib1}
C {opin.sym} -600 -820 0 0 {name=p2 lab=ib2}
C {opin.sym} -600 -800 0 0 {name=p3 lab=ib3}
C {opin.sym} -600 -780 0 0 {name=p4 lab=ib4}
C {opin.sym} -600 -760 0 0 {name=p5 lab=ib5}
C {opin.sym} -600 -740 0 0 {name=p6 lab=ib6}
C {opin.sym} -600 -720 0 0 {name=p7 lab=vcm}
C {ipin.sym} -600 -700 0 0 {name=p8 lab=pd}
C {ipin.sym} -600 -680 0 0 {name=p9 lab=off1}
C {ipin.sym} -600 -660 0 0 {name=p10 lab=off2}
C {iopin.sym} -600 -640 0 0 {name=p11 lab=vdda}
C {iopin.sym} -600 -620 0 0 {name=p12 lab=vssa}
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
C {lab_pin.sym} -20 -200 0 0 {name=l33 lab=vbp1}
C {lab_pin.sym} 20 -170 0 0 {name=l34 lab=ib1}
C {lab_pin.sym} 20 -200 0 0 {name=l35 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 -200 0 0 {name=M6 L=4 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 -230 0 0 {name=l36 lab=vdda}
C {lab_pin.sym} 130 -200 0 0 {name=l37 lab=vbp1}
C {lab_pin.sym} 170 -170 0 0 {name=l38 lab=ib2}
C {lab_pin.sym} 170 -200 0 0 {name=l39 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=M7 L=4 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l40 lab=vdda}
C {lab_pin.sym} 280 -200 0 0 {name=l41 lab=vbp1}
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
C {lab_pin.sym} -230 270 0 0 {name=l48 lab=pullsw}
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
C {lab_pin.sym} -400 570 0 0 {name=l68 lab=divtop}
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
T {res2's mirrors, as m5 to m7} 450 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 -200 0 0 {name=M15 L=4 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 -230 0 0 {name=l201 lab=vdda}
C {lab_pin.sym} 430 -200 0 0 {name=l202 lab=vbp2}
C {lab_pin.sym} 470 -170 0 0 {name=l203 lab=ib4}
C {lab_pin.sym} 470 -200 0 0 {name=l204 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=M16 L=4 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l205 lab=vdda}
C {lab_pin.sym} 580 -200 0 0 {name=l206 lab=vbp2}
C {lab_pin.sym} 620 -170 0 0 {name=l207 lab=ib5}
C {lab_pin.sym} 620 -200 0 0 {name=l208 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 -200 0 0 {name=M17 L=4 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 -230 0 0 {name=l209 lab=vdda}
C {lab_pin.sym} 730 -200 0 0 {name=l210 lab=vbp2}
C {lab_pin.sym} 770 -170 0 0 {name=l211 lab=ib6}
C {lab_pin.sym} 770 -200 0 0 {name=l212 lab=vdda}
T {power-down and core gating} -600 780 0 0 0.2 0.2 {}
T {pd stops the reference, the start-up pull-up and the divider; off1 and off2 each stop one core's mirrors} -600 800 0 0 0.2 0.2 {}
T {pd inverter, minimum: static} -430 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 900 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 870 0 0 {name=l213 lab=vdda}
C {lab_pin.sym} -420 900 0 0 {name=l214 lab=pd}
C {lab_pin.sym} -380 930 0 0 {name=l215 lab=pdb}
C {lab_pin.sym} -380 900 0 0 {name=l216 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -250 900 0 0 {name=M32 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 870 0 0 {name=l217 lab=pdb}
C {lab_pin.sym} -270 900 0 0 {name=l218 lab=pd}
C {lab_pin.sym} -230 930 0 0 {name=l219 lab=vssa}
C {lab_pin.sym} -230 900 0 0 {name=l220 lab=vssa}
T {core 1: en1 = nor(off1, pd), minimum: static} -600 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 1100 0 0 {name=M41 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 1070 0 0 {name=l221 lab=vdda}
C {lab_pin.sym} -120 1100 0 0 {name=l222 lab=off1}
C {lab_pin.sym} -80 1130 0 0 {name=l223 lab=nor1m}
C {lab_pin.sym} -80 1100 0 0 {name=l224 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 50 1100 0 0 {name=M42 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 70 1070 0 0 {name=l225 lab=nor1m}
C {lab_pin.sym} 30 1100 0 0 {name=l226 lab=pd}
C {lab_pin.sym} 70 1130 0 0 {name=l227 lab=en1}
C {lab_pin.sym} 70 1100 0 0 {name=l228 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=M43 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1070 0 0 {name=l229 lab=en1}
C {lab_pin.sym} 180 1100 0 0 {name=l230 lab=off1}
C {lab_pin.sym} 220 1130 0 0 {name=l231 lab=vssa}
C {lab_pin.sym} 220 1100 0 0 {name=l232 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 350 1100 0 0 {name=M44 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 1070 0 0 {name=l233 lab=en1}
C {lab_pin.sym} 330 1100 0 0 {name=l234 lab=pd}
C {lab_pin.sym} 370 1130 0 0 {name=l235 lab=vssa}
C {lab_pin.sym} 370 1100 0 0 {name=l236 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 500 1100 0 0 {name=M45 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1070 0 0 {name=l237 lab=vdda}
C {lab_pin.sym} 480 1100 0 0 {name=l238 lab=en1}
C {lab_pin.sym} 520 1130 0 0 {name=l239 lab=kill1}
C {lab_pin.sym} 520 1100 0 0 {name=l240 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 650 1100 0 0 {name=M46 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 1070 0 0 {name=l241 lab=kill1}
C {lab_pin.sym} 630 1100 0 0 {name=l242 lab=en1}
C {lab_pin.sym} 670 1130 0 0 {name=l243 lab=vssa}
C {lab_pin.sym} 670 1100 0 0 {name=l244 lab=vssa}
T {mirror gate pass: no dc current} -430 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 1300 0 0 {name=M47 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 1270 0 0 {name=l245 lab=vbp}
C {lab_pin.sym} -420 1300 0 0 {name=l246 lab=en1}
C {lab_pin.sym} -380 1330 0 0 {name=l247 lab=vbp1}
C {lab_pin.sym} -380 1300 0 0 {name=l248 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} -250 1300 0 0 {name=M48 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 1270 0 0 {name=l249 lab=vbp}
C {lab_pin.sym} -270 1300 0 0 {name=l250 lab=kill1}
C {lab_pin.sym} -230 1330 0 0 {name=l251 lab=vbp1}
C {lab_pin.sym} -230 1300 0 0 {name=l252 lab=vdda}
T {gates to vdda when off; long: leakage} -130 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 1300 0 0 {name=M49 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 1270 0 0 {name=l253 lab=vdda}
C {lab_pin.sym} -120 1300 0 0 {name=l254 lab=en1}
C {lab_pin.sym} -80 1330 0 0 {name=l255 lab=vbp1}
C {lab_pin.sym} -80 1300 0 0 {name=l256 lab=vdda}
T {bias nets to vssa; long: leakage under 0.01% of ib hot} 30 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 50 1300 0 0 {name=M50 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 70 1270 0 0 {name=l257 lab=ib1}
C {lab_pin.sym} 30 1300 0 0 {name=l258 lab=kill1}
C {lab_pin.sym} 70 1330 0 0 {name=l259 lab=vssa}
C {lab_pin.sym} 70 1300 0 0 {name=l260 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 200 1300 0 0 {name=M51 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1270 0 0 {name=l261 lab=ib2}
C {lab_pin.sym} 180 1300 0 0 {name=l262 lab=kill1}
C {lab_pin.sym} 220 1330 0 0 {name=l263 lab=vssa}
C {lab_pin.sym} 220 1300 0 0 {name=l264 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 350 1300 0 0 {name=M52 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 1270 0 0 {name=l265 lab=ib3}
C {lab_pin.sym} 330 1300 0 0 {name=l266 lab=kill1}
C {lab_pin.sym} 370 1330 0 0 {name=l267 lab=vssa}
C {lab_pin.sym} 370 1300 0 0 {name=l268 lab=vssa}
T {core 2: en2 = nor(off2, pd), minimum: static} -600 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 1500 0 0 {name=M61 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 1470 0 0 {name=l269 lab=vdda}
C {lab_pin.sym} -120 1500 0 0 {name=l270 lab=off2}
C {lab_pin.sym} -80 1530 0 0 {name=l271 lab=nor2m}
C {lab_pin.sym} -80 1500 0 0 {name=l272 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 50 1500 0 0 {name=M62 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 70 1470 0 0 {name=l273 lab=nor2m}
C {lab_pin.sym} 30 1500 0 0 {name=l274 lab=pd}
C {lab_pin.sym} 70 1530 0 0 {name=l275 lab=en2}
C {lab_pin.sym} 70 1500 0 0 {name=l276 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 200 1500 0 0 {name=M63 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1470 0 0 {name=l277 lab=en2}
C {lab_pin.sym} 180 1500 0 0 {name=l278 lab=off2}
C {lab_pin.sym} 220 1530 0 0 {name=l279 lab=vssa}
C {lab_pin.sym} 220 1500 0 0 {name=l280 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 350 1500 0 0 {name=M64 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 1470 0 0 {name=l281 lab=en2}
C {lab_pin.sym} 330 1500 0 0 {name=l282 lab=pd}
C {lab_pin.sym} 370 1530 0 0 {name=l283 lab=vssa}
C {lab_pin.sym} 370 1500 0 0 {name=l284 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 500 1500 0 0 {name=M65 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1470 0 0 {name=l285 lab=vdda}
C {lab_pin.sym} 480 1500 0 0 {name=l286 lab=en2}
C {lab_pin.sym} 520 1530 0 0 {name=l287 lab=kill2}
C {lab_pin.sym} 520 1500 0 0 {name=l288 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 650 1500 0 0 {name=M66 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 1470 0 0 {name=l289 lab=kill2}
C {lab_pin.sym} 630 1500 0 0 {name=l290 lab=en2}
C {lab_pin.sym} 670 1530 0 0 {name=l291 lab=vssa}
C {lab_pin.sym} 670 1500 0 0 {name=l292 lab=vssa}
T {mirror gate pass: no dc current} -430 1745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 1700 0 0 {name=M67 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 1670 0 0 {name=l293 lab=vbp}
C {lab_pin.sym} -420 1700 0 0 {name=l294 lab=en2}
C {lab_pin.sym} -380 1730 0 0 {name=l295 lab=vbp2}
C {lab_pin.sym} -380 1700 0 0 {name=l296 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} -250 1700 0 0 {name=M68 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 1670 0 0 {name=l297 lab=vbp}
C {lab_pin.sym} -270 1700 0 0 {name=l298 lab=kill2}
C {lab_pin.sym} -230 1730 0 0 {name=l299 lab=vbp2}
C {lab_pin.sym} -230 1700 0 0 {name=l300 lab=vdda}
T {gates to vdda when off; long: leakage} -130 1745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 1700 0 0 {name=M69 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 1670 0 0 {name=l301 lab=vdda}
C {lab_pin.sym} -120 1700 0 0 {name=l302 lab=en2}
C {lab_pin.sym} -80 1730 0 0 {name=l303 lab=vbp2}
C {lab_pin.sym} -80 1700 0 0 {name=l304 lab=vdda}
T {bias nets to vssa; long: leakage under 0.01% of ib hot} 30 1745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 50 1700 0 0 {name=M70 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 70 1670 0 0 {name=l305 lab=ib4}
C {lab_pin.sym} 30 1700 0 0 {name=l306 lab=kill2}
C {lab_pin.sym} 70 1730 0 0 {name=l307 lab=vssa}
C {lab_pin.sym} 70 1700 0 0 {name=l308 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 200 1700 0 0 {name=M71 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1670 0 0 {name=l309 lab=ib5}
C {lab_pin.sym} 180 1700 0 0 {name=l310 lab=kill2}
C {lab_pin.sym} 220 1730 0 0 {name=l311 lab=vssa}
C {lab_pin.sym} 220 1700 0 0 {name=l312 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 350 1700 0 0 {name=M72 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 1670 0 0 {name=l313 lab=ib6}
C {lab_pin.sym} 330 1700 0 0 {name=l314 lab=kill2}
C {lab_pin.sym} 370 1730 0 0 {name=l315 lab=vssa}
C {lab_pin.sym} 370 1700 0 0 {name=l316 lab=vssa}
T {reference held off in power-down} -600 1840 0 0 0.2 0.2 {}
T {vbp to vdda; 0.5 long: leakage} -430 1945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 1900 0 0 {name=M81 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 1870 0 0 {name=l317 lab=vdda}
C {lab_pin.sym} -420 1900 0 0 {name=l318 lab=pdb}
C {lab_pin.sym} -380 1930 0 0 {name=l319 lab=vbp}
C {lab_pin.sym} -380 1900 0 0 {name=l320 lab=vdda}
T {vbn to vssa; 0.5 long: leakage} -280 1965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -250 1900 0 0 {name=M82 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 1870 0 0 {name=l321 lab=vbn}
C {lab_pin.sym} -270 1900 0 0 {name=l322 lab=pd}
C {lab_pin.sym} -230 1930 0 0 {name=l323 lab=vssa}
C {lab_pin.sym} -230 1900 0 0 {name=l324 lab=vssa}
T {kick low: no injection} -130 1945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 1900 0 0 {name=M83 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 1870 0 0 {name=l325 lab=kick}
C {lab_pin.sym} -120 1900 0 0 {name=l326 lab=pd}
C {lab_pin.sym} -80 1930 0 0 {name=l327 lab=vssa}
C {lab_pin.sym} -80 1900 0 0 {name=l328 lab=vssa}
T {pull-up switch, in series with 32 um of channel} 20 1965 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 50 1900 0 0 {name=M84 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 70 1870 0 0 {name=l329 lab=vdda}
C {lab_pin.sym} 30 1900 0 0 {name=l330 lab=pd}
C {lab_pin.sym} 70 1930 0 0 {name=l331 lab=pullsw}
C {lab_pin.sym} 70 1900 0 0 {name=l332 lab=vdda}
T {divider switch: 0.2 kohm, vcm within 1 mV; vcm to vssa when open} 170 1945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1900 0 0 {name=M85 L=0.15 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1870 0 0 {name=l333 lab=vdda}
C {lab_pin.sym} 180 1900 0 0 {name=l334 lab=pd}
C {lab_pin.sym} 220 1930 0 0 {name=l335 lab=divtop}
C {lab_pin.sym} 220 1900 0 0 {name=l336 lab=vdda}
