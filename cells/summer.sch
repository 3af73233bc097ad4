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
T {ra 8 units, rd 57 units (ratio 7.125): modulus margin with the sndr held, design notes} -600 -180 0 0 0.2 0.2 {}
T {width 0.69 for a t3 step settled in 25 ns at ss_cold} -600 -160 0 0 0.2 0.2 {}
T {direct dac drivers near 0.13% of rd} -600 -140 0 0 0.2 0.2 {}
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
T {each chain is one instance array of separate units, so every unit draws its own mismatch} -600 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -200 0 0 0 {name=RA1[1:8] W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 -30 0 0 {name=l9 lab=v1p,ra_p[1:7]}
C {lab_pin.sym} -200 30 0 0 {name=l10 lab=ra_p[1:7],sump}
C {lab_pin.sym} -220 0 0 0 {name=l11 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RD1[1:57] W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l12 lab=drive_p,rd_p[1:56]}
C {lab_pin.sym} 0 30 0 0 {name=l13 lab=rd_p[1:56],sump}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=RA2[1:8] W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l15 lab=v1n,ra_n[1:7]}
C {lab_pin.sym} 1000 30 0 0 {name=l16 lab=ra_n[1:7],sumn}
C {lab_pin.sym} 980 0 0 0 {name=l17 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RD2[1:57] W=0.69 L=12.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l18 lab=drive_n,rd_n[1:56]}
C {lab_pin.sym} 1200 30 0 0 {name=l19 lab=rd_n[1:56],sumn}
C {lab_pin.sym} 1180 0 0 0 {name=l20 lab=vssa}
