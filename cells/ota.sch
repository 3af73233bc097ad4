v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -1000 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -980 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -960 0 0 {name=p3 lab=outp}
C {opin.sym} -600 -940 0 0 {name=p4 lab=outn}
C {ipin.sym} -600 -920 0 0 {name=p5 lab=vcm}
C {ipin.sym} -600 -900 0 0 {name=p6 lab=ibias}
C {opin.sym} -600 -880 0 0 {name=p7 lab=cmo}
C {ipin.sym} -600 -860 0 0 {name=p8 lab=cmi}
C {iopin.sym} -600 -840 0 0 {name=p9 lab=vdda}
C {iopin.sym} -600 -820 0 0 {name=p10 lab=vssa}
T {bias} -400 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 -700 0 0 {name=M1 L=1 W=3.75 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {reference: every unit mirrors 4/3} -430 -655 0 0 0.15 0.15 {}
C {lab_pin.sym} -380 -730 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -420 -700 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} -380 -670 0 0 {name=l3 lab=vssa}
C {lab_pin.sym} -380 -700 0 0 {name=l4 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -140 -700 0 0 {name=M2 L=1 W=4.75 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {pmos bias current, 5% under the ratio: swing at ff_hot} -170 -655 0 0 0.15 0.15 {}
C {lab_pin.sym} -120 -730 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} -160 -700 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} -120 -670 0 0 {name=l7 lab=vssa}
C {lab_pin.sym} -120 -700 0 0 {name=l8 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -700 0 0 {name=M3 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {pmos bias diode} 90 -655 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 -730 0 0 {name=l9 lab=vdda}
C {lab_pin.sym} 100 -700 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 140 -670 0 0 {name=l11 lab=vbp}
C {lab_pin.sym} 140 -700 0 0 {name=l12 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -700 0 0 {name=M4 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {replica current} 350 -655 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 -730 0 0 {name=l13 lab=vdda}
C {lab_pin.sym} 360 -700 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 400 -670 0 0 {name=l15 lab=vbc}
C {lab_pin.sym} 400 -700 0 0 {name=l16 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -700 0 0 {name=M5 L=0.5 W=4.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {cascode density} 610 -655 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 -730 0 0 {name=l17 lab=vbc}
C {lab_pin.sym} 620 -700 0 0 {name=l18 lab=vbc}
C {lab_pin.sym} 660 -670 0 0 {name=l19 lab=shift}
C {lab_pin.sym} 660 -700 0 0 {name=l20 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 900 -700 0 0 {name=R1 W=1.41 L=132.17 model=res_high_po spiceprefix=X mult=1}
T {30k: 0.3 V on the pair drains} 870 -655 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 -730 0 0 {name=l21 lab=shift}
C {lab_pin.sym} 900 -670 0 0 {name=l22 lab=tail}
C {lab_pin.sym} 880 -700 0 0 {name=l23 lab=vssa}
T {input stage} -400 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 -480 0 0 {name=M6 L=1 W=5 nf=1 mult=8 model=nfet_01v8_lvt spiceprefix=X}
T {eight units: 0.08 V above vdsat at 1.62 V, 125 C} -430 -435 0 0 0.15 0.15 {}
C {lab_pin.sym} -380 -510 0 0 {name=l24 lab=tail}
C {lab_pin.sym} -420 -480 0 0 {name=l25 lab=ibias}
C {lab_pin.sym} -380 -450 0 0 {name=l26 lab=vssa}
C {lab_pin.sym} -380 -480 0 0 {name=l27 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -140 -480 0 0 {name=M7 L=1 W=40 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {lvt for room at 1.62 V} -170 -435 0 0 0.15 0.15 {}
C {lab_pin.sym} -120 -510 0 0 {name=l28 lab=dn}
C {lab_pin.sym} -160 -480 0 0 {name=l29 lab=inp}
C {lab_pin.sym} -120 -450 0 0 {name=l30 lab=tail}
C {lab_pin.sym} -120 -480 0 0 {name=l31 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 -480 0 0 {name=M8 L=1 W=40 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {lvt for room at 1.62 V} 90 -435 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 -510 0 0 {name=l32 lab=dp}
C {lab_pin.sym} 100 -480 0 0 {name=l33 lab=inn}
C {lab_pin.sym} 140 -450 0 0 {name=l34 lab=tail}
C {lab_pin.sym} 140 -480 0 0 {name=l35 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 -480 0 0 {name=M9 L=0.5 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {stage one gain} 350 -435 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 -510 0 0 {name=l36 lab=xn}
C {lab_pin.sym} 360 -480 0 0 {name=l37 lab=vbc}
C {lab_pin.sym} 400 -450 0 0 {name=l38 lab=dn}
C {lab_pin.sym} 400 -480 0 0 {name=l39 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -480 0 0 {name=M10 L=0.5 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {stage one gain} 610 -435 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 -510 0 0 {name=l40 lab=xp}
C {lab_pin.sym} 620 -480 0 0 {name=l41 lab=vbc}
C {lab_pin.sym} 660 -450 0 0 {name=l42 lab=dp}
C {lab_pin.sym} 660 -480 0 0 {name=l43 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -480 0 0 {name=M11 L=1.5 W=5 nf=1 mult=18 model=pfet_01v8_lvt spiceprefix=X}
T {low vdsat for ff at 125 C} 870 -435 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -510 0 0 {name=l44 lab=vdda}
C {lab_pin.sym} 880 -480 0 0 {name=l45 lab=cmi}
C {lab_pin.sym} 920 -450 0 0 {name=l46 lab=xn}
C {lab_pin.sym} 920 -480 0 0 {name=l47 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 -480 0 0 {name=M12 L=1.5 W=5 nf=1 mult=18 model=pfet_01v8_lvt spiceprefix=X}
T {low vdsat for ff at 125 C} 1130 -435 0 0 0.15 0.15 {}
C {lab_pin.sym} 1180 -510 0 0 {name=l48 lab=vdda}
C {lab_pin.sym} 1140 -480 0 0 {name=l49 lab=cmi}
C {lab_pin.sym} 1180 -450 0 0 {name=l50 lab=xp}
C {lab_pin.sym} 1180 -480 0 0 {name=l51 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 -480 0 0 {name=M13 L=4 W=1.25 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {0.7 uA bleed} 1390 -435 0 0 0.15 0.15 {}
C {lab_pin.sym} 1440 -510 0 0 {name=l52 lab=xn}
C {lab_pin.sym} 1400 -480 0 0 {name=l53 lab=ibias}
C {lab_pin.sym} 1440 -450 0 0 {name=l54 lab=vssa}
C {lab_pin.sym} 1440 -480 0 0 {name=l55 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 -480 0 0 {name=M14 L=4 W=1.25 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {0.7 uA bleed} 1650 -435 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 -510 0 0 {name=l56 lab=xp}
C {lab_pin.sym} 1660 -480 0 0 {name=l57 lab=ibias}
C {lab_pin.sym} 1700 -450 0 0 {name=l58 lab=vssa}
C {lab_pin.sym} 1700 -480 0 0 {name=l59 lab=vssa}
T {the bleeds pull x low when the input pair is cut off, so the} -400 -320 0 0 0.2 0.2 {}
T {resonator cannot settle with both outputs at ground} -400 -300 0 0 0.2 0.2 {}
T {every ibias mirror is 2.5 times as wide as in the first cut, at the same ratios, so the tail keeps 0.08 V or more above its vdsat at 1.62 V and 125 C:} -400 -270 0 0 0.2 0.2 {}
T {in triode its conductance turns the two amplifiers into a regenerative common-mode ring that the error amplifier cannot hold} -400 -250 0 0 0.2 0.2 {}
T {output stage, class ab} -400 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -40 0 0 {name=M15 L=0.5 W=64 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {0.25 V from vdda at -40 C} -430 5 0 0 0.15 0.15 {}
C {lab_pin.sym} -380 -70 0 0 {name=l60 lab=vdda}
C {lab_pin.sym} -420 -40 0 0 {name=l61 lab=xn}
C {lab_pin.sym} -380 -10 0 0 {name=l62 lab=outp}
C {lab_pin.sym} -380 -40 0 0 {name=l63 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -140 -40 0 0 {name=M16 L=1 W=30 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {twelve diode units} -170 5 0 0 0.15 0.15 {}
C {lab_pin.sym} -120 -70 0 0 {name=l64 lab=outp}
C {lab_pin.sym} -160 -40 0 0 {name=l65 lab=gp}
C {lab_pin.sym} -120 -10 0 0 {name=l66 lab=vssa}
C {lab_pin.sym} -120 -40 0 0 {name=l67 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -40 0 0 {name=M17 L=0.5 W=64 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {0.25 V from vdda at -40 C} 90 5 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 -70 0 0 {name=l68 lab=vdda}
C {lab_pin.sym} 100 -40 0 0 {name=l69 lab=xp}
C {lab_pin.sym} 140 -10 0 0 {name=l70 lab=outn}
C {lab_pin.sym} 140 -40 0 0 {name=l71 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 -40 0 0 {name=M18 L=1 W=30 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {twelve diode units} 350 5 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 -70 0 0 {name=l72 lab=outn}
C {lab_pin.sym} 360 -40 0 0 {name=l73 lab=gn}
C {lab_pin.sym} 400 -10 0 0 {name=l74 lab=vssa}
C {lab_pin.sym} 400 -40 0 0 {name=l75 lab=vssa}
T {class ab drive: each nmos also follows the opposite pmos at half weight} -400 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 180 0 0 {name=M19 L=0.5 W=2.667 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {one output finger} -430 225 0 0 0.15 0.15 {}
C {lab_pin.sym} -380 150 0 0 {name=l76 lab=vdda}
C {lab_pin.sym} -420 180 0 0 {name=l77 lab=xp}
C {lab_pin.sym} -380 210 0 0 {name=l78 lab=gp}
C {lab_pin.sym} -380 180 0 0 {name=l79 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -140 180 0 0 {name=M20 L=0.5 W=2.667 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {one output finger} -170 225 0 0 0.15 0.15 {}
C {lab_pin.sym} -120 150 0 0 {name=l80 lab=vdda}
C {lab_pin.sym} -160 180 0 0 {name=l81 lab=xn}
C {lab_pin.sym} -120 210 0 0 {name=l82 lab=gn}
C {lab_pin.sym} -120 180 0 0 {name=l83 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 180 0 0 {name=M21 L=2 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {quiescent current} 90 225 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 150 0 0 {name=l84 lab=vdda}
C {lab_pin.sym} 100 180 0 0 {name=l85 lab=vbp}
C {lab_pin.sym} 140 210 0 0 {name=l86 lab=gp}
C {lab_pin.sym} 140 180 0 0 {name=l87 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 180 0 0 {name=M22 L=2 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {quiescent current} 350 225 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 150 0 0 {name=l88 lab=vdda}
C {lab_pin.sym} 360 180 0 0 {name=l89 lab=vbp}
C {lab_pin.sym} 400 210 0 0 {name=l90 lab=gn}
C {lab_pin.sym} 400 180 0 0 {name=l91 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 180 0 0 {name=M23 L=1 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {one output finger} 610 225 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 150 0 0 {name=l92 lab=gp}
C {lab_pin.sym} 620 180 0 0 {name=l93 lab=gp}
C {lab_pin.sym} 660 210 0 0 {name=l94 lab=vssa}
C {lab_pin.sym} 660 180 0 0 {name=l95 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 180 0 0 {name=M24 L=1 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {one output finger} 870 225 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 150 0 0 {name=l96 lab=gn}
C {lab_pin.sym} 880 180 0 0 {name=l97 lab=gn}
C {lab_pin.sym} 920 210 0 0 {name=l98 lab=vssa}
C {lab_pin.sym} 920 180 0 0 {name=l99 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 180 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {1 pF: nmos drive at speed} 1130 225 0 0 0.15 0.15 {}
C {lab_pin.sym} 1160 150 0 0 {name=l100 lab=xn}
C {lab_pin.sym} 1160 210 0 0 {name=l101 lab=gp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 180 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {1 pF: nmos drive at speed} 1390 225 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 150 0 0 {name=l102 lab=xp}
C {lab_pin.sym} 1420 210 0 0 {name=l103 lab=gn}
T {miller compensation} -400 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 400 0 0 {name=C3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {0.83 pF: unity gain} -430 445 0 0 0.15 0.15 {}
C {lab_pin.sym} -400 370 0 0 {name=l104 lab=outp}
C {lab_pin.sym} -400 430 0 0 {name=l105 lab=zp}
C {sky130_fd_pr/res_high_po.sym} -140 400 0 0 {name=R2 W=2.85 L=13.24 model=res_high_po spiceprefix=X mult=1}
T {1.6k: phase margin} -170 445 0 0 0.15 0.15 {}
C {lab_pin.sym} -140 370 0 0 {name=l106 lab=zp}
C {lab_pin.sym} -140 430 0 0 {name=l107 lab=xn}
C {lab_pin.sym} -160 400 0 0 {name=l108 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 400 0 0 {name=C4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {0.83 pF: unity gain} 90 445 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 370 0 0 {name=l109 lab=outn}
C {lab_pin.sym} 120 430 0 0 {name=l110 lab=zn}
C {sky130_fd_pr/res_high_po.sym} 380 400 0 0 {name=R3 W=2.85 L=13.24 model=res_high_po spiceprefix=X mult=1}
T {1.6k: phase margin} 350 445 0 0 0.15 0.15 {}
C {lab_pin.sym} 380 370 0 0 {name=l111 lab=zn}
C {lab_pin.sym} 380 430 0 0 {name=l112 lab=xp}
C {lab_pin.sym} 360 400 0 0 {name=l113 lab=vssa}
T {common-mode sense} -400 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -400 620 0 0 {name=R4 W=0.35 L=219.6 model=res_high_po spiceprefix=X mult=1}
T {200k: light load} -430 665 0 0 0.15 0.15 {}
C {lab_pin.sym} -400 590 0 0 {name=l114 lab=outp}
C {lab_pin.sym} -400 650 0 0 {name=l115 lab=cms}
C {lab_pin.sym} -420 620 0 0 {name=l116 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} -140 620 0 0 {name=R5 W=0.35 L=219.6 model=res_high_po spiceprefix=X mult=1}
T {200k: light load} -170 665 0 0 0.15 0.15 {}
C {lab_pin.sym} -140 590 0 0 {name=l117 lab=outn}
C {lab_pin.sym} -140 650 0 0 {name=l118 lab=cms}
C {lab_pin.sym} -160 620 0 0 {name=l119 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 620 0 0 {name=C5 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {sense lead} 90 665 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 590 0 0 {name=l120 lab=outp}
C {lab_pin.sym} 120 650 0 0 {name=l121 lab=cms}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 620 0 0 {name=C6 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {sense lead} 350 665 0 0 0.15 0.15 {}
C {lab_pin.sym} 380 590 0 0 {name=l122 lab=outn}
C {lab_pin.sym} 380 650 0 0 {name=l123 lab=cms}
T {common-mode error amplifier} -400 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 840 0 0 {name=M25 L=1 W=5 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
T {20 uA} -430 885 0 0 0.15 0.15 {}
C {lab_pin.sym} -380 810 0 0 {name=l124 lab=es1}
C {lab_pin.sym} -420 840 0 0 {name=l125 lab=ibias}
C {lab_pin.sym} -380 870 0 0 {name=l126 lab=vssa}
C {lab_pin.sym} -380 840 0 0 {name=l127 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -140 840 0 0 {name=M26 L=1 W=5 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
T {20 uA} -170 885 0 0 0.15 0.15 {}
C {lab_pin.sym} -120 810 0 0 {name=l128 lab=es2}
C {lab_pin.sym} -160 840 0 0 {name=l129 lab=ibias}
C {lab_pin.sym} -120 870 0 0 {name=l130 lab=vssa}
C {lab_pin.sym} -120 840 0 0 {name=l131 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 840 0 0 {name=M27 L=1 W=20.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {pair density} 90 885 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 810 0 0 {name=l132 lab=cmo}
C {lab_pin.sym} 100 840 0 0 {name=l133 lab=cms}
C {lab_pin.sym} 140 870 0 0 {name=l134 lab=es1}
C {lab_pin.sym} 140 840 0 0 {name=l135 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 840 0 0 {name=M28 L=1 W=20.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {pair density} 350 885 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 810 0 0 {name=l136 lab=eref}
C {lab_pin.sym} 360 840 0 0 {name=l137 lab=vcm}
C {lab_pin.sym} 400 870 0 0 {name=l138 lab=es2}
C {lab_pin.sym} 400 840 0 0 {name=l139 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 640 840 0 0 {name=R6 W=1.41 L=169.69 model=res_high_po spiceprefix=X mult=1}
T {38k: loop bandwidth} 610 885 0 0 0.15 0.15 {}
C {lab_pin.sym} 640 810 0 0 {name=l140 lab=es1}
C {lab_pin.sym} 640 870 0 0 {name=l141 lab=es2}
C {lab_pin.sym} 620 840 0 0 {name=l142 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 840 0 0 {name=M29 L=1.5 W=5 nf=1 mult=10 model=pfet_01v8_lvt spiceprefix=X}
T {load units, ratio 1.8} 870 885 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 810 0 0 {name=l143 lab=vdda}
C {lab_pin.sym} 880 840 0 0 {name=l144 lab=cmo}
C {lab_pin.sym} 920 870 0 0 {name=l145 lab=cmo}
C {lab_pin.sym} 920 840 0 0 {name=l146 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 840 0 0 {name=M30 L=1.5 W=5 nf=1 mult=10 model=pfet_01v8_lvt spiceprefix=X}
T {load units, ratio 1.8} 1130 885 0 0 0.15 0.15 {}
C {lab_pin.sym} 1180 810 0 0 {name=l147 lab=vdda}
C {lab_pin.sym} 1140 840 0 0 {name=l148 lab=eref}
C {lab_pin.sym} 1180 870 0 0 {name=l149 lab=eref}
C {lab_pin.sym} 1180 840 0 0 {name=l150 lab=vdda}
T {the error pair runs at the input pair current density, so its sinks see} -400 1000 0 0 0.2 0.2 {}
T {the tail voltage and the load ratio holds at every corner} -400 1020 0 0 0.2 0.2 {}
