* written for tests/test_merge.py: a flat netlist shaped like Magic's, three fingers of one
* transistor with the shared source's area on one finger, a finger drawn the other way round,
* two MIM units, a resistor, a zero and a non-zero parasitic capacitor
.subckt resonator vg1p vg1n v1p v1n vg2p vg2n v2p v2n vcm cmo1 cmi1 ib1 cmo2 cmi2
+ ib2 inp inn osc_en ib3 rng b1_0 b2_0 b1_1 b2_1 b1_2 b2_2 b1_3 b2_3 b1_4 b2_4 b1_5
+ b2_5 vdda vssa
X0 tail ib1 vssa vssa sky130_fd_pr__nfet_01v8_lvt ad=0.6 pd=4 as=3 ps=20 w=2 l=1
X1 tail ib1 vssa vssa sky130_fd_pr__nfet_01v8_lvt ad=0.6 pd=4 as=0 ps=0 w=2 l=1
X2 vssa ib1 tail vssa sky130_fd_pr__nfet_01v8_lvt ad=0 pd=0 as=0.6 ps=4 w=2 l=1
X3 v1p vg1p sky130_fd_pr__cap_mim_m3_1 l=2.67 w=2.67
X4 v1p vg1p sky130_fd_pr__cap_mim_m3_1 l=2.67 w=2.67
X5 inp vg1p vssa sky130_fd_pr__res_high_po_1p41 l=28.7
C0 v1p vssa 0
C1 v1p vg1p 1.5f
.ends
