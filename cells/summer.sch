v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=v1p}
C {ipin.sym} -600 -380 0 0 {name=p2 lab=v1n}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=tp}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=tn}
C {opin.sym} -600 -320 0 0 {name=p5 lab=sump}
C {opin.sym} -600 -300 0 0 {name=p6 lab=sumn}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=vdda}
C {iopin.sym} -600 -260 0 0 {name=p8 lab=vssa}
T {one 6.25 kohm unit for ra and rd, so rd/ra tracks} -600 -200 0 0 0.2 0.2 {}
T {ra 8 units, rd 51 units, ratio 6.375} -600 -180 0 0 0.2 0.2 {}
T {width 0.69 for a t3 step settled in 25 ns at ss_cold} -600 -160 0 0 0.2 0.2 {}
T {direct dac drivers near 0.14% of rd} -600 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 0 0 0 {name=M11 L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -30 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} -420 0 0 0 {name=l2 lab=tp}
C {lab_pin.sym} -380 30 0 0 {name=l3 lab=drive_p}
C {lab_pin.sym} -380 0 0 0 {name=l4 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -400 150 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 120 0 0 {name=l5 lab=drive_p}
C {lab_pin.sym} -420 150 0 0 {name=l6 lab=tp}
C {lab_pin.sym} -380 180 0 0 {name=l7 lab=vssa}
C {lab_pin.sym} -380 150 0 0 {name=l8 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} -200 0 0 0 {name=RA101 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 -30 0 0 {name=l9 lab=v1p}
C {lab_pin.sym} -200 30 0 0 {name=l10 lab=ra_p1}
C {lab_pin.sym} -220 0 0 0 {name=l11 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} -200 100 0 0 {name=RA102 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 70 0 0 {name=l12 lab=ra_p1}
C {lab_pin.sym} -200 130 0 0 {name=l13 lab=ra_p2}
C {lab_pin.sym} -220 100 0 0 {name=l14 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} -200 200 0 0 {name=RA103 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 170 0 0 {name=l15 lab=ra_p2}
C {lab_pin.sym} -200 230 0 0 {name=l16 lab=ra_p3}
C {lab_pin.sym} -220 200 0 0 {name=l17 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} -200 300 0 0 {name=RA104 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 270 0 0 {name=l18 lab=ra_p3}
C {lab_pin.sym} -200 330 0 0 {name=l19 lab=ra_p4}
C {lab_pin.sym} -220 300 0 0 {name=l20 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} -200 400 0 0 {name=RA105 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 370 0 0 {name=l21 lab=ra_p4}
C {lab_pin.sym} -200 430 0 0 {name=l22 lab=ra_p5}
C {lab_pin.sym} -220 400 0 0 {name=l23 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} -200 500 0 0 {name=RA106 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 470 0 0 {name=l24 lab=ra_p5}
C {lab_pin.sym} -200 530 0 0 {name=l25 lab=ra_p6}
C {lab_pin.sym} -220 500 0 0 {name=l26 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} -200 600 0 0 {name=RA107 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 570 0 0 {name=l27 lab=ra_p6}
C {lab_pin.sym} -200 630 0 0 {name=l28 lab=ra_p7}
C {lab_pin.sym} -220 600 0 0 {name=l29 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} -200 700 0 0 {name=RA108 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 670 0 0 {name=l30 lab=ra_p7}
C {lab_pin.sym} -200 730 0 0 {name=l31 lab=sump}
C {lab_pin.sym} -220 700 0 0 {name=l32 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RD101 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l33 lab=drive_p}
C {lab_pin.sym} 0 30 0 0 {name=l34 lab=rd_p1}
C {lab_pin.sym} -20 0 0 0 {name=l35 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 0 100 0 0 {name=RD102 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 70 0 0 {name=l36 lab=rd_p1}
C {lab_pin.sym} 0 130 0 0 {name=l37 lab=rd_p2}
C {lab_pin.sym} -20 100 0 0 {name=l38 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=RD103 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l39 lab=rd_p2}
C {lab_pin.sym} 0 230 0 0 {name=l40 lab=rd_p3}
C {lab_pin.sym} -20 200 0 0 {name=l41 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RD104 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l42 lab=rd_p3}
C {lab_pin.sym} 0 330 0 0 {name=l43 lab=rd_p4}
C {lab_pin.sym} -20 300 0 0 {name=l44 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=RD105 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l45 lab=rd_p4}
C {lab_pin.sym} 0 430 0 0 {name=l46 lab=rd_p5}
C {lab_pin.sym} -20 400 0 0 {name=l47 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 0 500 0 0 {name=RD106 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 470 0 0 {name=l48 lab=rd_p5}
C {lab_pin.sym} 0 530 0 0 {name=l49 lab=rd_p6}
C {lab_pin.sym} -20 500 0 0 {name=l50 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=RD107 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l51 lab=rd_p6}
C {lab_pin.sym} 0 630 0 0 {name=l52 lab=rd_p7}
C {lab_pin.sym} -20 600 0 0 {name=l53 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 0 700 0 0 {name=RD108 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 670 0 0 {name=l54 lab=rd_p7}
C {lab_pin.sym} 0 730 0 0 {name=l55 lab=rd_p8}
C {lab_pin.sym} -20 700 0 0 {name=l56 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=RD109 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 0 {name=l57 lab=rd_p8}
C {lab_pin.sym} 0 830 0 0 {name=l58 lab=rd_p9}
C {lab_pin.sym} -20 800 0 0 {name=l59 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=RD110 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 870 0 0 {name=l60 lab=rd_p9}
C {lab_pin.sym} 0 930 0 0 {name=l61 lab=rd_p10}
C {lab_pin.sym} -20 900 0 0 {name=l62 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 100 0 0 0 {name=RD111 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -30 0 0 {name=l63 lab=rd_p10}
C {lab_pin.sym} 100 30 0 0 {name=l64 lab=rd_p11}
C {lab_pin.sym} 80 0 0 0 {name=l65 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 100 100 0 0 {name=RD112 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 70 0 0 {name=l66 lab=rd_p11}
C {lab_pin.sym} 100 130 0 0 {name=l67 lab=rd_p12}
C {lab_pin.sym} 80 100 0 0 {name=l68 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 100 200 0 0 {name=RD113 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 170 0 0 {name=l69 lab=rd_p12}
C {lab_pin.sym} 100 230 0 0 {name=l70 lab=rd_p13}
C {lab_pin.sym} 80 200 0 0 {name=l71 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 100 300 0 0 {name=RD114 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 270 0 0 {name=l72 lab=rd_p13}
C {lab_pin.sym} 100 330 0 0 {name=l73 lab=rd_p14}
C {lab_pin.sym} 80 300 0 0 {name=l74 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 100 400 0 0 {name=RD115 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 370 0 0 {name=l75 lab=rd_p14}
C {lab_pin.sym} 100 430 0 0 {name=l76 lab=rd_p15}
C {lab_pin.sym} 80 400 0 0 {name=l77 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 100 500 0 0 {name=RD116 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 470 0 0 {name=l78 lab=rd_p15}
C {lab_pin.sym} 100 530 0 0 {name=l79 lab=rd_p16}
C {lab_pin.sym} 80 500 0 0 {name=l80 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 100 600 0 0 {name=RD117 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 570 0 0 {name=l81 lab=rd_p16}
C {lab_pin.sym} 100 630 0 0 {name=l82 lab=rd_p17}
C {lab_pin.sym} 80 600 0 0 {name=l83 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 100 700 0 0 {name=RD118 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 670 0 0 {name=l84 lab=rd_p17}
C {lab_pin.sym} 100 730 0 0 {name=l85 lab=rd_p18}
C {lab_pin.sym} 80 700 0 0 {name=l86 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 100 800 0 0 {name=RD119 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 770 0 0 {name=l87 lab=rd_p18}
C {lab_pin.sym} 100 830 0 0 {name=l88 lab=rd_p19}
C {lab_pin.sym} 80 800 0 0 {name=l89 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 100 900 0 0 {name=RD120 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 870 0 0 {name=l90 lab=rd_p19}
C {lab_pin.sym} 100 930 0 0 {name=l91 lab=rd_p20}
C {lab_pin.sym} 80 900 0 0 {name=l92 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=RD121 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l93 lab=rd_p20}
C {lab_pin.sym} 200 30 0 0 {name=l94 lab=rd_p21}
C {lab_pin.sym} 180 0 0 0 {name=l95 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 200 100 0 0 {name=RD122 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 70 0 0 {name=l96 lab=rd_p21}
C {lab_pin.sym} 200 130 0 0 {name=l97 lab=rd_p22}
C {lab_pin.sym} 180 100 0 0 {name=l98 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=RD123 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 170 0 0 {name=l99 lab=rd_p22}
C {lab_pin.sym} 200 230 0 0 {name=l100 lab=rd_p23}
C {lab_pin.sym} 180 200 0 0 {name=l101 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 200 300 0 0 {name=RD124 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 270 0 0 {name=l102 lab=rd_p23}
C {lab_pin.sym} 200 330 0 0 {name=l103 lab=rd_p24}
C {lab_pin.sym} 180 300 0 0 {name=l104 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 200 400 0 0 {name=RD125 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 370 0 0 {name=l105 lab=rd_p24}
C {lab_pin.sym} 200 430 0 0 {name=l106 lab=rd_p25}
C {lab_pin.sym} 180 400 0 0 {name=l107 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 200 500 0 0 {name=RD126 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 470 0 0 {name=l108 lab=rd_p25}
C {lab_pin.sym} 200 530 0 0 {name=l109 lab=rd_p26}
C {lab_pin.sym} 180 500 0 0 {name=l110 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 200 600 0 0 {name=RD127 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 570 0 0 {name=l111 lab=rd_p26}
C {lab_pin.sym} 200 630 0 0 {name=l112 lab=rd_p27}
C {lab_pin.sym} 180 600 0 0 {name=l113 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 200 700 0 0 {name=RD128 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 670 0 0 {name=l114 lab=rd_p27}
C {lab_pin.sym} 200 730 0 0 {name=l115 lab=rd_p28}
C {lab_pin.sym} 180 700 0 0 {name=l116 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 200 800 0 0 {name=RD129 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 770 0 0 {name=l117 lab=rd_p28}
C {lab_pin.sym} 200 830 0 0 {name=l118 lab=rd_p29}
C {lab_pin.sym} 180 800 0 0 {name=l119 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 200 900 0 0 {name=RD130 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 870 0 0 {name=l120 lab=rd_p29}
C {lab_pin.sym} 200 930 0 0 {name=l121 lab=rd_p30}
C {lab_pin.sym} 180 900 0 0 {name=l122 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=RD131 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l123 lab=rd_p30}
C {lab_pin.sym} 300 30 0 0 {name=l124 lab=rd_p31}
C {lab_pin.sym} 280 0 0 0 {name=l125 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 300 100 0 0 {name=RD132 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 70 0 0 {name=l126 lab=rd_p31}
C {lab_pin.sym} 300 130 0 0 {name=l127 lab=rd_p32}
C {lab_pin.sym} 280 100 0 0 {name=l128 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 300 200 0 0 {name=RD133 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 170 0 0 {name=l129 lab=rd_p32}
C {lab_pin.sym} 300 230 0 0 {name=l130 lab=rd_p33}
C {lab_pin.sym} 280 200 0 0 {name=l131 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 300 300 0 0 {name=RD134 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 270 0 0 {name=l132 lab=rd_p33}
C {lab_pin.sym} 300 330 0 0 {name=l133 lab=rd_p34}
C {lab_pin.sym} 280 300 0 0 {name=l134 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 300 400 0 0 {name=RD135 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 370 0 0 {name=l135 lab=rd_p34}
C {lab_pin.sym} 300 430 0 0 {name=l136 lab=rd_p35}
C {lab_pin.sym} 280 400 0 0 {name=l137 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 300 500 0 0 {name=RD136 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 470 0 0 {name=l138 lab=rd_p35}
C {lab_pin.sym} 300 530 0 0 {name=l139 lab=rd_p36}
C {lab_pin.sym} 280 500 0 0 {name=l140 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 300 600 0 0 {name=RD137 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 570 0 0 {name=l141 lab=rd_p36}
C {lab_pin.sym} 300 630 0 0 {name=l142 lab=rd_p37}
C {lab_pin.sym} 280 600 0 0 {name=l143 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 300 700 0 0 {name=RD138 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 670 0 0 {name=l144 lab=rd_p37}
C {lab_pin.sym} 300 730 0 0 {name=l145 lab=rd_p38}
C {lab_pin.sym} 280 700 0 0 {name=l146 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 300 800 0 0 {name=RD139 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 770 0 0 {name=l147 lab=rd_p38}
C {lab_pin.sym} 300 830 0 0 {name=l148 lab=rd_p39}
C {lab_pin.sym} 280 800 0 0 {name=l149 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 300 900 0 0 {name=RD140 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 870 0 0 {name=l150 lab=rd_p39}
C {lab_pin.sym} 300 930 0 0 {name=l151 lab=rd_p40}
C {lab_pin.sym} 280 900 0 0 {name=l152 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RD141 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l153 lab=rd_p40}
C {lab_pin.sym} 400 30 0 0 {name=l154 lab=rd_p41}
C {lab_pin.sym} 380 0 0 0 {name=l155 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 400 100 0 0 {name=RD142 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 70 0 0 {name=l156 lab=rd_p41}
C {lab_pin.sym} 400 130 0 0 {name=l157 lab=rd_p42}
C {lab_pin.sym} 380 100 0 0 {name=l158 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=RD143 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 170 0 0 {name=l159 lab=rd_p42}
C {lab_pin.sym} 400 230 0 0 {name=l160 lab=rd_p43}
C {lab_pin.sym} 380 200 0 0 {name=l161 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=RD144 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 270 0 0 {name=l162 lab=rd_p43}
C {lab_pin.sym} 400 330 0 0 {name=l163 lab=rd_p44}
C {lab_pin.sym} 380 300 0 0 {name=l164 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 400 400 0 0 {name=RD145 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 370 0 0 {name=l165 lab=rd_p44}
C {lab_pin.sym} 400 430 0 0 {name=l166 lab=rd_p45}
C {lab_pin.sym} 380 400 0 0 {name=l167 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 400 500 0 0 {name=RD146 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 470 0 0 {name=l168 lab=rd_p45}
C {lab_pin.sym} 400 530 0 0 {name=l169 lab=rd_p46}
C {lab_pin.sym} 380 500 0 0 {name=l170 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=RD147 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 570 0 0 {name=l171 lab=rd_p46}
C {lab_pin.sym} 400 630 0 0 {name=l172 lab=rd_p47}
C {lab_pin.sym} 380 600 0 0 {name=l173 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 400 700 0 0 {name=RD148 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 670 0 0 {name=l174 lab=rd_p47}
C {lab_pin.sym} 400 730 0 0 {name=l175 lab=rd_p48}
C {lab_pin.sym} 380 700 0 0 {name=l176 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 400 800 0 0 {name=RD149 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 770 0 0 {name=l177 lab=rd_p48}
C {lab_pin.sym} 400 830 0 0 {name=l178 lab=rd_p49}
C {lab_pin.sym} 380 800 0 0 {name=l179 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 400 900 0 0 {name=RD150 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 870 0 0 {name=l180 lab=rd_p49}
C {lab_pin.sym} 400 930 0 0 {name=l181 lab=rd_p50}
C {lab_pin.sym} 380 900 0 0 {name=l182 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=RD151 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -30 0 0 {name=l183 lab=rd_p50}
C {lab_pin.sym} 500 30 0 0 {name=l184 lab=sump}
C {lab_pin.sym} 480 0 0 0 {name=l185 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M21 L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l186 lab=vdda}
C {lab_pin.sym} 780 0 0 0 {name=l187 lab=tn}
C {lab_pin.sym} 820 30 0 0 {name=l188 lab=drive_n}
C {lab_pin.sym} 820 0 0 0 {name=l189 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=M22 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 120 0 0 {name=l190 lab=drive_n}
C {lab_pin.sym} 780 150 0 0 {name=l191 lab=tn}
C {lab_pin.sym} 820 180 0 0 {name=l192 lab=vssa}
C {lab_pin.sym} 820 150 0 0 {name=l193 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=RA201 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l194 lab=v1n}
C {lab_pin.sym} 1000 30 0 0 {name=l195 lab=ra_n1}
C {lab_pin.sym} 980 0 0 0 {name=l196 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1000 100 0 0 {name=RA202 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 70 0 0 {name=l197 lab=ra_n1}
C {lab_pin.sym} 1000 130 0 0 {name=l198 lab=ra_n2}
C {lab_pin.sym} 980 100 0 0 {name=l199 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1000 200 0 0 {name=RA203 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 170 0 0 {name=l200 lab=ra_n2}
C {lab_pin.sym} 1000 230 0 0 {name=l201 lab=ra_n3}
C {lab_pin.sym} 980 200 0 0 {name=l202 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1000 300 0 0 {name=RA204 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 270 0 0 {name=l203 lab=ra_n3}
C {lab_pin.sym} 1000 330 0 0 {name=l204 lab=ra_n4}
C {lab_pin.sym} 980 300 0 0 {name=l205 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1000 400 0 0 {name=RA205 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 370 0 0 {name=l206 lab=ra_n4}
C {lab_pin.sym} 1000 430 0 0 {name=l207 lab=ra_n5}
C {lab_pin.sym} 980 400 0 0 {name=l208 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1000 500 0 0 {name=RA206 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 470 0 0 {name=l209 lab=ra_n5}
C {lab_pin.sym} 1000 530 0 0 {name=l210 lab=ra_n6}
C {lab_pin.sym} 980 500 0 0 {name=l211 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1000 600 0 0 {name=RA207 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 570 0 0 {name=l212 lab=ra_n6}
C {lab_pin.sym} 1000 630 0 0 {name=l213 lab=ra_n7}
C {lab_pin.sym} 980 600 0 0 {name=l214 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1000 700 0 0 {name=RA208 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 670 0 0 {name=l215 lab=ra_n7}
C {lab_pin.sym} 1000 730 0 0 {name=l216 lab=sumn}
C {lab_pin.sym} 980 700 0 0 {name=l217 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RD201 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l218 lab=drive_n}
C {lab_pin.sym} 1200 30 0 0 {name=l219 lab=rd_n1}
C {lab_pin.sym} 1180 0 0 0 {name=l220 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1200 100 0 0 {name=RD202 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 70 0 0 {name=l221 lab=rd_n1}
C {lab_pin.sym} 1200 130 0 0 {name=l222 lab=rd_n2}
C {lab_pin.sym} 1180 100 0 0 {name=l223 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1200 200 0 0 {name=RD203 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 170 0 0 {name=l224 lab=rd_n2}
C {lab_pin.sym} 1200 230 0 0 {name=l225 lab=rd_n3}
C {lab_pin.sym} 1180 200 0 0 {name=l226 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1200 300 0 0 {name=RD204 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 270 0 0 {name=l227 lab=rd_n3}
C {lab_pin.sym} 1200 330 0 0 {name=l228 lab=rd_n4}
C {lab_pin.sym} 1180 300 0 0 {name=l229 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1200 400 0 0 {name=RD205 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 370 0 0 {name=l230 lab=rd_n4}
C {lab_pin.sym} 1200 430 0 0 {name=l231 lab=rd_n5}
C {lab_pin.sym} 1180 400 0 0 {name=l232 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1200 500 0 0 {name=RD206 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 470 0 0 {name=l233 lab=rd_n5}
C {lab_pin.sym} 1200 530 0 0 {name=l234 lab=rd_n6}
C {lab_pin.sym} 1180 500 0 0 {name=l235 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=RD207 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 570 0 0 {name=l236 lab=rd_n6}
C {lab_pin.sym} 1200 630 0 0 {name=l237 lab=rd_n7}
C {lab_pin.sym} 1180 600 0 0 {name=l238 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1200 700 0 0 {name=RD208 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 670 0 0 {name=l239 lab=rd_n7}
C {lab_pin.sym} 1200 730 0 0 {name=l240 lab=rd_n8}
C {lab_pin.sym} 1180 700 0 0 {name=l241 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1200 800 0 0 {name=RD209 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 770 0 0 {name=l242 lab=rd_n8}
C {lab_pin.sym} 1200 830 0 0 {name=l243 lab=rd_n9}
C {lab_pin.sym} 1180 800 0 0 {name=l244 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1200 900 0 0 {name=RD210 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 870 0 0 {name=l245 lab=rd_n9}
C {lab_pin.sym} 1200 930 0 0 {name=l246 lab=rd_n10}
C {lab_pin.sym} 1180 900 0 0 {name=l247 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1300 0 0 0 {name=RD211 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l248 lab=rd_n10}
C {lab_pin.sym} 1300 30 0 0 {name=l249 lab=rd_n11}
C {lab_pin.sym} 1280 0 0 0 {name=l250 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1300 100 0 0 {name=RD212 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 70 0 0 {name=l251 lab=rd_n11}
C {lab_pin.sym} 1300 130 0 0 {name=l252 lab=rd_n12}
C {lab_pin.sym} 1280 100 0 0 {name=l253 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1300 200 0 0 {name=RD213 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 170 0 0 {name=l254 lab=rd_n12}
C {lab_pin.sym} 1300 230 0 0 {name=l255 lab=rd_n13}
C {lab_pin.sym} 1280 200 0 0 {name=l256 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1300 300 0 0 {name=RD214 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 270 0 0 {name=l257 lab=rd_n13}
C {lab_pin.sym} 1300 330 0 0 {name=l258 lab=rd_n14}
C {lab_pin.sym} 1280 300 0 0 {name=l259 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1300 400 0 0 {name=RD215 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 370 0 0 {name=l260 lab=rd_n14}
C {lab_pin.sym} 1300 430 0 0 {name=l261 lab=rd_n15}
C {lab_pin.sym} 1280 400 0 0 {name=l262 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1300 500 0 0 {name=RD216 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 470 0 0 {name=l263 lab=rd_n15}
C {lab_pin.sym} 1300 530 0 0 {name=l264 lab=rd_n16}
C {lab_pin.sym} 1280 500 0 0 {name=l265 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1300 600 0 0 {name=RD217 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 570 0 0 {name=l266 lab=rd_n16}
C {lab_pin.sym} 1300 630 0 0 {name=l267 lab=rd_n17}
C {lab_pin.sym} 1280 600 0 0 {name=l268 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1300 700 0 0 {name=RD218 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 670 0 0 {name=l269 lab=rd_n17}
C {lab_pin.sym} 1300 730 0 0 {name=l270 lab=rd_n18}
C {lab_pin.sym} 1280 700 0 0 {name=l271 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1300 800 0 0 {name=RD219 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 770 0 0 {name=l272 lab=rd_n18}
C {lab_pin.sym} 1300 830 0 0 {name=l273 lab=rd_n19}
C {lab_pin.sym} 1280 800 0 0 {name=l274 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1300 900 0 0 {name=RD220 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 870 0 0 {name=l275 lab=rd_n19}
C {lab_pin.sym} 1300 930 0 0 {name=l276 lab=rd_n20}
C {lab_pin.sym} 1280 900 0 0 {name=l277 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=RD221 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l278 lab=rd_n20}
C {lab_pin.sym} 1400 30 0 0 {name=l279 lab=rd_n21}
C {lab_pin.sym} 1380 0 0 0 {name=l280 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1400 100 0 0 {name=RD222 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 70 0 0 {name=l281 lab=rd_n21}
C {lab_pin.sym} 1400 130 0 0 {name=l282 lab=rd_n22}
C {lab_pin.sym} 1380 100 0 0 {name=l283 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1400 200 0 0 {name=RD223 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 170 0 0 {name=l284 lab=rd_n22}
C {lab_pin.sym} 1400 230 0 0 {name=l285 lab=rd_n23}
C {lab_pin.sym} 1380 200 0 0 {name=l286 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1400 300 0 0 {name=RD224 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 270 0 0 {name=l287 lab=rd_n23}
C {lab_pin.sym} 1400 330 0 0 {name=l288 lab=rd_n24}
C {lab_pin.sym} 1380 300 0 0 {name=l289 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1400 400 0 0 {name=RD225 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 370 0 0 {name=l290 lab=rd_n24}
C {lab_pin.sym} 1400 430 0 0 {name=l291 lab=rd_n25}
C {lab_pin.sym} 1380 400 0 0 {name=l292 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1400 500 0 0 {name=RD226 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 470 0 0 {name=l293 lab=rd_n25}
C {lab_pin.sym} 1400 530 0 0 {name=l294 lab=rd_n26}
C {lab_pin.sym} 1380 500 0 0 {name=l295 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1400 600 0 0 {name=RD227 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 570 0 0 {name=l296 lab=rd_n26}
C {lab_pin.sym} 1400 630 0 0 {name=l297 lab=rd_n27}
C {lab_pin.sym} 1380 600 0 0 {name=l298 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1400 700 0 0 {name=RD228 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 670 0 0 {name=l299 lab=rd_n27}
C {lab_pin.sym} 1400 730 0 0 {name=l300 lab=rd_n28}
C {lab_pin.sym} 1380 700 0 0 {name=l301 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1400 800 0 0 {name=RD229 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 770 0 0 {name=l302 lab=rd_n28}
C {lab_pin.sym} 1400 830 0 0 {name=l303 lab=rd_n29}
C {lab_pin.sym} 1380 800 0 0 {name=l304 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1400 900 0 0 {name=RD230 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 870 0 0 {name=l305 lab=rd_n29}
C {lab_pin.sym} 1400 930 0 0 {name=l306 lab=rd_n30}
C {lab_pin.sym} 1380 900 0 0 {name=l307 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=RD231 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l308 lab=rd_n30}
C {lab_pin.sym} 1500 30 0 0 {name=l309 lab=rd_n31}
C {lab_pin.sym} 1480 0 0 0 {name=l310 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1500 100 0 0 {name=RD232 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 70 0 0 {name=l311 lab=rd_n31}
C {lab_pin.sym} 1500 130 0 0 {name=l312 lab=rd_n32}
C {lab_pin.sym} 1480 100 0 0 {name=l313 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1500 200 0 0 {name=RD233 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 170 0 0 {name=l314 lab=rd_n32}
C {lab_pin.sym} 1500 230 0 0 {name=l315 lab=rd_n33}
C {lab_pin.sym} 1480 200 0 0 {name=l316 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1500 300 0 0 {name=RD234 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 270 0 0 {name=l317 lab=rd_n33}
C {lab_pin.sym} 1500 330 0 0 {name=l318 lab=rd_n34}
C {lab_pin.sym} 1480 300 0 0 {name=l319 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1500 400 0 0 {name=RD235 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 370 0 0 {name=l320 lab=rd_n34}
C {lab_pin.sym} 1500 430 0 0 {name=l321 lab=rd_n35}
C {lab_pin.sym} 1480 400 0 0 {name=l322 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1500 500 0 0 {name=RD236 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 470 0 0 {name=l323 lab=rd_n35}
C {lab_pin.sym} 1500 530 0 0 {name=l324 lab=rd_n36}
C {lab_pin.sym} 1480 500 0 0 {name=l325 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1500 600 0 0 {name=RD237 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 570 0 0 {name=l326 lab=rd_n36}
C {lab_pin.sym} 1500 630 0 0 {name=l327 lab=rd_n37}
C {lab_pin.sym} 1480 600 0 0 {name=l328 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1500 700 0 0 {name=RD238 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 670 0 0 {name=l329 lab=rd_n37}
C {lab_pin.sym} 1500 730 0 0 {name=l330 lab=rd_n38}
C {lab_pin.sym} 1480 700 0 0 {name=l331 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1500 800 0 0 {name=RD239 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 770 0 0 {name=l332 lab=rd_n38}
C {lab_pin.sym} 1500 830 0 0 {name=l333 lab=rd_n39}
C {lab_pin.sym} 1480 800 0 0 {name=l334 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1500 900 0 0 {name=RD240 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 870 0 0 {name=l335 lab=rd_n39}
C {lab_pin.sym} 1500 930 0 0 {name=l336 lab=rd_n40}
C {lab_pin.sym} 1480 900 0 0 {name=l337 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=RD241 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l338 lab=rd_n40}
C {lab_pin.sym} 1600 30 0 0 {name=l339 lab=rd_n41}
C {lab_pin.sym} 1580 0 0 0 {name=l340 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1600 100 0 0 {name=RD242 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 70 0 0 {name=l341 lab=rd_n41}
C {lab_pin.sym} 1600 130 0 0 {name=l342 lab=rd_n42}
C {lab_pin.sym} 1580 100 0 0 {name=l343 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1600 200 0 0 {name=RD243 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 170 0 0 {name=l344 lab=rd_n42}
C {lab_pin.sym} 1600 230 0 0 {name=l345 lab=rd_n43}
C {lab_pin.sym} 1580 200 0 0 {name=l346 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1600 300 0 0 {name=RD244 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 270 0 0 {name=l347 lab=rd_n43}
C {lab_pin.sym} 1600 330 0 0 {name=l348 lab=rd_n44}
C {lab_pin.sym} 1580 300 0 0 {name=l349 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1600 400 0 0 {name=RD245 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 370 0 0 {name=l350 lab=rd_n44}
C {lab_pin.sym} 1600 430 0 0 {name=l351 lab=rd_n45}
C {lab_pin.sym} 1580 400 0 0 {name=l352 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1600 500 0 0 {name=RD246 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 470 0 0 {name=l353 lab=rd_n45}
C {lab_pin.sym} 1600 530 0 0 {name=l354 lab=rd_n46}
C {lab_pin.sym} 1580 500 0 0 {name=l355 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=RD247 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 570 0 0 {name=l356 lab=rd_n46}
C {lab_pin.sym} 1600 630 0 0 {name=l357 lab=rd_n47}
C {lab_pin.sym} 1580 600 0 0 {name=l358 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1600 700 0 0 {name=RD248 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 670 0 0 {name=l359 lab=rd_n47}
C {lab_pin.sym} 1600 730 0 0 {name=l360 lab=rd_n48}
C {lab_pin.sym} 1580 700 0 0 {name=l361 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1600 800 0 0 {name=RD249 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 770 0 0 {name=l362 lab=rd_n48}
C {lab_pin.sym} 1600 830 0 0 {name=l363 lab=rd_n49}
C {lab_pin.sym} 1580 800 0 0 {name=l364 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1600 900 0 0 {name=RD250 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 870 0 0 {name=l365 lab=rd_n49}
C {lab_pin.sym} 1600 930 0 0 {name=l366 lab=rd_n50}
C {lab_pin.sym} 1580 900 0 0 {name=l367 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1700 0 0 0 {name=RD251 W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 -30 0 0 {name=l368 lab=rd_n50}
C {lab_pin.sym} 1700 30 0 0 {name=l369 lab=sumn}
C {lab_pin.sym} 1680 0 0 0 {name=l370 lab=vssa}
