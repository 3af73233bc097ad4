Design notes
============

Failures met while the design was built, each with its cause and fix. Figures are from schematic
simulation at the corner named, unless a note says extracted. Crossings are named as in the
specification's ranges: slow hot (ss, 1.62 V, 125 C, RC high), fast cold (ff, 1.98 V, -40 C, RC
low), fast low hot (ff, 1.62 V, 125 C, RC low), slow RC low and fast RC high (1.8 V, 27 C).

Bias mirror headroom
   A standard-threshold PMOS mirror needed 1.26 V of gate-source voltage at tt and 1.35 V at
   ss_cold, which left 0.25 V across the reference's own device at 1.62 V. The mirrors use
   low-threshold PMOS, which need 0.92 V at ss_cold.

Bias mismatch
   With the first sizes the output current had a sigma of 5 to 7% over mismatch, mostly from the
   PMOS mirror. PMOS 16/4 and NMOS 8/4 bring it to 3 to 4%.

Reference self-start
   The bare reference starts from leakage at ff_hot, so a broken start-up circuit shows only at tt
   and ss_cold. The start-up bench also checks that the final current is a working bias (5 to
   20 uA), since a dead reference is otherwise "settled" at zero.

Capacitor bank switches
   Standard-threshold transmission gates at mid-supply were in the megohm range at ss_cold. The
   switches use low-threshold devices on both sides, 15 kohm per unit.

DAC resistor delay
   At a width of 1 um the DAC resistor's 59 fF to the substrate delayed the DAC pulse by 1.5 to
   2 ns, the whole clock-to-DAC budget. It is drawn 0.5 um wide (about 0.5 ns).

Direct DAC settling
   At a width of 1 um the T3 step took 48 ns to settle to 0.1% at ss_cold, against 62.5 ns
   available. The summer's resistors are 0.69 um wide (24 ns).

Comparator at low common mode
   With a standard-threshold input pair the comparator took 9.6 ns at ss_cold with a 0.7 V input
   common mode. A low-threshold pair resolves in 3.6 ns there, at the cost of offset sigma
   (2.2 to 2.7 mV).

Oscillator pulling from Rq (first cut)
   The amplitude-setting resistor Rq loaded the first virtual ground only in oscillator mode, so
   the first amplifier's loop gain differed between the modes and the oscillator ran 0.37% below
   the converting resonance at tt. Rq now stays on the virtual ground in both modes, its far end
   switched from vcm (converting) to v1 (oscillating). The pulling fell to -0.23% (osc_trim, tt).

Landing code at the extreme corners (first cut)
   With the first amplifier, R2 = Rf = 40 kohm put ff_hot's code two steps from the top end
   (osc_trim, ff_hot). The final amplifier pulls less at ff_hot, and its search then ran off the end
   (code 126, 0.99% error). R2 = Rf = 40.2 kohm lands ss_cold on code 4 and ff_hot on code 121
   (osc_trim). The banks' range is nearly used up: the two corners span 117 of the 126 steps, so
   no placement leaves five steps at both ends.

Input gates at ss_cold
   The input and dummy transmission gates were standard-threshold devices. At ss_cold, with both
   gates at 0.81 V, they measured 50 to 125 kohm in series with a 55 kohm half of Rin, and the
   tone came out 3.1 dB low (tone, ss_cold). Low-threshold gates, 24/0.15 NMOS and 48/0.35 PMOS,
   measure 0.16 to 0.49 kohm from 0.65 to 1.0 V at ss_cold (a DC sweep of the gate alone), and the
   tone is within 0.3 dB at every corner (tone). The Rq switches use low-threshold devices for the
   same reason.

Phase-lead resistor (first cut)
   With Rz = 690 ohm (1/(2 pi UGF C) at tt) the pulse response at tt still grew, reading
   1, 0.05, -1.04, -0.04, +1.06 (pulse, tt). The bank's switches and the virtual ground's
   parasitics add lag. Rz = 1 kohm gives 1, 0.03, -1.01, -0.02, +1.005. One fixed Rz cannot follow
   the amplifiers' bandwidth (72 MHz at ss_cold to 149 MHz at ff_hot, amp_loop), so \|Q\| read from
   the width of the AC resonance that osc_trim sweeps, at the searched code, is 244 at tt but 88 at
   ss_cold and 75 at ff_hot, under the 100 of the budget. The loop model will show what that costs
   in SNDR.

Amplifier dead state
   With fixed first-stage loads, the resonator latched with both outputs of an amplifier at
   ground, because the second integrator's input common mode comes only through the first
   integrator. The whole first-stage load is under the common-mode loop, with 0.7 uA bleeds on the
   first-stage outputs.

Class-AB coupling
   An R-C coupled gate for the output NMOS left class-A gain at low frequency, and the loads went
   into triode at ff_hot (48 dB). The output NMOS is driven from the opposite side's PMOS gate by a
   DC-coupled half-weight mirror plus a 1 pF capacitor for speed, with wider loads.

Common-mode offset over temperature
   The amplifier's output common mode moved by 60 mV over temperature, because a multi-finger tail
   and single-finger sinks changed their ratio with the corner. Every mirror is built from
   identical unit devices, and the error pair runs at the input pair's current density.

Start-up pull-up outside the model's bins
   The bias start-up's weak pull-up used PMOS of L = 20 um, whose model bin fails BSIM4's
   parameter check at ss and -40 C (Pclm negative; signoff's runs skip that check). Four devices
   of L = 8 um pass it, and bias_start still settles within 1 us at every corner.

Range plate
   The banks alone (0.75 to 1.25 C0) could not centre a high-RC die at 125 C or a low-RC die at
   -40 C. Each bank half now holds a fixed part of 79 units (0.63 C0), a range plate of 40 units
   (0.32 C0) switched by rng like a bank bit, and the six bits, all in the same 2.667 um unit so
   that the edge term tracks between them. Range 0 spans 0.63 to 1.13 C0 and range 1 0.94 to
   1.44 C0. The search lands range 0 code 86 at tt, range 0 code 27 at ss_cold, range 1 code 85
   at ff_hot, range 0 code 12 at the slow hot crossing and range 1 code 115 at the fast cold
   crossing (schematic AC law of each corner's osc_trim run, damping check runs at the
   crossings).

Resistor widths and segments
   The kit draws res_high_po only in its fixed widths, so the 1 um resistors became 1.41 um (Rq
   0.69 um) with lengths set for the same value at tt. The long resistors are drawn as equal
   segments, and each segment adds the kit's end resistance: eight segments of the 238 um input
   resistor measured 57.04 kohm against 55.10 kohm for one device (ngspice, tt). The
   schematic now holds the same chains (rinput, rdummy, rloop in spice/resonator.spice) with
   the total length set so that each chain gives its old value: 55.10, 56.10 and 40.21 kohm (one
   operating-point run at tt). Rq in oscnet stays one device in the schematic; its 14 drawn
   segments make it about 2.4% higher in an extracted run.

Amplifier speed against common-mode stability
   The first cut's amplifiers ran 72 MHz at ss_cold and 143 MHz at ff_hot, and the resonator's
   signed damping spread by 0.028 between them, about twice the window of the damping row
   (-0.0033 to 0.0125), so no single Rz could hold every corner. Each attempt scaled every
   current of the amplifier through its reference device. The damping came from a scratch run of
   the search and of osc_trim's damping sweep at Rz = 4.4 um (4.9 um for the 1 um reference); the
   other figures from amp_loop, amp_cmfb and amp_swing (schematic):

   .. list-table::
      :header-rows: 1

      * - Reference W (um)
        - UGF ss_cold / ff_hot (MHz)
        - Damping spread
        - Common-mode PM ss_cold (deg)
        - Swing gap at ff, -40 C, 1.62 V (V)
      * - 2 (first cut)
        - 72 / 143
        - 0.028
        - 70.0 / 65.4
        - 0.206 / 0.225
      * - 1 (twice the current)
        - 239 / 521
        - 0.0072
        - 25.0 / 21.0
        - 0.261 / 0.262 (at tt)
      * - 1.25
        - 132 / 250
        - 0.0117
        - 43.8 / 37.3
        - 0.250 / 0.261
      * - 1.5 (kept)
        - 105 / 201
        - 0.017
        - 57.7 / 51.7
        - 0.229 / 0.247

   At 1.25 um the common-mode loop was tried with shorter first-stage loads (52.1 / 45.3 deg,
   but 58 dB of gain at ff_hot), loads of 1.25 um length (48.4 / 41.8 deg), a larger sense
   capacitor (47.6 / 40.8 deg), more error-amplifier degeneration (41.3 / 32.5 deg) and a
   capacitor on cmo (worse). The common-mode loop's gate load on cmo sets its second pole, and
   more current moves the loop's crossing past it. The 1.5 um reference keeps every locked
   amplifier row with margin; the 120 MHz target of the plan is not met (105 MHz at ss_cold), and
   Rz = 6.6 um (895 ohm) puts the damping between -0.0053 at ss_cold and 0.0121 at ff_hot
   (osc_trim), so the damping row fails at ss_cold only (gaining, Q of about -190).

Oscillator at the slow hot crossing
   At ss, 1.62 V and 125 C with RC high the oscillator runs 7 to 20% below the AC resonance,
   with both outputs of each amplifier swinging together over most of the supply: a
   common-mode oscillation rides on the differential one. The first cut ran 0.45% below there.
   Reverting single changes showed two independent causes: the range plate's switches (the
   fixed part in units without the range plate runs 0.47% low) and the faster amplifier (the
   whole first-cut amplifier with the new banks still fails). Wider range shorts, a smaller or
   wider limiter tail and a larger Rq did not cure it. The crossing run of amp_cmfb then showed
   the cause: the common-mode loops keep only 30.8 and 28.6 degrees of phase margin there
   (57.7 and 51.7 at ss_cold). The search therefore lands on code 0 at this crossing, and the
   crossing rows are open until the common-mode loop is compensated for it. Conversion at that
   crossing was not run on the modulator.

Oscillator pulling
   The search's count target is 1022.5, between the modes, because the oscillator runs 0.26 to
   0.33% below the converting resonance (osc_trim, schematic). Measured at tt only, a 1.5 times
   longer Rq or half the limiter's tail current brings the pulling to -0.10 to -0.15%; neither is
   taken yet because both move the drawn oscnet.

Extracted core in transient benches
   The extracted core has every transistor finger as its own device (about 2500), and a
   microsecond of osc_trim's oscillator run took 74 s against 2.4 s on the schematic. The
   oscillator start bench (110 us) would take hours, so the modulator's benches simulate the
   schematic core with estimated wire loads, and the extracted core is judged in its own
   configuration (amp_loop on the extracted core: a1 UGF 102 MHz at tt against 143 MHz on the
   schematic, from the gate and drain wiring of the first stage).

Resistor noise
   Under the sign-off models res_high_po is noisy in .noise: 40.2 kohm gives 25.8 nV/rtHz at
   27 C, exactly 4kTR (resistor_noise bench at tt). The first cut's note that the poly resistors
   are silent, and the start-up bench's comment, held only for the kit copy without noise.

Crossed corners
   Each block's shortest bench ran once, outside CI, at the crossings of the specification's
   ranges (signoff sim with the crossings added as corners to a scratch copy of the
   configuration, schematic). osc_trim at the slow hot and fast cold crossings comes from the
   rows that CI runs through ``at``. The common-mode loops fail at three crossings, and at the two
   hot ones with 1.62 V the oscillator then runs 7 to 10% below its AC resonance, so calibration
   fails there; the amplifier of the first cut also misses at the two hot ones (48.4 / 43.3 and
   37.3 / 35.6 deg). The loops' compensation is the open fix, and ``signoff/pending`` lists it.

   .. list-table::
      :header-rows: 1

      * - Bench
        - Crossing
        - Figure
        - Result
      * - amp_loop
        - slow hot
        - gain / UGF / PM, amplifier 1
        - 68.4 dB / 98 MHz / 81.9 deg: pass
      * - amp_loop
        - fast cold
        - gain / UGF / PM, amplifier 1
        - 72.2 dB / 196 MHz / 80.1 deg: pass
      * - amp_loop
        - fast low hot
        - gain / UGF / PM, amplifier 2
        - 60.4 dB / 172 MHz / 74.3 deg: pass
      * - amp_loop
        - slow RC low
        - gain / UGF / PM, amplifier 1
        - 71.7 dB / 188 MHz / 75.8 deg: pass
      * - amp_loop
        - fast RC high
        - gain / UGF / PM, amplifier 1
        - 69.2 dB / 104 MHz / 84.9 deg: pass
      * - amp_cmfb
        - slow hot
        - common-mode PM, amplifiers 1 / 2
        - 30.8 / 28.6 deg: fail
      * - amp_cmfb
        - fast cold
        - common-mode PM, amplifiers 1 / 2
        - 68.6 / 65.3 deg: pass
      * - amp_cmfb
        - fast low hot
        - common-mode PM, amplifiers 1 / 2
        - 23.2 / 27.4 deg: fail
      * - amp_cmfb
        - slow RC low
        - common-mode PM, amplifiers 1 / 2
        - 40.7 / 35.7 deg: fail
      * - amp_cmfb
        - fast RC high
        - common-mode PM, amplifiers 1 / 2
        - 70.9 / 67.3 deg: pass
      * - comp_resolve
        - all five
        - 1 mV to retimed decision
        - 0.81 to 1.98 ns: pass
      * - bias_start
        - all five
        - settling after supply ramps
        - 0.25 to 0.58 us: pass
      * - osc_start
        - all five
        - start from a supply ramp
        - 2.0 to 3.8 us: pass
      * - osc_trim
        - slow hot
        - landing, oscillator and converting error, damping
        - 0 steps, 6.98 %, 7.31 %, -0.0041: fail
      * - osc_trim
        - fast cold
        - landing, oscillator and converting error, damping
        - 11 steps, 0.136 %, 0.124 %, 0.0093: pass
      * - osc_trim
        - fast low hot
        - landing, oscillator and converting error, damping
        - 56 steps, 9.24 %, 9.88 %, 0.0085: fail
      * - osc_trim
        - slow RC low
        - landing, oscillator and converting error, damping
        - 16 steps, 0.070 %, 0.289 %, 0.0104: pass
      * - osc_trim
        - fast RC high
        - landing, oscillator and converting error, damping
        - 19 steps, 0.033 %, 0.265 %, -0.0009: pass
