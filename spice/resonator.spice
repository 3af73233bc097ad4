* drawn as equal segments: each end adds about 280 ohm, so the lengths are set on the whole chain
.subckt rinput a b sub
* 55.1k, with the 1k source: full scale 0.556 vdda
x1 a n1 sub sky130_fd_pr__res_high_po w=1.41 l=28.7
x2 n1 n2 sub sky130_fd_pr__res_high_po w=1.41 l=28.7
x3 n2 n3 sub sky130_fd_pr__res_high_po w=1.41 l=28.7
x4 n3 n4 sub sky130_fd_pr__res_high_po w=1.41 l=28.7
x5 n4 n5 sub sky130_fd_pr__res_high_po w=1.41 l=28.7
x6 n5 n6 sub sky130_fd_pr__res_high_po w=1.41 l=28.7
x7 n6 n7 sub sky130_fd_pr__res_high_po w=1.41 l=28.7
x8 n7 b sub sky130_fd_pr__res_high_po w=1.41 l=28.7
.ends rinput

.subckt rdummy a b sub
* 56.1k: outer half of Rin plus the 1k source
x1 a n1 sub sky130_fd_pr__res_high_po w=1.41 l=29.24
x2 n1 n2 sub sky130_fd_pr__res_high_po w=1.41 l=29.24
x3 n2 n3 sub sky130_fd_pr__res_high_po w=1.41 l=29.24
x4 n3 n4 sub sky130_fd_pr__res_high_po w=1.41 l=29.24
x5 n4 n5 sub sky130_fd_pr__res_high_po w=1.41 l=29.24
x6 n5 n6 sub sky130_fd_pr__res_high_po w=1.41 l=29.24
x7 n6 n7 sub sky130_fd_pr__res_high_po w=1.41 l=29.24
x8 n7 b sub sky130_fd_pr__res_high_po w=1.41 l=29.24
.ends rdummy

.subckt rloop a b sub
* 40.2k: with the drawn core, both extreme crossings land 9 codes or more inside a range
x1 a n1 sub sky130_fd_pr__res_high_po w=1.41 l=27.89
x2 n1 n2 sub sky130_fd_pr__res_high_po w=1.41 l=27.89
x3 n2 n3 sub sky130_fd_pr__res_high_po w=1.41 l=27.89
x4 n3 n4 sub sky130_fd_pr__res_high_po w=1.41 l=27.89
x5 n4 n5 sub sky130_fd_pr__res_high_po w=1.41 l=27.89
x6 n5 b sub sky130_fd_pr__res_high_po w=1.41 l=27.89
.ends rloop

.subckt resonator inp inn vg1p vg1n v1p v1n vg2p vg2n v2p v2n osc_en rng
+ b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 b2_0 b2_1 b2_2 b2_3 b2_4 b2_5 cmo1 cmi1 cmo2 cmi2 ib1 ib2 ib3 vcm vdda vssa

* first integrator
xota1 vg1p vg1n v1p v1n vcm ib1 cmo1 cmi1 vdda vssa ota
xbank1 z1n vg1p z1p vg1n b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 rng vdda vssa capbank
xrz1p v1n z1n vssa sky130_fd_pr__res_high_po w=2.85 l=7.15  ; 958 ohm lead: the balanced banks lossy enough at ss_cold, under 0.0125 at tt and ff_hot
xrz1n v1p z1p vssa sky130_fd_pr__res_high_po w=2.85 l=7.15

* input resistors, split for the transmission gates
xrinap inp inap vssa rinput
xrinan inn inan vssa rinput
xrinbp inbp vg1p vssa rinput
xrinbn inbn vg1n vssa rinput

* dummy source in oscillator mode: outer half of Rin plus the 1k source
xrdump inbp dump vssa rdummy
xrdumn inbn dumn vssa rdummy

* resonator loop, Rf crossed
xrfp v2n vg1p vssa rloop
xrfn v2p vg1n vssa rloop
xr2p v1p vg2p vssa rloop   ; equal to Rf
xr2n v1n vg2n vssa rloop

* second integrator
xota2 vg2p vg2n v2p v2n vcm ib2 cmo2 cmi2 vdda vssa ota
xbank2 z2n vg2p z2p vg2n b2_0 b2_1 b2_2 b2_3 b2_4 b2_5 rng vdda vssa capbank
xrz2p v2n z2n vssa sky130_fd_pr__res_high_po w=2.85 l=7.15
xrz2n v2p z2p vssa sky130_fd_pr__res_high_po w=2.85 l=7.15

* oscillator mode
xosc v1p v1n vg1p vg1n inap inan inbp inbn dump dumn osc_en ib3 vcm vdda vssa oscnet

.ends resonator
