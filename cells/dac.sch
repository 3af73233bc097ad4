v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=dp}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=dn}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=vgp}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=vgn}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=vdda}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vssa}
T {drivers under 0.2% of rdac at every corner} -400 -200 0 0 0.2 0.2 {}
T {rdac 180 kohm in four 45 kohm segments} 200 -220 0 0 0.2 0.2 {}
T {Width 0.5 holds the substrate capacitance near 14 fF, so the pulse is delayed about 0.5 ns, and 133 um2 still match to 0.2%.} 200 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 0 0 0 {name=M11 L=0.15 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -30 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} -320 0 0 0 {name=l2 lab=dp}
C {lab_pin.sym} -280 30 0 0 {name=l3 lab=drive_p}
C {lab_pin.sym} -280 0 0 0 {name=l4 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -300 150 0 0 {name=M12 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 120 0 0 {name=l5 lab=drive_p}
C {lab_pin.sym} -320 150 0 0 {name=l6 lab=dp}
C {lab_pin.sym} -280 180 0 0 {name=l7 lab=vssa}
C {lab_pin.sym} -280 150 0 0 {name=l8 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R11 W=0.5 L=66.37 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l9 lab=drive_p}
C {lab_pin.sym} 0 30 0 0 {name=l10 lab=tap_p1}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 0 120 0 0 {name=R12 W=0.5 L=66.37 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 90 0 0 {name=l12 lab=tap_p1}
C {lab_pin.sym} 0 150 0 0 {name=l13 lab=tap_p2}
C {lab_pin.sym} -20 120 0 0 {name=l14 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 0 240 0 0 {name=R13 W=0.5 L=66.37 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 210 0 0 {name=l15 lab=tap_p2}
C {lab_pin.sym} 0 270 0 0 {name=l16 lab=tap_p3}
C {lab_pin.sym} -20 240 0 0 {name=l17 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 0 360 0 0 {name=R14 W=0.5 L=66.37 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 330 0 0 {name=l18 lab=tap_p3}
C {lab_pin.sym} 0 390 0 0 {name=l19 lab=vgp}
C {lab_pin.sym} -20 360 0 0 {name=l20 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M21 L=0.15 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l21 lab=vdda}
C {lab_pin.sym} 280 0 0 0 {name=l22 lab=dn}
C {lab_pin.sym} 320 30 0 0 {name=l23 lab=drive_n}
C {lab_pin.sym} 320 0 0 0 {name=l24 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=M22 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 120 0 0 {name=l25 lab=drive_n}
C {lab_pin.sym} 280 150 0 0 {name=l26 lab=dn}
C {lab_pin.sym} 320 180 0 0 {name=l27 lab=vssa}
C {lab_pin.sym} 320 150 0 0 {name=l28 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R21 W=0.5 L=66.37 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l29 lab=drive_n}
C {lab_pin.sym} 600 30 0 0 {name=l30 lab=tap_n1}
C {lab_pin.sym} 580 0 0 0 {name=l31 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 600 120 0 0 {name=R22 W=0.5 L=66.37 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 90 0 0 {name=l32 lab=tap_n1}
C {lab_pin.sym} 600 150 0 0 {name=l33 lab=tap_n2}
C {lab_pin.sym} 580 120 0 0 {name=l34 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 600 240 0 0 {name=R23 W=0.5 L=66.37 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 210 0 0 {name=l35 lab=tap_n2}
C {lab_pin.sym} 600 270 0 0 {name=l36 lab=tap_n3}
C {lab_pin.sym} 580 240 0 0 {name=l37 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 600 360 0 0 {name=R24 W=0.5 L=66.37 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 330 0 0 {name=l38 lab=tap_n3}
C {lab_pin.sym} 600 390 0 0 {name=l39 lab=vgn}
C {lab_pin.sym} 580 360 0 0 {name=l40 lab=vssa}
