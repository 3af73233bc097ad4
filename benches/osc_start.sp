nitro-notch oscillator start-up from a supply ramp
* oscillator mode at the mid code, input open; the kit's devices are silent in transient, so a seeded
* noise current at the first virtual ground stands in for the resonator's own noise
.param noise_sd=1n

vdda vdda 0 dc {vdd} pwl(0 0 1u {vdd})
vbits bit_high 0 dc {vdd} pwl(0 0 1u {vdd})
vosc osc_en 0 dc {vdd} pwl(0 0 1u {vdd})
xbias ib1 ib2 ib3 ib4 ib5 ib6 vcm 0 0 vdda vdda 0 bias
xres inp inn vg1p vg1n v1p v1n vg2p vg2n v2p v2n osc_en 0
+ 0 0 0 0 0 bit_high 0 0 0 0 0 bit_high cm1 cm1 cm2 cm2 ib1 ib2 ib3 vcm vdda 0 resonator
xdac 0 0 vg1p vg1n vdda 0 dac
xsum v1p v1n 0 0 sump sumn vdda 0 summer
xcmp sumn sump 0 cmpp cmpn vdda 0 comparator
rinp inp 0 1g
rinn inn 0 1g
inoise vg1p vg1n dc 0 ac 1 trrandom(2 10n 0 {noise_sd})

.control
* operating point at full supply for .noise, the ramp for the transient
* noise density at vg1 that gives the resonator's own output noise, its resistors included
* (res_high_po is noisy under the sign-off models, resistor_noise bench)
noise v(v1p,v1n) inoise lin 2 1.99meg 2.01meg
setplot noise1
let density = inoise_spectrum[0]
let sd = density / sqrt(2 * 10e-9)
let noise_pa = density * 1e12
echo "noise_pa_rthz = $&noise_pa"
set sd_value = "$&sd"
alterparam noise_sd = $sd_value
reset
tran 10n 110u 0 10n
let amplitude = abs(v(v1p,v1n))
meas tran start_s when amplitude=0.1 cross=1
let start_us = start_s * 1e6
echo "start_us = $&start_us"

* waveforms for the datasheet's plot (doc/plots.py)
set wr_singlescale
set wr_vecnames
wrdata osc_start_waves.txt v(v1p,v1n) v(vdda)
.endc
.end
