.subckt modulator inp inn clk dout osc_en rng code0 code1 code2 code3 code4 code5 code6 order4 pd osc_en2 rng2
+ code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 code2_6 vdda vssa vddd vssd

xbias ib1 ib2 ib3 ib4 ib5 ib6 vcm pd off1 off2 vdda vssa bias
* res1 oscillates in its own trim (osc1); its mirrors stop in res2's (off1)
xres inp inn vg1p vg1n v1p v1n vg2p vg2n v2p v2n osc1 rng
+ b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 b2_0 b2_1 b2_2 b2_3 b2_4 b2_5 cm1 cm1 cm2 cm2 ib1 ib2 ib3 vcm vdda vssa resonator
xdac dacp dacn vg1p vg1n vdda vssa dac
xsum v1p v1n dirp dirn sump sumn vdda vssa summer

* res2, the same drawn core, fed from v1 through the link (open in mode 2 and in either trim)
xlink v1p v1n in3p in3n link_on vdda vssa link
xres2 in3p in3n vg3p vg3n v3p v3n vg4p vg4n v4p v4n osc2 rng2
+ b3_0 b3_1 b3_2 b3_3 b3_4 b3_5 b4_0 b4_1 b4_2 b4_3 b4_4 b4_5 cm3 cm3 cm4 cm4 ib4 ib5 ib6 vcm vdda vssa resonator
xsum4 v2p v2n v3p v3n sump sumn onb onc vdda vssa summer4

* summer outputs cross into the comparator: the a path and T3 then read +1 at 2 Ts for a one
xcmp sumn sump clkc cmpp cmpn vddd vssd comparator
xtim clk cmpp cmpn osc_en code0 code1 code2 code3 code4 code5 code6 order4 pd osc_en2
+ code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 code2_6 clkc dout dacp dacn dirp dirn
+ b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 b2_0 b2_1 b2_2 b2_3 b2_4 b2_5 osc1 osc2 off1 off2 link_on onb onc
+ b3_0 b3_1 b3_2 b3_3 b3_4 b3_5 b4_0 b4_1 b4_2 b4_3 b4_4 b4_5 vddd vssd timing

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
* res2 beside res1: its bias, vcm and input runs, the branches to the sum, the mode lines
cw14 ib4 vssa 20f
cw15 ib5 vssa 20f
cw16 ib6 vssa 20f
cw17 vcm vssa 50f
cw18 in3p vssa 20f
cw19 in3n vssa 20f
cw20 v2p vssa 15f
cw21 v2n vssa 15f
cw22 v3p vssa 15f
cw23 v3n vssa 15f
cw24 osc1 vssd 10f
cw25 osc2 vssd 10f
cw26 off1 vssd 10f
cw27 off2 vssd 10f
cw28 link_on vssd 10f
cw29 onb vssd 10f
cw30 onc vssd 10f
.ends modulator
