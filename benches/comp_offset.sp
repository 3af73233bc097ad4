nitro-notch comparator input offset by bisection of the decision threshold

* supplies
vdigital vddd 0 {vddd}
vcommon cm 0 {vdd/2}

* summing node: 50 kohm from the integrator and 320 kohm from the direct dac on each side
vsourcep sourcep cm dc 0
vsourcen cm sourcen dc 0
xrintp sourcep inp 0 sky130_fd_pr__res_high_po w=0.69 l=105.05
xrdirp sourcep inp 0 sky130_fd_pr__res_high_po w=0.69 l=678.3
xrintn sourcen inn 0 sky130_fd_pr__res_high_po w=0.69 l=105.05
xrdirn sourcen inn 0 sky130_fd_pr__res_high_po w=0.69 l=678.3

* one rising clock edge with 0.2 ns edges at 10 ns
vclock clocksource 0 pulse(0 {vddd} 10n 0.2n 0.2n 62.3n 125n)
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
save v(outp) v(outn) v(vddd)

* every trial is one decision from reset, read from 50 to 60 ns after the edge
set low = -30e-3
set high = 30e-3

* the threshold must lie between the two ends
let side = $low / 2
alter vsourcep dc = $&side
alter vsourcen dc = $&side
tran 0.1n 70n
let window = time ge 60e-9
if vecmax(v(outp) * window) > vecmax(v(vddd)) / 2 or vecmin(v(outn) + 10 * (1 - window)) < vecmax(v(vddd)) / 2
  echo "error: comparator decides positive at -30 mV"
  let failed = undefined_vector_low
end
destroy all

let side = $high / 2
alter vsourcep dc = $&side
alter vsourcen dc = $&side
tran 0.1n 70n
let window = time ge 60e-9
if vecmin(v(outp) + 10 * (1 - window)) < vecmax(v(vddd)) / 2 or vecmax(v(outn) * window) > vecmax(v(vddd)) / 2
  echo "error: comparator decides negative at +30 mV"
  let failed = undefined_vector_high
end
destroy all

* bisection to 60 mV / 2^11 for the input at which the decision flips
repeat 11
  let middle = ($low + $high) / 2
  let side = middle / 2
  alter vsourcep dc = $&side
  alter vsourcen dc = $&side
  tran 0.1n 70n
  let window = time ge 60e-9
  if vecmin(v(outp) + 10 * (1 - window)) > vecmax(v(vddd)) / 2
    set high = "$&middle"
  else
    set low = "$&middle"
  end
  destroy all
end

let offset_mv = ($low + $high) / 2 * 1e3
echo "offset_mv = $&offset_mv"
.endc

.end
