.subckt modulator inp inn clk dout osc_en rng code0 code1 code2 code3 code4 code5 code6 vdda vssa vddd vssd

xbias ib1 ib2 ib3 ib4 ib5 ib6 vcm vssa vssa vdda vdda vssa bias
xres inp inn vg1p vg1n v1p v1n vg2p vg2n v2p v2n osc_en rng
+ b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 b2_0 b2_1 b2_2 b2_3 b2_4 b2_5 cm1 cm1 cm2 cm2 ib1 ib2 ib3 vcm vdda vssa resonator
xdac dacp dacn vg1p vg1n vdda vssa dac
xsum v1p v1n dirp dirn sump sumn vdda vssa summer

* summer outputs cross into the comparator: the a path and T3 then read +1 at 2 Ts for a one
xcmp sumn sump clkc cmpp cmpn vddd vssd comparator
xtim clk cmpp cmpn osc_en code0 code1 code2 code3 code4 code5 code6 clkc dout dacp dacn dirp dirn
+ b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 b2_0 b2_1 b2_2 b2_3 b2_4 b2_5 vddd vssd timing

* wire load estimates
cw1 sump vssa 15f
cw2 sumn vssa 15f
cw3 dacp vssd 10f
cw4 dacn vssd 10f
cw5 dirp vssd 10f
cw6 dirn vssd 10f
cw7 clkc vssd 10f
cw8 cmpp vssd 5f
cw9 cmpn vssd 5f
cw10 vcm vssa 50f
cw11 ib1 vssa 20f
cw12 ib2 vssa 20f
cw13 ib3 vssa 20f
.ends modulator
