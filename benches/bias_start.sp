nitro-notch bias start-up: ib1 settling after supply ramps of 1 us and 1 ms

* ramp of 1 us
vfast vdd_fast 0 pwl(0 0 1u {vdd})
xfast ib1_fast ib2_fast ib3_fast ib4_fast ib5_fast ib6_fast vcm_fast 0 0 vdd_fast vdd_fast 0 bias
vprobe_fast ib1_fast load1_fast 0
xd1_fast load1_fast load1_fast 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2_fast ib2_fast ib2_fast 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3_fast ib3_fast ib3_fast 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vcm load: cmfb reference gates and the oscillator-mode resistor pair to an amplifier output at common mode
xg1_fast 0 vcm_fast 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xg2_fast 0 vcm_fast 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrp_fast vcm_fast out_fast 0 sky130_fd_pr__res_high_po W=0.5 L=163.77 mult=1 m=1
xrn_fast vcm_fast out_fast 0 sky130_fd_pr__res_high_po W=0.5 L=163.77 mult=1 m=1
xru_fast vdd_fast out_fast 0 sky130_fd_pr__res_high_po W=1 L=45 mult=1 m=1
xrl_fast out_fast 0 0 sky130_fd_pr__res_high_po W=1 L=45 mult=1 m=1

* ramp of 1 ms
vslow vdd_slow 0 pwl(0 0 1m {vdd})
xslow ib1_slow ib2_slow ib3_slow ib4_slow ib5_slow ib6_slow vcm_slow 0 0 vdd_slow vdd_slow 0 bias
vprobe_slow ib1_slow load1_slow 0
xd1_slow load1_slow load1_slow 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2_slow ib2_slow ib2_slow 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3_slow ib3_slow ib3_slow 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg1_slow 0 vcm_slow 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xg2_slow 0 vcm_slow 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrp_slow vcm_slow out_slow 0 sky130_fd_pr__res_high_po W=0.5 L=163.77 mult=1 m=1
xrn_slow vcm_slow out_slow 0 sky130_fd_pr__res_high_po W=0.5 L=163.77 mult=1 m=1
xru_slow vdd_slow out_slow 0 sky130_fd_pr__res_high_po W=1 L=45 mult=1 m=1
xrl_slow out_slow 0 0 sky130_fd_pr__res_high_po W=1 L=45 mult=1 m=1

.control
save i(vprobe_fast) i(vprobe_slow)
tran 20n 1.1m 0 50n

* each window runs 100 us past its ramp's end
let window = 100u
let fast_end = 1u
let slow_end = 1m
meas tran fast_final find i(vprobe_fast) at=101u
meas tran slow_final find i(vprobe_slow) at=1.1m

* latest sample outside the 5% band, to within one 50 ns step
let fast_out = abs(i(vprobe_fast) - fast_final) gt 0.05*fast_final
let fast_last = vecmax(fast_out * (time ge fast_end) * (time le fast_end + window) * time)
let slow_out = abs(i(vprobe_slow) - slow_final) gt 0.05*slow_final
let slow_last = vecmax(slow_out * (time ge slow_end) * time)
let fast_settle = 0
if fast_last gt fast_end
  let fast_settle = 1e6 * (fast_last - fast_end)
end
let slow_settle = 0
if slow_last gt slow_end
  let slow_settle = 1e6 * (slow_last - slow_end)
end

* a reference left in its zero-current state never settled within the window
if fast_final lt 5u or fast_final gt 20u
  let fast_settle = 1e6 * window
end
if slow_final lt 5u or slow_final gt 20u
  let slow_settle = 1e6 * window
end

let fast_ua = 1e6 * fast_final
let slow_ua = 1e6 * slow_final
echo "settle_us = $&fast_settle"
echo "ib_final_ua = $&fast_ua"
echo "settle_us = $&slow_settle"
echo "ib_final_ua = $&slow_ua"

* waveforms for the datasheet's plot (doc/plots.py)
set wr_singlescale
set wr_vecnames
wrdata bias_start_waves.txt i(vprobe_fast) i(vprobe_slow)
.endc
