nitro-notch amplifier gain, unity-gain frequency and phase margin of both integrators in the resonator

vdd vdda 0 {vdd}
xbias ib1 ib2 ib3 ib4 ib5 ib6 vcm 0 0 vdda vdda 0 bias

* resonator input held at mid-supply through 1 kohm each side
vsrc src 0 {vdd/2}
rsp src inp 1k
rsn src inn 1k

* converting, mid code 100000 in both banks
xres inp inn vg1p vg1n v1p v1n vg2p vg2n v2p v2n 0 0
+ 0 0 0 0 0 vdda 0 0 0 0 0 vdda cm1 cm1 cm2 cm2 ib1 ib2 ib3 vcm vdda 0 resonator

* feedback dac and summing network, logic inputs held at one bit
xdac vdda 0 vg1p vg1n vdda 0 dac
xsum v1p v1n vdda 0 sump sumn vdda 0 summer

* res2's input switch, open: v1 loaded as in the modulator
xlink v1p v1n in3p in3n 0 vdda 0 link

* test signal at each virtual ground through 200 kohm, one amplifier at a time
vkp kp src dc 0 ac 0.5
vkn kn src dc 0 ac 0.5 180
rkp kp vg1p 200k
rkn kn vg1n 200k
vjp jp src dc 0 ac 0
vjn jn src dc 0 ac 0
rjp jp vg2p 200k
rjn jn vg2n 200k

.control
set num_threads=1
op

* Each amplifier is driven at its own virtual ground. Driven through the
* resonator input, the extracted core's v1/vg1 at ff_hot flattened near
* 1 dB from 100 to 400 MHz and rose above 500 MHz, while driven at vg1 the
* same netlist falls through 0 dB near 150 MHz (doc/design_notes.rst): some
* path from the input side (not isolated) outgrows the amplifier there. The second amplifier is
* driven at vg2 for a like reason: near its unity-gain frequency v2 picks
* up more through Rf from vg1 than from vg2.
foreach amp 1 2
  if $amp = 2
    alter vkp acmag = 0
    alter vkn acmag = 0
    alter vjp acmag = 0.5
    alter vjn acmag = 0.5
    alter @vjn[acphase] = 180
  end
  ac dec 40 1k 2g
  if $amp = 1
    let h = (v(v1p) - v(v1n))/(v(vg1p) - v(vg1n))
  else
    let h = (v(v2p) - v(v2n))/(v(vg2p) - v(vg2n))
  end
  let g = db(h)
  let ph = cph(h)*180/pi
  let gain = g[0]

  * first fall through 0 dB, interpolated in log frequency
  let n = length(g)
  let k = 1
  let kc = 0
  while k < n
    if kc = 0
      if g[k] < 0
        let kc = k
      end
    end
    let k = k + 1
  end
  if kc = 0
    echo "amplifier $amp: gain stays above 0 dB up to 2 GHz"
    quit 1
  end
  let a = g[kc-1]/(g[kc-1] - g[kc])
  let ugf = frequency[kc-1]*(frequency[kc]/frequency[kc-1])^a/1e6
  let pc = ph[kc-1] + a*(ph[kc] - ph[kc-1])
  let pw = pc - 360*floor((pc + 180)/360)
  let pm = 180 - abs(pw)
  echo a{$amp}_gain_db = $&gain
  echo a{$amp}_ugf_mhz = $&ugf
  echo a{$amp}_pm_deg = $&pm
end
.endc
.end
