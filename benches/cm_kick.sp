nitro-notch common-mode kick: settling and ring of both integrators' output common mode after a common-mode current step

vdd vdda 0 {vdd}
xbias ib1 ib2 ib3 ib4 ib5 ib6 vcm 0 0 vdda vdda 0 bias

* resonator input held at mid-supply through 1 kohm each side
vsrc src 0 {vdd/2}
rsp src inp 1k
rsn src inn 1k

* converting, mid code 100000 in both banks, each cmo on its own cmi
xres inp inn vg1p vg1n v1p v1n vg2p vg2n v2p v2n 0 0
+ 0 0 0 0 0 vdda 0 0 0 0 0 vdda cm1 cm1 cm2 cm2 ib1 ib2 ib3 vcm vdda 0 resonator

* feedback dac and summing network, logic inputs held at one bit
xdac vdda 0 vg1p vg1n vdda 0 dac
xsum v1p v1n vdda 0 sump sumn vdda 0 summer

* common-mode current step at 0.5 us, 1 ns edge
* 1 uA puts 40 mV across R2 and about 25 mV on vg1 through Rin, Rf and Rdac in parallel. The
* outputs' common mode then moves by a few tens of mV, far above the solver's noise and small
* against the amplifiers' swing.
ik1p 0 vg1p pwl(0 0 0.5u 0 0.501u 1u)
ik1n 0 vg1n pwl(0 0 0.5u 0 0.501u 1u)
ik2p 0 vg2p pwl(0 0 0.5u 0 0.501u 1u)
ik2n 0 vg2n pwl(0 0 0.5u 0 0.501u 1u)

.control
set num_threads=1
save v(v1p) v(v1n) v(v2p) v(v2n)
tran 0.5n 4u 0 0.5n
let reached = vecmax(time)
if reached lt 3.999u
  echo "error: transient stopped at $&reached s"
  quit 1
end
linearize

let kick = 0.5u
let hold = 3.5u
let after = time ge kick
let tail = time ge hold
let big = 1

foreach node 1 2
  if $node = 1
    let c = (v(v1p) + v(v1n))/2
  else
    let c = (v(v2p) + v(v2n))/2
  end

  * deviation from the final value, the mean of the last 0.5 us
  let final = mean(c*tail)/mean(tail)
  let d = (c - final)*after
  let dmax = vecmax(abs(d))

  * first lobe: opens where the deviation first passes 10% of its largest, in either sign, and
  * closes where it first crosses the final value
  let up = vecmin(time + big*(1 - (d gt 0.1*dmax)))
  let down = vecmin(time + big*(1 - (d lt -0.1*dmax)))
  let sense = 1
  let open = up
  if down lt up
    let sense = -1
    let open = down
  end
  let crossed = (time gt open)*(sense*d le 0)
  let close = vecmin(time + big*(1 - crossed))
  let lobe = (time ge open)*(time le close)

  * first peak, the largest deviation in the first lobe, which is the step's own deviation when
  * the response approaches from one side; second peak, the largest deviation of the other
  * sign after it, 0 when the deviation never changes sign
  let first = vecmax(sense*d*lobe)
  let first_time = vecmin(time + big*(1 - lobe*(sense*d ge first)))
  let second = vecmax(-sense*d*(time gt first_time))

  * settling to within 2% of the first peak
  let band = 0.02*first
  let last_out = vecmax(time*(abs(d) gt band))
  let settle = 1e6*(last_out - kick)

  * drift before the kick, against the value at the kick
  let start = vecmax(c*(time gt kick - 1n)*(time lt kick))
  let before = (time ge 0.1u)*(time lt kick)
  let drift = vecmax(abs(c - start)*before)

  if dmax lt 1m
    echo "error: v$node common mode moved under 1 mV, too little to read a ring"
    quit 1
  end
  if drift gt band
    echo "error: v$node common mode drifted $&drift V before the kick"
    quit 1
  end
  if last_out ge hold
    echo "error: v$node common mode still outside 2% of its first peak in the last 0.5 us"
    echo "first peak $&first V, largest deviation $&dmax V, second peak $&second V"
    quit 1
  end

  if $node = 1
    let settle1 = settle
    let ratio1 = second/first
    let first1 = 1e3*first
  else
    let settle2 = settle
    let ratio2 = second/first
    let first2 = 1e3*first
  end
end

let ratio = ratio1
if ratio2 gt ratio1
  let ratio = ratio2
end
echo "v1_settle_us = $&settle1"
echo "v2_settle_us = $&settle2"
echo "v1_first_peak_mv = $&first1"
echo "v2_first_peak_mv = $&first2"
echo "v1_ring_ratio = $&ratio1"
echo "v2_ring_ratio = $&ratio2"
echo "ring_ratio = $&ratio"
.endc
.end
