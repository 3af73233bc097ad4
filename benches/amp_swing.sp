nitro-notch amplifier output swing of both integrators in the resonator, gap to each rail

* An output is linear while the amplifier's loaded differential gain at
* 1 kHz stays within 6 dB of its value at zero differential output. Each
* amplifier is swept both ways, and at the edge where its gain has halved
* the higher output gives high_gap_v (vdda minus that level) and the lower
* output gives low_gap_v (that level above vssa).

vdd vdda 0 {vdd}
xbias ib1 ib2 ib3 ib4 ib5 ib6 vcm 0 0 vdda vdda 0 bias

* signal source at rest, 1 kohm each side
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

* drive into vg2 moves v1 (R2 must carry it), drive into vg1 moves v2
vd2p d2p src dc 0 ac 0
vd2n d2n src dc 0 ac 0
rd2p d2p vg2p 20k
rd2n d2n vg2n 20k
vd1p d1p src dc 0 ac 0
vd1n d1n src dc 0 ac 0
rd1p d1p vg1p 20k
rd1n d1n vg1n 20k

.control
set num_threads=1
op
let supply = v(vdda)
set vs = "$&supply"

foreach amp 1 2
  if $amp = 1
    alter vd2p acmag = 0.5
    alter vd2n acmag = 0.5
    alter @vd2n[acphase] = 180
    alter vd1p acmag = 0
    alter vd1n acmag = 0
  else
    alter vd2p acmag = 0
    alter vd2n acmag = 0
    alter vd1p acmag = 0.5
    alter vd1n acmag = 0.5
    alter @vd1n[acphase] = 180
  end

  * drive for zero differential output; the held dac bit offsets v2
  set x0 = 0
  if $amp = 2
    alter vd1p dc = 0
    alter vd1n dc = 0
    op
    let y0 = v(v2p) - v(v2n)
    set y0s = "$&y0"
    alter vd1p dc = 0.05
    alter vd1n dc = -0.05
    op
    let y1 = v(v2p) - v(v2n)
    let xz = -0.1*$y0s/(y1 - $y0s)
    set x0 = "$&xz"
  end

  * steps of 0.1 V until the gain has halved, then from the last coarse point in steps of
  * 0.02 V to where it halves (the gain falls only as the output nears a rail; fewer operating
  * points on the drawn core)
  foreach dir 1 -1
    set x = "$x0"
    set n = 0
    set go = 1
    set fine = 0
    while $go > 0
      if $amp = 1
        alter vd2p dc = $x/2
        alter vd2n dc = -$x/2
      else
        alter vd1p dc = $x/2
        alter vd1n dc = -$x/2
      end
      op
      if $amp = 1
        let hi = max(v(v1p), v(v1n))
        let lo = min(v(v1p), v(v1n))
      else
        let hi = max(v(v2p), v(v2n))
        let lo = min(v(v2p), v(v2n))
      end
      set h = "$&hi"
      set l = "$&lo"
      ac lin 1 1k 1k
      if $amp = 1
        let gain = mag((v(v1p) - v(v1n))/(v(vg1p) - v(vg1n)))
      else
        let gain = mag((v(v2p) - v(v2n))/(v(vg2p) - v(vg2n)))
      end
      set g = "$&gain"
      set keep = 1
      if $n = 0
        set gmid = "$g"
      else
        let half = $gmid/2
        if $fine = 0
          if $g < $&half
            * back to the last coarse point, kept in gp, hp, lp and xp
            set fine = 1
            set keep = 0
          end
        else
          if $g < $&half
            let frac = ($gp - half)/($gp - $g)
            let high_gap = $vs - ($hp + frac*($h - $hp))
            let low_gap = $lp + frac*($l - $lp)
            echo low_gap_v = $&low_gap
            echo high_gap_v = $&high_gap
            set go = 0
          end
        end
      end
      if $keep > 0
        set gp = "$g"
        set hp = "$h"
        set lp = "$l"
        set xp = "$x"
      end
      if $fine > 0
        let next = $xp + $dir*0.02
      else
        let next = $x + $dir*0.1
      end
      set x = "$&next"
      let count = $n + 1
      set n = "$&count"
      if $n > 100
        echo "amplifier $amp: gain did not halve within the sweep"
        quit 1
      end
    end
  end
end
.endc
.end
