nitro-notch amplifier common-mode loop phase margin of both integrators, loop opened at cmo and cmi


vdd vdda 0 {vdd}
vsrc src 0 {vdd/2}

* first amplifier's loop opened
xbias1 ib1a ib2a ib3a ib4a ib5a ib6a vcma 0 0 vdda vdda 0 bias
rspa src inpa 1k
rsna src inna 1k
xresa inpa inna vg1pa vg1na v1pa v1na vg2pa vg2na v2pa v2na 0 0
+ 0 0 0 0 0 vdda 0 0 0 0 0 vdda cmoa cmia cm2a cm2a ib1a ib2a ib3a vcma vdda 0 resonator
xdaca vdda 0 vg1pa vg1na vdda 0 dac
xsuma v1pa v1na vdda 0 sumpa sumna vdda 0 summer
vza cmia cmoa dc 0 ac 1
iza 0 cmia dc 0 ac 0

* second amplifier's loop opened
xbias2 ib1b ib2b ib3b ib4b ib5b ib6b vcmb 0 0 vdda vdda 0 bias
rspb src inpb 1k
rsnb src innb 1k
xresb inpb innb vg1pb vg1nb v1pb v1nb vg2pb vg2nb v2pb v2nb 0 0
+ 0 0 0 0 0 vdda 0 0 0 0 0 vdda cm1b cm1b cmob cmib ib1b ib2b ib3b vcmb vdda 0 resonator
xdacb vdda 0 vg1pb vg1nb vdda 0 dac
xsumb v1pb v1nb vdda 0 sumpb sumnb vdda 0 summer
vzb cmib cmob dc 0 ac 1
izb 0 cmib dc 0 ac 0

.control
set num_threads=1
op

* The load gates on cmi are comparable to the error amplifier's diode on
* cmo, so an L and C break would drop that pole. The return ratio is taken
* instead from a voltage and a current injection at the break (Middlebrook),
* which keeps both impedances in place.
ac dec 40 1k 2g
let tva = -v(cmoa)/v(cmia)
let tvb = -v(cmob)/v(cmib)
alter vza acmag = 0
alter vzb acmag = 0
alter iza acmag = 1
alter izb acmag = 1
ac dec 40 1k 2g
let iya = -i(vza)
let iyb = -i(vzb)
let tia = -iya/(iya + 1)
let tib = -iyb/(iyb + 1)
let tva = ac1.tva
let tvb = ac1.tvb
let ta = (tva*tia - 1)/(tva + tia + 2)
let tb = (tvb*tib - 1)/(tvb + tib + 2)

foreach amp 1 2
  if $amp = 1
    let t = ta
  else
    let t = tb
  end
  let g = db(t)
  let ph = cph(t)*180/pi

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
    echo "amplifier $amp: common-mode loop gain stays above 0 dB up to 2 GHz"
    quit 1
  end
  if g[0] < 0
    echo "amplifier $amp: common-mode loop gain below 0 dB at 1 kHz"
    quit 1
  end
  let a = g[kc-1]/(g[kc-1] - g[kc])
  let pc = ph[kc-1] + a*(ph[kc] - ph[kc-1])
  let pw = pc - 360*floor((pc + 180)/360)
  let pm = 180 - abs(pw)
  echo a{$amp}_pm_deg = $&pm
end
.endc
.end
