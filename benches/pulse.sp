nitro-notch loop pulse response at the comparator input
* resonator, DACs and summer wired as in the modulator; one DAC pulse of a one bit

vdda vdda 0 {vdd}
vsrcp sigp 0 {vdd/2}
vsrcn sign 0 {vdd/2}
rsp sigp inp 1k
rsn sign inn 1k
vosc osc_en 0 0

* the range and code that the search picks at tt on the drawn core (range 1, code 17): bank 1 at 9, bank 2 at 8
vrng rng 0 {vdd}
vb1_0 b1_0 0 {vdd}
vb1_1 b1_1 0 0
vb1_2 b1_2 0 0
vb1_3 b1_3 0 {vdd}
vb1_4 b1_4 0 0
vb1_5 b1_5 0 0
vb2_0 b2_0 0 0
vb2_1 b2_1 0 0
vb2_2 b2_2 0 0
vb2_3 b2_3 0 {vdd}
vb2_4 b2_4 0 0
vb2_5 b2_5 0 0

xbias ib1 ib2 ib3 ib4 ib5 ib6 vcm 0 0 vdda vdda 0 bias
xres inp inn vg1p vg1n v1p v1n vg2p vg2n v2p v2n osc_en rng
+ b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 b2_0 b2_1 b2_2 b2_3 b2_4 b2_5 cm1 cm1 cm2 cm2 ib1 ib2 ib3 vcm vdda 0 resonator
xdac dacp dacn vg1p vg1n vdda 0 dac
xsum v1p v1n dirp dirn sump sumn vdda 0 summer
xcmp sumn sump clkc cmpp cmpn vdda 0 comparator
vclk clkc 0 0
* mode 2's loads from res2's path: the open link on v1, summer4's open branches on v2 and the sum
xlink v1p v1n in3p in3n 0 vdda 0 link
xsum4 v2p v2n vcm vcm sump sumn 0 0 vdda 0 summer4

* sample instant 0 at 2 us; the one bit reaches the DACs 1.5 periods later, plus 1 ns of logic
vp dacp 0 pwl(0 0 2.1885u 0 2.1887u {vdd} 2.3135u {vdd} 2.3137u 0)
vdirp dirp 0 pwl(0 0 2.1885u 0 2.1887u {vdd} 2.3135u {vdd} 2.3137u 0)
vn dacn 0 0
vdirn dirn 0 0

.control
tran 1n 3u 0 2n
let sum = v(sumn) - v(sump)
meas tran s0 find sum at=2u
meas tran s2 find sum at=2.25u
meas tran s3 find sum at=2.375u
meas tran s4 find sum at=2.5u
meas tran s5 find sum at=2.625u
meas tran s6 find sum at=2.75u
let p2 = s2 - s0
let r3 = (s3 - s0) / p2
let r4 = (s4 - s0) / p2
let r5 = (s5 - s0) / p2
let r6 = (s6 - s0) / p2
let p2_mv = 1000 * p2
echo "p2_mv = $&p2_mv"
echo "r3 = $&r3"
echo "r4 = $&r4"
echo "r5 = $&r5"
echo "r6 = $&r6"
.endc
.end
