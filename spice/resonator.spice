.subckt resonator inp inn vg1p vg1n v1p v1n vg2p vg2n v2p v2n osc_en
+ b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 b2_0 b2_1 b2_2 b2_3 b2_4 b2_5 ib1 ib2 ib3 vcm vdda vssa

* first integrator
xota1 vg1p vg1n v1p v1n vcm ib1 cm1 cm1 vdda vssa ota
xbank1 z1n vg1p z1p vg1n b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 vdda vssa capbank
xrz1p v1n z1n vssa sky130_fd_pr__res_high_po w=2.85 l=7.62   ; 1 kohm lead: cancels the amplifier and switch lag at tt
xrz1n v1p z1p vssa sky130_fd_pr__res_high_po w=2.85 l=7.62

* input resistors, split for the transmission gates
xrinap inp inap vssa sky130_fd_pr__res_high_po w=1 l=168.46   ; 55.1k, with the 1k source: full scale 0.556 vdda
xrinan inn inan vssa sky130_fd_pr__res_high_po w=1 l=168.46
xrinbp inbp vg1p vssa sky130_fd_pr__res_high_po w=1 l=168.46
xrinbn inbn vg1n vssa sky130_fd_pr__res_high_po w=1 l=168.46

* dummy source in oscillator mode: outer half of Rin plus the 1k source
xrdump inbp dump vssa sky130_fd_pr__res_high_po w=1 l=171.54   ; 56.1k
xrdumn inbn dumn vssa sky130_fd_pr__res_high_po w=1 l=171.54

* resonator loop, Rf crossed
xrfp v2n vg1p vssa sky130_fd_pr__res_high_po w=1 l=122.61   ; 40.2k: ss_cold and ff_hot land 5 codes from the ends
xrfn v2p vg1n vssa sky130_fd_pr__res_high_po w=1 l=122.61
xr2p v1p vg2p vssa sky130_fd_pr__res_high_po w=1 l=122.61    ; equal to Rf
xr2n v1n vg2n vssa sky130_fd_pr__res_high_po w=1 l=122.61

* second integrator
xota2 vg2p vg2n v2p v2n vcm ib2 cm2 cm2 vdda vssa ota
xbank2 z2n vg2p z2p vg2n b2_0 b2_1 b2_2 b2_3 b2_4 b2_5 vdda vssa capbank
xrz2p v2n z2n vssa sky130_fd_pr__res_high_po w=2.85 l=7.62
xrz2n v2p z2p vssa sky130_fd_pr__res_high_po w=2.85 l=7.62

* oscillator mode
xosc v1p v1n vg1p vg1n inap inan inbp inbn dump dumn osc_en ib3 vcm vdda vssa oscnet

* wire load estimates
cw1 vg1p vssa 30f
cw2 vg1n vssa 30f
cw3 v1p vssa 40f
cw4 v1n vssa 40f
cw5 vg2p vssa 20f
cw6 vg2n vssa 20f
cw7 v2p vssa 40f
cw8 v2n vssa 40f
cw9 z1p vssa 10f
cw10 z1n vssa 10f
cw11 z2p vssa 10f
cw12 z2n vssa 10f
.ends resonator
