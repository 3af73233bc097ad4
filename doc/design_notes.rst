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
   -40 C. Each bank half holds a fixed part, a range plate of 40 units (0.32 C0) switched by rng
   like a bank bit, and the six bits, all in the same 2.667 um unit so that the edge term tracks
   between them. With a fixed part of 79 units (0.63 C0) the schematic landed range 0 code 86 at
   tt, code 27 at ss_cold, range 1 code 85 at ff_hot, range 0 code 12 at the slow hot crossing
   and range 1 code 115 at the fast cold crossing (each corner's osc_trim run).

Fixed part for the drawn core
   The drawn core's wiring adds about 7% to each integrator's capacitance at code 0 (osc_trim on
   the extracted core: 2.003 MHz at range 0 code 0 at ss_cold with 125 C against 2.150 MHz on
   the schematic), so with 79 fixed units the slow hot die lands on code 0 there, and its damping
   is 0.0196. One bank unit moves the code by two steps, because the code is split between both
   banks. A scratch build with 65 fixed units (12 rows of the common-centroid array) landed the
   extracted core on range 0 code 27 at the slow hot crossing (damping -0.0021) and range 1
   code 117 at the fast cold one, but moved the damping at ss_cold from -0.0001 to -0.0044
   (osc_trim on the extracted core, both builds). The schematic alone would run out of range at
   the fast cold crossing with 65 units. Not taken while the modulator's benches run the
   schematic; ``extracted_benches`` in ``signoff/pending`` holds it.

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

   The common-mode losses of these attempts had another cause than the cmo pole (next note):
   the tail source fell into triode as the current rose. With every ibias mirror made wider
   (three times for these scratch runs; schematic, amp_loop, amp_cmfb and amp_swing) more
   current was tried again:

   .. list-table::
      :header-rows: 1

      * - Attempt
        - UGF ss_cold / ff_hot (MHz)
        - Common-mode PM ss_cold (deg)
        - Missed row at ff_hot
      * - reference 1.25 um (currents x1.2)
        - 130 / 265
        - 68.3 / 63.9
        - swing gaps 0.259 / 0.261 V (limit 0.25)
      * - the same, output-stage diodes 3 um (output current back to x1)
        - 113 / 221
        - 66.7 / 62.5
        - gain 58.9 / 57.5 dB (limit 60)
      * - the same, diodes 2.75 um
        - 120 / 239
        - not run
        - gain 61.1 / 59.7 dB

   The kept design has the 1.5 um reference's currents, with mirrors 2.5 times wider. Its
   amplifiers run 100 / 205 MHz at ss_cold / ff_hot, and with Rz = 6.6 um the damping at ff_hot
   rose to 0.0133. Rz is now 6.3 um (861 ohm, one op run at tt): 0.0116 at ff_hot and 0.0043 at
   tt, against 0.0098 and 0.0023 with 6.0 um (osc_trim in scratch runs, schematic).

Oscillator at the slow hot crossing
   At ss, 1.62 V and 125 C with RC high the oscillator ran 7 to 20% below the AC resonance,
   with both outputs of each amplifier swinging together over most of the supply: a
   common-mode oscillation rode on the differential one, and the search landed on code 0. The
   crossing run of amp_cmfb showed 30.8 and 28.6 degrees there; more compensation of the
   common-mode loop (sense capacitor, degeneration, load length) did not cure it.

   Cause: each amplifier's tail source (eight units of 2/1 um) sat in triode at 1.62 V and
   125 C (vds 0.25 V against a vdsat of 0.26 V at ss, 0.29 against 0.31 at ff; gds 121 and
   167 uS; operating points of amp_cmfb's deck). Its conductance makes the first stage's current
   follow the input common mode, so each amplifier's output common mode follows its input's;
   vg2 sits on v1 through R2 and vg1 on v2 through Rf, so the two amplifiers close a common-mode
   ring with positive gain, and the error amplifier (0.19 V/V, degenerated) cannot outweigh it.
   The return ratio at the cmo/cmi break started at -180 deg at 1 kHz at both corners measured,
   tt (21.8 dB) and ff at 1.62 V and 125 C (7.0 dB); with the tail replaced by an ideal current source it started at 0 deg with
   40.5 dB (AC runs of amp_cmfb's tt deck with the loop opened by a large L and C).

   Fix: every mirror on ibias is 2.5 times wider at the same ratios (reference 3.75 um, tail
   units 5 um, and so on), so the tail keeps 0.085 V above vdsat at ss and 0.10 V at ff, both at
   1.62 V and 125 C. amp_cmfb at the crossings now gives 55.5 to 72.1 degrees, and osc_trim
   calibrates at all five crossings (table below). The ring is weaker but still inside the
   opened loop: the return ratio still starts near -180 deg at low frequency (seen on the scratch
   build with three times wider mirrors), so amp_cmfb's
   figure is read at the loop's 0 dB crossing, and the oscillator runs at the crossings are the
   check that no common-mode oscillation is left. The M2 reference of the output stage's bias
   is 5% under the ratio (4.75 um), which keeps the swing gap at ff_hot 0.241 V.

Oscillator pulling
   The search's count target is 1022.5, between the modes, because the oscillator runs 0.20 to
   0.25% below the converting resonance (osc_trim at the three corners, schematic; 0.19 to 0.24%
   at the crossings). Measured at tt only, a 1.5 times
   longer Rq or half the limiter's tail current brings the pulling to -0.10 to -0.15%; neither is
   taken yet because both move the drawn oscnet.

Extracted core in transient benches
   Magic's flat netlist of the core has every transistor finger as its own device (3167
   elements), and a microsecond of osc_trim's oscillator run took 74 s against 2.4 s on the
   schematic, so the modulator's benches ran the schematic core with estimated wire loads.
   Magic's own merge (ext2spice merge) keeps the first finger's junction area and perimeter and
   multiplies them by the count, and Magic puts a shared diffusion's whole area on one finger
   (the others get zero), so the merged netlist overstated junction capacitance: amp_loop at tt
   gave 94.3 / 84.8 MHz against 111.3 / 112.1 MHz on signoff's extraction. ``make extract`` now
   extracts the core unmerged (layout/extract.tcl) and layout/merge.py joins parallel fingers
   with m = N and the mean of their areas and perimeters, which keeps each net's junction
   capacitance: 464 elements, amp_loop at tt 111.2 / 112.1 MHz. The first 5 us of osc_start took
   24.7 s on the joined netlist, 199 s with every finger and 13.3 s on the schematic; osc_trim
   at tt (three runs) took 437 s against 348 s on the schematic.

   Run on the joined extracted core (signoff sim with a scratch copy of the configuration, a build
   with Rz = 6.6 um), the locked amplifier rows hold at the three corners (amp_loop 82 to 155 MHz,
   80 to 85 deg; amp_cmfb 58.9 to 67.1 deg; swing gaps 0.205 to 0.239 V), and before the input
   shunt (note "Input coupling in oscillator mode") osc_trim landed range 0 code 68 at tt, code 13
   at ss_cold and range 1 code 62 at ff_hot with both errors under 0.37% and the damping at
   0.01245, -0.0001 and 0.0068; the pulse rows held with the deck at code 68. With the shunt, tt
   lands code 69 with errors of 0.40% and 0.48% and a damping of 0.0127: on the drawn core the
   oscillator runs 0.07 to 0.11% above the converting resonance (the schematic runs 0.20 to 0.25%
   below it), so the count target that the search sets between the modes for the schematic is on
   the wrong side. With that, the slow hot die on code 0 (note "Fixed part for the drawn core") and
   the damping, the modulator's benches stay on the schematic for now; ``make extract`` builds the
   joined netlist.

Amplifier gain at its own virtual ground
   On the extracted core at ff_hot, amp_loop's first amplifier, driven through the resonator's
   input, gave a ratio v1/vg1 that flattened near 1 dB from 100 to 400 MHz and rose above
   500 MHz, so no unity-gain crossing was found (signoff run of resonator.toml before this
   change). Driven at vg1 through 200 kohm, the same extracted netlist falls through 0 dB at
   153 MHz with 80.2 degrees (scratch AC run). The bench now drives each amplifier at its own
   virtual ground; the schematic figures moved by under 0.1 dB and 1 MHz (tt, ss_cold, ff_hot),
   and the extracted core of the final design gives 152 MHz and 79.5 degrees at ff_hot (CI run).
   The path that outgrows the amplifier when driven through the input was not isolated.

Input coupling in oscillator mode
   On the extracted core osc_inject moved the oscillator by 0.089% at tt (row: 0.05%; 0.0000
   on the schematic). In oscillator mode the open input gate left inap carrying the input, and
   the gate's interleaved fingers couple 11 fF from inap to inbp; the input resistor's segments,
   interleaved with the second half and the dummy, couple another 27 fF from the input side
   into the inbp side (signoff's extracted netlist of the core). A shunt in oscnet now ties inap
   and inan to vcm in oscillator mode (0.27 kohm at tt, 1.2 kohm at ss_cold, one op run), and
   osc_inject on the extracted core gives 0.0058% (tt, range 0 code 69); on the schematic it
   stays 0.0000.

Resistor noise
   Under the sign-off models res_high_po is noisy in .noise: 40.2 kohm gives 25.8 nV/rtHz at
   27 C, exactly 4kTR (resistor_noise bench at tt). The first cut's note that the poly resistors
   are silent, and the start-up bench's comment, held only for the kit copy without noise.

Where matching matters
   Matching sets a loop coefficient or a decision threshold in these blocks, and these runs hold
   it (fixed seeds, the kit's mismatch models, tt):

   - the comparator's input pair (offset): comp_offset, 30 samples, offset sigma row;
   - the summer's unit resistors (the ratio Rd/Ra that weighs the direct DAC term T3) and both
     DAC drivers (the feedback pulse into vg1 and the direct pulse into the summing node): the
     pulse rows, 10 samples, every sample within the windows of the pulse at 2 Ts and the
     3 to 6 Ts shape;
   - the amplifiers' bias mirrors (bias current): the bias cell's own mismatch runs of the
     first cut (note "Bias mismatch" above).

   Not run over mismatch: the capacitor banks (the two integrators' capacitance, drawn as one
   common-centroid array with dummies, and absorbed in frequency by the calibration) and the
   interdigitated Rin / dummy and R2 / Rf pairs; their matching rests on the layout alone.

Crossed corners
   Each block's shortest bench ran once, outside CI, at the crossings of the specification's
   ranges (signoff sim with the crossings added as corners to a scratch copy of the
   configuration, schematic core, after the tail fix above). The first round, before that fix,
   failed amp_cmfb at slow hot (30.8 / 28.6 deg), fast low hot (23.2 / 27.4) and slow RC low
   (40.7 / 35.7), and osc_trim at both hot crossings with 1.62 V (the oscillator 7 to 10% low).
   In this round one figure misses, at fast low hot (ff, 1.62 V, 125 C), where no row holds
   it: the second amplifier's gain is 59.4 dB against the 60 dB of the locked corners
   (``signoff/pending``). The amplifier rows and osc_start ran with Rz = 6.6 um, osc_trim with the 6.3 um
   that is drawn now (at 6.6 um the damping at fast low hot was 0.0126). On the extracted core
   the search would land the slow hot die on code 0 (``signoff/pending``), because the drawn
   core's capacitance moves that die's resonance down.

   .. list-table::
      :header-rows: 1

      * - Bench
        - Crossing
        - Figure
        - Result
      * - amp_loop
        - slow hot
        - gain / UGF / PM, amplifier 1
        - 68.2 dB / 106 MHz / 82.8 deg: pass
      * - amp_loop
        - fast cold
        - gain / UGF / PM, amplifier 1
        - 72.1 dB / 199 MHz / 80.2 deg: pass
      * - amp_loop
        - fast low hot
        - gain / UGF / PM, amplifier 2
        - 59.4 dB / 187 MHz / 75.2 deg: fail (gain)
      * - amp_loop
        - slow RC low
        - gain / UGF / PM, amplifier 1
        - 71.6 dB / 194 MHz / 75.8 deg: pass
      * - amp_loop
        - fast RC high
        - gain / UGF / PM, amplifier 1
        - 69.1 dB / 107 MHz / 85.3 deg: pass
      * - amp_cmfb
        - slow hot
        - common-mode PM, amplifiers 1 / 2
        - 58.9 / 56.5 deg: pass
      * - amp_cmfb
        - fast cold
        - common-mode PM, amplifiers 1 / 2
        - 68.4 / 65.0 deg: pass
      * - amp_cmfb
        - fast low hot
        - common-mode PM, amplifiers 1 / 2
        - 55.5 / 56.2 deg: pass
      * - amp_cmfb
        - slow RC low
        - common-mode PM, amplifiers 1 / 2
        - 60.2 / 56.4 deg: pass
      * - amp_cmfb
        - fast RC high
        - common-mode PM, amplifiers 1 / 2
        - 72.1 / 68.5 deg: pass
      * - amp_swing
        - all five
        - worst gap to ground / to the supply
        - 0.238 / 0.241 V at most: pass
      * - comp_resolve
        - all five
        - 1 mV to retimed decision
        - 0.81 to 1.98 ns: pass (earlier run; block unchanged)
      * - bias_start
        - all five
        - settling after supply ramps
        - 0.25 to 0.58 us: pass (earlier run; block unchanged)
      * - osc_start
        - all five
        - start from a supply ramp
        - 2.0 to 3.6 us: pass
      * - osc_trim
        - slow hot
        - landing, oscillator and converting error, damping
        - 12 steps, 0.087 %, 0.122 %, -0.0003: pass
      * - osc_trim
        - fast cold
        - landing, oscillator and converting error, damping
        - 11 steps, 0.109 %, 0.142 %, 0.0080: pass
      * - osc_trim
        - fast low hot
        - landing, oscillator and converting error, damping
        - 41 steps, 0.021 %, 0.245 %, 0.0108: pass
      * - osc_trim
        - slow RC low
        - landing, oscillator and converting error, damping
        - 15 steps, 0.204 %, 0.051 %, 0.0098: pass
      * - osc_trim
        - fast RC high
        - landing, oscillator and converting error, damping
        - 19 steps, 0.114 %, 0.328 %, -0.0017: pass
