nitro-notch comparator delay from clock to retimed decision for +1 mV and -1 mV

* supplies
vdigital vddd 0 {vddd}
vcommon cm 0 {vdd/2}

* summing node: 50 kohm from the integrator and 320 kohm from the direct dac on each side
* inputs step at the falling edges: three cycles of -20 mV, +1 mV, three of +20 mV, -1 mV
vsourcep sourcep cm pwl(0 -10m 375n -10m 376n 0.5m 500n 0.5m 501n 10m 875n 10m 876n -0.5m)
vsourcen cm sourcen pwl(0 -10m 375n -10m 376n 0.5m 500n 0.5m 501n 10m 875n 10m 876n -0.5m)
xrintp sourcep inp 0 sky130_fd_pr__res_high_po w=0.69 l=105.05
xrdirp sourcep inp 0 sky130_fd_pr__res_high_po w=0.69 l=678.3
xrintn sourcen inn 0 sky130_fd_pr__res_high_po w=0.69 l=105.05
xrdirn sourcen inn 0 sky130_fd_pr__res_high_po w=0.69 l=678.3

* clock with 0.2 ns edges, rising at 62.5 ns + k x 125 ns
vclock clocksource 0 pulse(0 {vddd} 62.5n 0.2n 0.2n 62.3n 125n)
rclock clocksource clk 100

* comparator with the timing block as clock driver and load
xcomp inp inn clkc outp outn vddd 0 comparator
xtiming clk outp outn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clkc dout dacp dacn dirp dirn
+ b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 b2_0 b2_1 b2_2 b2_3 b2_4 b2_5 osc1 osc2 off1 off2 link_on onb onc
+ b3_0 b3_1 b3_2 b3_3 b3_4 b3_5 b4_0 b4_1 b4_2 b4_3 b4_4 b4_5 vddd 0 timing

* wire load estimates
cwirep inp 0 15f
cwiren inn 0 15f
cwireclock clkc 0 10f
cwireoutp outp 0 5f
cwireoutn outn 0 5f

.control
save v(clkc) v(outp) v(outn) v(vddd)
tran 0.05n 1000n
let half = vecmax(v(vddd)) / 2

* state before each case, and the decision until the clock falls
let window = (time ge 425e-9) * (time le 435e-9)
let before_pos = vecmax(v(outp) * window)
let window = (time ge 480e-9) * (time le 495e-9)
let after_pos = vecmin(v(outp) + 10 * (1 - window))
let after_pos_other = vecmax(v(outn) * window)
let window = (time ge 925e-9) * (time le 935e-9)
let before_neg = vecmax(v(outn) * window)
let window = (time ge 980e-9) * (time le 995e-9)
let after_neg = vecmin(v(outn) + 10 * (1 - window))
let after_neg_other = vecmax(v(outp) * window)

* a wrong or missing decision stops the run here with an error
if before_pos > half or after_pos < half or after_pos_other > half
  echo "error: comparator missed the +1 mV decision"
  let failed = undefined_vector_positive
end
if before_neg > half or after_neg < half or after_neg_other > half
  echo "error: comparator missed the -1 mV decision"
  let failed = undefined_vector_negative
end

meas tran delay_pos trig v(clkc) val=$&half rise=1 td=430n targ v(outp) val=$&half rise=1 td=430n
meas tran delay_neg trig v(clkc) val=$&half rise=1 td=930n targ v(outn) val=$&half rise=1 td=930n
let delay_pos_ns = delay_pos * 1e9
let delay_neg_ns = delay_neg * 1e9
echo "delay_ns = $&delay_pos_ns"
echo "delay_ns = $&delay_neg_ns"
.endc

.end
