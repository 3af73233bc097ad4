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
   no placement leaves five steps at both ends. The range plate (note "Range plate") later gave
   the banks a second range.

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
   ss_cold and 75 at ff_hot, under the 100 of the budget. Rz is now 6.9 um on the drawn core
   (note "Damping on the drawn core"), and the loop model, since built, fits each corner's
   damping at the searched code and carries it into the SNDR rows (model bench).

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
   the schematic), so with 79 fixed units the slow hot die landed on code 0 there, with a
   damping of 0.0159 (Rz = 6.3 um). One bank unit moves the code by two steps, because the code
   is split between both banks, and the common-centroid array takes 79 or 65 units (each half's
   total fills 14 segments). The fixed part is now 65 units (12 rows of the array; the unit and
   the range plate are unchanged). On the extracted core (Rz = 6.3 um, count target 1024.5) the
   search then landed range 1 code 17 at tt, range 0 code 40 at ss_cold, range 1 code 89 at
   ff_hot, range 0 code 27 at the slow hot crossing and range 1 code 117 at the fast cold one,
   with both errors under 0.47% everywhere, but the damping at ss_cold fell from -0.0032 to
   -0.0074 (next note). The schematic alone would run out of range at the fast cold crossing
   with 65 units; the schematic is no longer what the benches simulate.

Damping on the drawn core
   On the extracted core the damping does not follow the amplifiers' speed as on the schematic.
   With 79 fixed units and Rz = 6.3 um it read -0.0032 at ss_cold, 0.0099 at tt and 0.0045 at
   ff_hot (on the schematic -0.0066, 0.0043 and 0.0116). With 65 units ss_cold and tt moved down
   and ff_hot up: -0.0074 at ss_cold, -0.0053 at the slow hot crossing, 0.0039 at tt, -0.0011 at
   the fast cold crossing and 0.0057 at ff_hot, a spread of 0.013 against the row's window of
   0.0158. At ss_cold the searched code rises by 27 steps, so more of each integrator's
   capacitance sits behind the bank switches; no run separated that from the other changes.
   Rz = 7.2 um raised every corner by 0.006 to 0.009 (ss_cold 0.0013, ff_hot 0.0126), and
   Rz = 6.9 um (929 ohm, one op run at tt) centres the window: -0.0016 at ss_cold, 0.0010 at the
   slow hot crossing, 0.0093 at tt, 0.0030 at the fast cold crossing and 0.0103 at ff_hot. All
   figures are osc_trim on the extracted core, scratch runs of each build at the three corners
   with their ``at`` runs. The damping row, unmet at ss_cold on the schematic core, is met on
   the drawn core.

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
   rose to 0.0133. Rz was then set to 6.3 um (861 ohm, one op run at tt): 0.0116 at ff_hot and
   0.0043 at tt, against 0.0098 and 0.0023 with 6.0 um (osc_trim in scratch runs, schematic).
   The drawn core takes 6.9 um (note "Damping on the drawn core").

Oscillator at the slow hot crossing
   At ss, 1.62 V and 125 C with RC high the oscillator ran 7 to 20% below the AC resonance,
   with both outputs of each amplifier swinging together over most of the supply: a
   common-mode oscillation rode on the differential one, and the search landed on code 0. The
   crossing run of amp_cmfb showed 30.8 and 28.6 degrees there; more compensation of the
   common-mode loop (sense capacitor, degeneration, load length) did not cure it.

   Cause: each amplifier's tail source (eight units of 2/1 um) sat in triode at 1.62 V and 125 C
   (vds 0.25 V against a vdsat of 0.26 V at ss, 0.29 against 0.31 at ff; gds 121 and 167 uS;
   operating points of amp_cmfb's deck). Its conductance makes the first stage's current follow the
   input common mode, so each amplifier's output common mode follows its input's; vg2 sits on v1
   through R2 and vg1 on v2 through Rf, so the two amplifiers close a common-mode ring with
   positive gain, and the error amplifier (0.19 V/V, degenerated) cannot outweigh it. The return
   ratio at the cmo/cmi break started at -180 deg at 1 kHz at both corners measured, tt (21.8 dB)
   and ff at 1.62 V and 125 C (7.0 dB); with the tail replaced by an ideal current source it
   started at 0 deg with 40.5 dB (AC runs of amp_cmfb's tt deck with the loop opened by a large L
   and C).

   Fix: every mirror on ibias is 2.5 times wider at the same ratios (reference 3.75 um, tail units
   5 um, and so on), so the tail keeps 0.085 V above vdsat at ss and 0.10 V at ff, both at 1.62 V
   and 125 C. amp_cmfb at the crossings then gave 55.5 to 72.1 degrees on the schematic (54.1 to
   68.8 on the drawn core, note "Crossed corners"), and osc_trim calibrates at all five crossings
   (table below). The ring is weaker but still inside the opened loop: the return ratio still
   starts near -180 deg at low frequency (seen on the scratch build with three times wider
   mirrors), so amp_cmfb's figure is read at the loop's 0 dB crossing, and the oscillator runs at
   the crossings are the check that no common-mode oscillation is left. The M2 reference of the
   output stage's bias is 5% under the ratio (4.75 um), which keeps the swing gap at ff_hot
   0.241 V.

Oscillator pulling
   On the schematic the oscillator ran 0.20 to 0.25% below the converting resonance (osc_trim at
   the three corners; 0.19 to 0.24% at the crossings), and the search's count target was 1022.5,
   between the modes. Measured at tt only, a 1.5 times longer Rq or half the limiter's tail
   current brought that pulling to -0.10 to -0.15%; neither was taken. On the drawn core the
   oscillator runs 0.12 to 0.18% above the converting resonance (osc_trim on the extracted core,
   the runs of the note above), so the count target is now 1024.5, half a count above 1024 so
   that no count ties with it. Over RC factors from the fast cold to the slow hot die, the
   search on a law fitted to the extracted core (tests/test_search.py, 0.15% pulling) lands at
   most 0.39% off in oscillator mode and 0.35% off converting, and at least 7 steps inside its
   range. The code step at the low end of range 0 is about 0.5%, so one die can land up to about
   0.25% from the target; the worst converting error met at a corner's own landing is 0.44%
   (slow hot crossing). On the extracted core's own AC law, dies 1.5% either side of tt land up
   to -0.54% off, because the drawn banks' steps are uneven (drift bench; note "Uneven bank steps
   on the drawn core").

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
   with 79 fixed units and Rz = 6.6 um), the locked amplifier rows held at the three corners,
   but before the input shunt (note "Input coupling in oscillator mode") osc_inject missed, and
   with the shunt the count target set for the schematic's pulling landed tt 0.40% / 0.48% off
   (note "Oscillator pulling"), and the slow hot die on code 0 (note "Fixed part for the drawn
   core"). With those mended, the modulator's configuration simulates the drawn core: the
   resonator cell of signoff/nitro_notch.toml names the layout and takes the joined extracted
   netlist (``make extract``) as its netlist and its extraction, and the estimated wire loads
   of the schematic runs are gone. signoff/resonator.toml still judges the core's layout with
   signoff's own extraction.

Run time on the drawn core
   The first whole ``signoff run`` of the modulator's configuration on the extracted core took
   28.1 minutes alone (against 19.2 on the schematic core in CI). Each operating point of the
   core took about three times as long as on the schematic, and amp_swing, which stepped the
   drive by 0.02 V with an operating point and an AC point at each step, ran 12.5 minutes at
   each corner on three of the eight cores, so the tone bench (16.5 minutes a corner) started
   late. amp_swing now steps by 0.1 V until the gain has halved, then by 0.02 V from the last
   coarse point, on the same grid; the gain falls only as the output nears a rail, so the
   bracket around the half-gain point is the one the fine sweep alone would find. At the three
   corners it printed the same 24 figures to the last digit as the clean-clone CI run of
   1867268 (where the coarse steps stopped at 3/4 of the gain), with 75 to 103 analyses, against
   107 to 135 there and 235 to 287 for the fine sweep alone (signoff sim and signoff run,
   extracted core).
   ``make check`` runs the core's configuration beside the modulator's. The clean-clone
   ``.ci/run`` of commit 1b9a38a took 27.5 minutes on 8 cores (make check 1649 s), that of
   1867268 29.0 minutes (1740 s); the tone bench, 17.5 to 18.4 minutes a corner there, started
   8.5 to 9.3 minutes in, behind the amplifier, comparator and calibration benches that signoff
   schedules first.

   With the locked rows listed longest bench first and the loop model added, the clean-clone
   ``.ci/run`` of 146bf4c took 22.1 minutes on 8 cores (make check 1323 s). The tone benches,
   now with the model's own mapping runs, and the model bench at the three corners started at
   once; the model ended 4 minutes in, the tone benches 15.7 minutes in, and the model's two
   crossing runs, which signoff starts after the locked rows, 17 minutes in. The clean-clone run
   of 542a561 took 33.3 minutes (make check 1994 s) with a ``make`` of another clone running
   beside it on the same cores, and that of d7846f0 22.2 minutes alone (make check 1330 s).

   With the drift and cm_kick benches and the planted DAC fault, the clean-clone ``.ci/run`` of
   d3ecd2a took 28.1 minutes (make check 1685 s): the tone benches ended 17 minutes in, the
   model's crossing runs 20 minutes in and the drift runs, started after every other row, 23.3
   minutes in; the two modulator faults then took 176 s, the DAC fault's three model runs side by
   side. With the drift row first among the project's own rows, so that its runs start before
   the shorter checks, the clean-clone run of f687c26 took 22.1 minutes (make check 1326 s, the
   modulator's rows 1096 s), but that of 177d187, the same benches and faults, 31.7 minutes (make
   check 1902 s, the rows 1593 s, the faults 233 s against 177 s), with no other job on the
   machine: the aim of 30 minutes is not held with margin. The largest repeated cost is the
   oscillator run that measures the pulling in every search (2.2 minutes of the model bench's 4.9
   at tt in that run), which the osc_trim, model, drift and tone benches each make at every
   corner they run. With the calibration logic's three benches and its planted fault added, the
   clean-clone run of 3803806 took 22.6 minutes (make check 1356 s, the modulator's rows 1013 s,
   its three faults 289 s).

Amplifier gain at its own virtual ground
   On the extracted core at ff_hot, amp_loop's first amplifier, driven through the resonator's
   input, gave a ratio v1/vg1 that flattened near 1 dB from 100 to 400 MHz and rose above
   500 MHz, so no unity-gain crossing was found (signoff run of resonator.toml before this
   change). Driven at vg1 through 200 kohm, the same extracted netlist falls through 0 dB at
   153 MHz with 80.2 degrees (scratch AC run). The bench now drives each amplifier at its own
   virtual ground; the schematic figures moved by under 0.1 dB and 1 MHz (tt, ss_cold, ff_hot),
   and the extracted core gave 152 MHz and 79.5 degrees at ff_hot in the clean-clone CI run of
   70f8163 (signoff/resonator.toml, 79 fixed units, Rz = 6.3 um), and 156 MHz and 81.1 degrees
   with 65 fixed units and Rz = 6.9 um in those of d3ecd2a and 3803806.
   The path that outgrows the amplifier when driven through the input was not isolated.

Input coupling in oscillator mode
   On the extracted core osc_inject moved the oscillator by 0.089% at tt (row: 0.05%; 0.0000
   on the schematic). In oscillator mode the open input gate left inap carrying the input, and
   the gate's interleaved fingers couple 11 fF from inap to inbp; the input resistor's segments,
   interleaved with the second half and the dummy, couple another 27 fF from the input side
   into the inbp side (signoff's extracted netlist of the core). A shunt in oscnet now ties inap
   and inan to vcm in oscillator mode (0.27 kohm at tt, 1.2 kohm at ss_cold, one op run), and
   osc_inject on the extracted core gave 0.0058% (tt, range 0 code 69, the build with 79 fixed
   units; the final banks' figure is in the next note); on the schematic it stayed 0.0000.

Injection read over whole beats
   With the drawn core's final banks, osc_inject gave 0.0501% at tt (range 1 code 17; row
   0.05%), against 0.0051% on the build before (79 fixed units, range 0 code 69; signoff sim on
   the extracted core, both). The coupling had not changed: in both runs the 2.2 MHz blocker
   phase-modulates the oscillator at the 200 kHz beat by 1.89 / 1.90 ns (a least-squares fit of
   the driven run's rising crossings), which moves single periods by up to 0.25%. The bench's
   mean over the crossings from 6 to 20 us spans 2.7 beats, so that modulation alone moves it
   by up to about 0.03% depending on where the beats fall, and the figure swung between builds
   with the same coupling. Both transients now run to 46 us, eight beats, which bounds that
   error under 0.01% while a real shift of 0.05% still adds 20 ns over the window; the figure
   is the same mean over the crossings. The bench still prints the mean over 6 to 20 us of the
   same runs as shift_14us_pct, which no row holds; it read 0.0501% on the waveforms of the CI
   run of ccd48e4 (0.0046% over 46 us), and stays listed in ``signoff/pending`` as a miss. The
   coupling itself (the input resistor's interleaved segments, note "Input coupling in
   oscillator mode") is unchanged.

Resistor noise
   Under the sign-off models res_high_po is noisy in .noise: 40.2 kohm gives 25.8 nV/rtHz at
   27 C, exactly 4kTR (resistor_noise bench at tt). The first cut's note that the poly resistors
   are silent, and the start-up bench's comment, held only for the kit copy without noise.

Where matching matters
   Matching sets a loop coefficient or a decision threshold in these blocks, and these runs hold
   it (fixed seeds, the kit's mismatch models, tt):

   - the comparator's input pair (offset): comp_offset, 30 samples, offset sigma row;
   - the summer's unit resistors (the ratio Rd/Ra that weighs the direct DAC term T3; each
     chain is one instance array of separate units, so each unit draws its own mismatch) and both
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
   configuration). A first round on the schematic core, before the tail fix above, failed
   amp_cmfb at slow hot (30.8 / 28.6 deg), fast low hot (23.2 / 27.4) and slow RC low
   (40.7 / 35.7), and osc_trim at both hot crossings with 1.62 V (the oscillator 7 to 10% low).
   A second round on the schematic core after the fix failed only the second amplifier's gain at
   fast low hot (59.4 dB).

   The table is the round on the drawn core (extracted core, 65 fixed units, Rz = 6.9 um, count
   target 1024.5, Rd of 51 units). Only Rd has changed since (57 units, note "Summing-node weights
   for the modulus margin"), and with it the clean-clone CI runs of d3ecd2a and 3803806 read the
   locked slow hot and fast cold osc_trim figures within 0.001 of this table's. The slow hot and
   fast cold rows of osc_trim are those of the locked corners' ``at`` runs; osc_trim's runs at a
   crossing also ran at -40 C and 125 C, and tt's at both ends (scratch runs of the same design),
   which gave the last rows. Three figures miss where no row holds them, and are listed in
   ``signoff/pending``: the second amplifier's gain at fast low hot (59.0 dB against the 60 dB of
   the locked rows); the landing of a slow die with RC low at -40 C (ss, 1.8 V: range 1 code 124, 2
   steps from the top against the 4 of the landing rows, both errors under 0.32%); and the damping
   at tt and 125 C (0.0129 against 0.0125, a lossy Q of 78). A range plate of 54 units (search
   threshold at code 116) landed that slow die at code 95 with every landing, resonance and damping
   row met (osc_trim on a scratch build of the extracted core; its damping at tt and 125 C was
   0.0136), but its wider range switch failed Magic's LU.3 rule (P-diffusion too far from an N-tap)
   and was not taken.

   .. list-table::
      :header-rows: 1

      * - Bench
        - Crossing
        - Figure
        - Result
      * - amp_loop
        - slow hot
        - gain / UGF / PM, amplifier 1
        - 68.5 dB / 89.4 MHz / 85.3 deg: pass
      * - amp_loop
        - fast cold
        - gain / UGF / PM, amplifier 1
        - 72.2 dB / 153 MHz / 83.2 deg: pass
      * - amp_loop
        - fast low hot
        - gain / UGF / PM, amplifier 2
        - 59.0 dB / 143 MHz / 80.2 deg: fail (gain)
      * - amp_loop
        - slow RC low
        - gain / UGF / PM, amplifier 1
        - 71.8 dB / 151 MHz / 79.8 deg: pass
      * - amp_loop
        - fast RC high
        - gain / UGF / PM, amplifier 1
        - 69.2 dB / 88.9 MHz / 87.2 deg: pass
      * - amp_cmfb
        - slow hot
        - common-mode PM, amplifiers 1 / 2
        - 57.7 / 55.3 deg: pass
      * - amp_cmfb
        - fast cold
        - common-mode PM, amplifiers 1 / 2
        - 65.1 / 61.7 deg: pass
      * - amp_cmfb
        - fast low hot
        - common-mode PM, amplifiers 1 / 2
        - 56.9 / 58.1 deg: pass
      * - amp_cmfb
        - slow RC low
        - common-mode PM, amplifiers 1 / 2
        - 57.8 / 54.1 deg: pass
      * - amp_cmfb
        - fast RC high
        - common-mode PM, amplifiers 1 / 2
        - 68.8 / 65.1 deg: pass
      * - amp_swing
        - all five (at 1.62 V, -40 C)
        - worst gap to ground / to the supply
        - 0.239 / 0.238 V at most: pass
      * - comp_resolve
        - all five
        - 1 mV to retimed decision
        - 0.81 to 1.98 ns: pass (schematic, earlier run; block unchanged)
      * - bias_start
        - all five
        - settling after supply ramps
        - 0.25 to 0.58 us: pass (schematic, earlier run; block unchanged)
      * - osc_start
        - all five
        - start from a supply ramp
        - 1.64 to 2.42 us: pass
      * - osc_trim
        - slow hot
        - landing, oscillator and converting error, damping
        - 27 steps, 0.228 %, 0.443 %, 0.0010: pass
      * - osc_trim
        - fast cold
        - landing, oscillator and converting error, damping
        - 9 steps, 0.265 %, 0.275 %, 0.0030: pass
      * - osc_trim
        - fast low hot
        - landing, oscillator and converting error, damping
        - 37 steps, 0.009 %, 0.034 %, 0.0094: pass
      * - osc_trim
        - slow RC low
        - landing, oscillator and converting error, damping
        - 13 steps, 0.088 %, 0.099 %, 0.0091: pass
      * - osc_trim
        - fast RC high
        - landing, oscillator and converting error, damping
        - 33 steps, 0.434 %, 0.263 %, 0.0065: pass
      * - osc_trim
        - slow RC low at -40 C
        - landing, oscillator and converting error, damping
        - 2 steps, 0.290 %, 0.317 %, 0.0025: fail (landing)
      * - osc_trim
        - slow RC low at 125 C
        - landing, oscillator and converting error, damping
        - 32 steps, 0.033 %, 0.055 %, 0.0062: pass
      * - osc_trim
        - fast RC high at -40 C / 125 C
        - landing, oscillator and converting error, damping
        - 36 / 25 steps, 0.179 / 0.009 %, 0.004 / 0.194 %, -0.0004 / 0.0046: pass
      * - osc_trim
        - fast low hot at -40 C
        - landing, oscillator and converting error, damping
        - 10 steps, 0.077 %, 0.101 %, 0.0010: pass
      * - osc_trim
        - tt at 125 C / -40 C
        - landing, oscillator and converting error, damping
        - 45 / 21 steps, 0.186 / 0.100 %, 0.080 / 0.200 %, 0.0129 / 0.0031: fail at 125 C (damping)

Input path in the model's fit
   The first fit of the loop model left a residue of 0.14 of the peak between the model's and the
   transistors' response from the source to v1 (model bench, tt). The magnitudes agreed within
   0.7%, but the transistors lagged by 7.95 degrees at every point of the sweep: the model's input
   path has no capacitance, while the drawn input resistors, gates and wiring do. That lag
   changes only the signal's phase, not the loop. The residue is now taken after one complex
   factor (least squares), which is printed as ``input_gain_db`` and ``input_phase_deg``
   (-0.05 to -0.14 dB and -7.0 to -9.8 degrees over the corners and crossings), and the residue
   reads 1e-4 to 2e-4 (model bench, every corner). Because the residue no longer sees a wrong
   gain in the input path, the factor's gain is held by its own row (``model_input``, +-0.5 dB).

A tone locked to the clock at fs/4
   With the centre placement exactly at fs/4 the model read 33.6 dB at tt (phase 0, 48% duty),
   and 34 to 148 dB over phases, duties and loss conductances (scratch runs of the mapped tt loop).
   Such a tone holds only four distinct input samples; each of the two interleaved halves of the
   band-pass loop then acts as a first-order loop with a constant input, and falls into a fixed
   pattern whose tones land in the band (two at +-29.8 kHz, 37 dB under the tone, in the 33.6 dB
   case). Thermal noise at the simulated level, or five times more, does not break the pattern.
   One, three, five or 63 bins away (122 Hz a bin) the same loop reads 46.8 to 49.8 dB at every
   phase and duty, and a change of 1e-4 in the capacitance moves single runs by up to 2.2 dB
   (scratch runs). The placements of the SNDR
   rows are now all on odd bins (the centre one a bin above fs/4), and the locked tone is
   measured on its own (``sndr_coherent_db``, lowest of 16 runs), which no row holds and which is
   listed in ``signoff/pending``.

Flip-flop capture in the DAC delay run
   The model bench's run of the timing cell alone, with steps up to 0.2 ns, had the p-side
   second flip-flop miss its data at ff_hot: both DAC sides then sat at the same level and the
   bench stopped on 155 zero crossings. With steps of 0.02 ns the same deck captured it
   (scratch run); the deck now steps at up to 0.05 ns, and the run reads 0.38 / 0.37 ns at ff_hot.
   The tone bench, which runs the same cells with steps up to 4 ns, recorded dout alone, so it was
   not checked for such a miss. It now also records both DACs' drive nodes and fails where one of
   them does not follow the retimed bit at a sample (``model/iq.py``, ``drive_mismatch``).

Flip-flop state lost in the tone runs
   With that check, the tone bench at ss_cold failed at 2.025 and 1.975 MHz (signoff sim of
   tone_above and tone_below on the extracted core, commit f6eb8a2 with the check added): at one
   sample both drive nodes of the feedback DAC sat low. The first 1.6 us of the same deck, rerun
   with every flip-flop node saved (scratch run), showed the cause. The comparator's new decision
   reached F1's input 2.7 ns after the rising edge, while F1's clock was idle, and F1's output
   followed it, with the even-odd ringing of the trapezoidal rule over 4 ns steps visible on every
   node. The same 1.6 us with steps up to 1 ns (58 s) or with Gear's method at 4 ns (37 s, against
   41 s) held F1's state, so the tone benches integrate with Gear's method (``option
   method=gear``). Whole runs with Gear's method then read: tone_below at ss_cold held every
   sample (-0.468 dB, the model 0.309 dB above it), but tone_above at ss_cold lost F1's state once,
   at 26.5 us, where F1's output fell from 1.62 V to 0 within one 0.41 ns step, 1.7 ns after the
   clock's rising edge, with its data input and its clock both steady (the same deck rerun with
   the flip-flops' nodes saved, scratch run). No logic path explains it: the kit's
   standard-cell netlists carry no junction areas, so the flip-flop's inner nodes hold almost no
   charge, and the integration can settle the latch in its other state. On the design with the
   second core, two whole runs of that deck (Gear's method at 4 ns, one with a 0.1 fF shunt on
   every node) held every sample. The check stays in every tone run, so such an event fails its
   run with the time of the sample; finer steps were not taken, because steps up to 1 ns cost
   about 1.4 times as long.

Thermal noise when hot
   The model bench's .noise, referred to the input through the simulated input path, gives
   194 nV/rtHz at tt and 178 at ss_cold, but 215 at ff_hot and 248 at the slow hot crossing,
   against the plan's budget of 200 nV/rtHz (resistors at 125 C). At 248 nV/rtHz the in-band
   noise is 62 uV rms, 74 dB under the -6 dBFS tone at 1.62 V, so it moves the SNDR by under
   0.01 dB. It is listed in ``signoff/pending``.

Summing-node weights for the modulus margin
   At the exact coefficients (Rd of 51 units against Ra's 8) the modulus margin at the effective
   quantizer gain read 0.343 to 0.354 against the row's 0.5 (model bench on the extracted core,
   the CI run of 146bf4c). The bits do not change when a, b and T3 are scaled together, so two
   ratios are free: alpha, the a path's weight over T3's against the exact coefficients', and
   beta, an Rb path from amplifier 2 in units of Ra's conductance. Three attempts were made to
   reach 0.5, each keeping the SNDR:

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Loop and run
        - Best margin
        - SNDR there (dB)
        - Result
      * - 1, grid of 11 x 13 points, alpha 0.6 to 1.6, beta -0.6 to 0.6
        - design elements, resonance on fs/4, damping 0.008, no noise or offset, 32 runs of
          2^15 samples a point (scratch run)
        - 0.394 at alpha 1.4, beta 0 (exact 0.338)
        - 46.3 (exact 45.6)
        - the margin peaks near beta = 0
      * - 2, ``make optimise``: grid of 11 x 7 points, then 40 simplex steps on the criterion of
          "Design of high-order sigma-delta modulators for parallel analog-to-digital
          converters" (section 5.3, eq. 5.14) with its resolution term made a bound, each
          run's lowest SNDR within 1 dB of the exact coefficients'
        - the loops mapped by the model bench at the three corners and both extreme crossings,
          144 runs of 2^14 samples a point (``model/coefficients.py`` on the mapping of Rd of 57
          units)
        - 0.403 to 0.413 at alpha 1.299, beta -0.033
        - 43.2 at the lowest (exact 42.1 at 2^14 samples)
        - at 2^16 samples a like point (alpha 1.248, beta -0.016, Ra moved, on the mapping of
          the exact design) reads 0.396 to 0.409, but the fast cold crossing falls to 43.84 dB,
          under the 44 dB row: not taken
      * - 3, whole Rd units, no Rb path, at 2^16 samples (scratch runs of 51 and 56 to 64
          units on the first mapping, 51 and 55 to 59 on the second)
        - the loops mapped from the exact design, then from the 57-unit design, 144 runs a
          point; taken where the lowest SNDR lay 0.2 dB or more over the exact coefficients'
          (44.56 dB) on the first mapping
        - 0.361 to 0.374 at Rd of 57 units (alpha 1.118)
        - 44.85 on the first mapping, 44.69 on the second (exact 44.56 and 44.69)
        - taken: Rd is 57 units

   The second step of ``make optimise`` then ran on the loops mapped from the 57-unit design
   (51 to 64 units). With the rule first written, the largest margin whose lowest SNDR keeps
   0.5 dB over the 44 dB row, it picked 61 units (0.375, 44.74 dB), a count that reads high on
   its own between 60 and 62 units (44.08 and 44.18 dB). The rule now takes a count only where it
   and both neighbours keep the 0.5 dB, and picks 56 units (0.358, lowest 44.80 dB). The circuit
   keeps 57 units: against 56 it has 0.003 more margin and a lowest SNDR 0.11 dB lower, well
   inside the spread of that figure between builds.

   On transistors with Rd of 57 units (model bench on the extracted core, a scratch signoff sim of
   this design) the margin reads 0.361 at tt, 0.374 at ss_cold, 0.367 at ff_hot, 0.366 at the
   slow hot and 0.374 at the fast cold crossing, and the lowest SNDR 46.41, 44.69, 45.67, 45.20
   and 45.28 dB; the clean-clone CI run of d3ecd2a reads the same except 0.373 and 44.94 dB at
   ss_cold, and that of 3803806 the same as d3ecd2a except 44.32 dB at ss_cold. The pulse
   bench's fourth sample reads -1.056 to -1.062 of the second (tt, 10 mismatch samples), as the
   weights predict (-1/(0.5 + 0.5 x 51/57) = -1.056).

   Why 0.5 stays out of reach: a grid with no bound on the SNDR, alpha 0.6 to 4 and beta -0.8 to
   0.8 on the mapped tt loop (171 points, 2^13 samples, scratch run), peaks at 0.393. The noise
   transfer 1/(1 - k G) peaks at dc, where it equals 1/(1 - k G(1)), so the margin there is
   1 - k G(1): 0.343 at the exact weights means k G(1) = 0.657 (tt), and the row needs 0.5. The
   weights set G, but a 1-bit quantizer has no gain of its own: its effective gain is the
   least-squares ratio of the bits to the sum, which the loop settles 25 to 33% above the gain at
   which the margin would read 0.5 at every weight tried (2.70 against 2.05 1/V at the exact
   weights, 2.89 against 2.26 at 57 units, 3.06 against 2.46 at 64 units; tt, scratch runs).
   The notch at fs/4 is fixed by the resonator, and the mean of ln \|NTF\| over the circle stays
   zero (Bode's integral; -0.0002 in those runs), so lowering the peak at dc spreads the noise
   elsewhere, and past alpha of about 1.3 it fills the band: the lowest SNDR falls. The row stays
   unmet, listed in ``signoff/pending`` with its best figure.

Recalibration step from the worst landing
   The drift bench calibrates at the corner, then takes the dies whose RC lies 1.5% either side
   of this one (151 factors) through the same search on the corner's own AC law, and starts from
   the most negative and the most positive converting error among them. It keeps the searched
   code, takes the fine AC at steps of 2 C both ways with the temperature set by ``option temp``
   in .control (one res_high_po at tt read 40.206 kohm at 27 C, 41.343 kohm at 77 C and 39.314
   kohm at -23 C that way, as tc1 and tc2 together give; scratch run), and places the mapped loop
   at fs/4 x (1 + start) x the resonance's ratio, with the damping of that step, starting from
   the error that the step's drift carries further from fs/4. Runs of the drift bench on the
   extracted core with Rd of 57 units, in the clean-clone CI run of d3ecd2a (first figure of each
   pair of SNDR, and the failing steps) and in a scratch signoff sim of the same design in the
   working tree (in brackets where it differs):

   .. list-table::
      :header-rows: 1

      * - Corner
        - worst starts (%)
        - drift near calibration (%/C)
        - SNDR at zero step, warm / cool start (dB)
        - first step under 44 dB, warm / cool (C)
      * - tt
        - -0.538 / +0.407
        - -0.0475
        - 45.32 / 45.61
        - +10 / -12
      * - ss_cold
        - -0.431 / +0.328
        - -0.0309
        - 44.29 / 44.48 (44.69 / 43.90)
        - +2 / -10 (+4 / 0)
      * - ff_hot
        - -0.299 / +0.166
        - -0.0714
        - 46.03 / 45.47
        - +8 / -6

   ``recal_step_c`` reads 10, 2 and 6 C in the CI run, 10, 4 and 6 C in the clean-clone CI run
   of f687c26 (the same circuits, another build), but 0 C at ss_cold in the scratch build, where
   a die that lands at the worst high error is under the SNDR row before any drift, and in the
   clean-clone CI run of 3803806 (the same circuits; 43.62 dB from the cool start at zero step).
   No step can be promised, and the ``recal_step`` row is a stretch row. The SNDR does not fall
   steadily with the step (tt, cool: 44.64 dB at -6 C, 45.02 dB at -8 C), because the
   lowest of 144 runs moves by up to about 1 dB with small changes of the loop, so the first
   failing step can move by a grid step or two between builds. The worst starts exceed the
   design review's 0.45% because the drawn banks' steps are uneven (next note).

   Three attempts were made to find a step that every corner holds in every build. The lowest
   SNDR was read on the mapped loops of the last clean build (the model bench's ``loop.json`` of
   the clean fault run, Rd of 57 units) with the resonance placed at -0.6% to +0.6% of fs/4 in
   steps of 0.1%, at the damping of the corner's own landing unless stated (scratch runs, 144
   runs of 2^16 samples a point):

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Lowest SNDR within +-0.3% (dB)
        - Lowest over +-0.6% (dB)
        - Result
      * - 1, as built: tt (damping 0.0093), ss_cold (-0.0016), ff_hot (0.0103)
        - 46.07, 43.31 (at +0.2%), 44.60
        - 45.17, 43.31, 43.45
        - at ss_cold a die 0.2% off fs/4 is under the SNDR row before any drift, so ss_cold's
          step is 0 C wherever the search lands a die there
      * - 2, the exact weights again (Rd of 51 units) at ss_cold
        - 44.02 (at -0.3%)
        - 43.61
        - no better: the weights that lift tt lower ss_cold, and the reverse
      * - 3, a lossy resonator at ss_cold, as an Rz that tracks the amplifiers' speed would give
          (the plan's remedy): damping raised by 0.003, 0.006 and 0.009
        - 45.10, 43.88 (at +0.1%), 45.59
        - 44.56, 43.77, 43.67
        - no steady gain: the lowest of 144 runs moves by about 1 dB with 0.1% of resonance at
          every damping tried

   The one-resonator loop sits 0 to 3 dB over the 44 dB row wherever the search can land a die,
   and its lowest figure over placements, phases, duties and offset signs is not smooth in the
   resonance, so no temperature step can be promised at ss_cold. The ``recal_step`` row stays a
   stretch row, and ``drift`` stays in ``signoff/pending`` as out of reach with these figures.
   The uneven bank steps (next note) widen the landing at tt, but narrowing every landing to
   +-0.2% would not lift ss_cold over 44 dB (attempt 1).

Uneven bank steps on the drawn core
   The AC resonance law of the extracted core at tt moves -0.42% a step in range 1 where one
   bank gains a unit, but -0.96% and -1.02% at codes 18 to 20, where bank 1 and then bank 2 go
   from 9 to 10 (bit 1 on, bit 0 off), and +0.18% and +0.23% at codes 22 to 24 (bit 2 on, bits
   0 and 1 off). In range 0, code 63 to 64 (bank 2 from 31 to 32) moves it +0.66%, the wrong
   way. The schematic core steps evenly, -0.41 to -0.44% in range 1 and -0.49 to -0.52% in range
   0 (the same AC runs on both netlists, scratch). Read from the steps, bit 1 weighs about 3.3
   units instead of 2. In the extracted netlist each of bit 1's two plate nets (found through
   the switches whose gate is b1_1) carries 17.0 fF to an output-side net (z1p or z1n), against
   5 to 6 fF for bits 0 and 2, and up to 14.6 fF to other bits' plates. A plate-to-output
   capacitance of its own half adds to the bit while it is on (one unit is 15.9 fF), and a
   capacitance between two bits' plates acts only while one of them is on, so the steps are
   uneven. In ``layout/banks.tcl`` each column's top-plate tracks run in met4 beside the
   column's bottom-plate line, which is the output side of the same half, so the extra
   capacitance of a bit follows the length of its tracks rather than its weight; that reading of
   the script is not yet checked by a changed drawing. Every corner's own landing meets its
   rows, but on the extracted core's own AC law the search lands dies 1.5% either side of tt up
   to -0.54% / +0.41% off (drift bench), where the design review's first finding reads 0.35%
   over the whole RC range on a fitted law with even steps (``tests/test_search.py``). Over the
   whole law (``make laws``, the run of e3af8be in doc/long_runs.rst) the fall from one code to
   the next read -0.657 to 1.476% in range 0 and -0.263 to 1.093% in range 1, and over dies with
   RC 0.80 to 1.25 times tt's the search landed -0.567 / +0.450% off fs/4 at -40 C, -0.563 /
   +0.468% at 27 C and -0.592 / +0.496% at 125 C (``make calsweep``).

Balanced bank plates (recorded, not taken)
   Each column's top-plate tracks in ``layout/banks.tcl`` run in met4 beside the column's
   bottom-plate line, from the first unit of their group to the column's outer end, so a group
   that starts near the centre line runs past other groups' units, and up to three bits' tracks
   run side by side. Read from the extracted netlist of e3af8be (a scratch script that finds each
   plate through the bank's units and sums its capacitors), the wiring of bits 0 to 5 of one half
   added 2.96, 15.10, 0.90, 6.72, 14.13 and 9.17 fF beyond their 1 to 32 units (one unit is
   15.87 fF), with 4.5 to 9.6 fF between some bits' plates, and the bank codes departed from even
   steps by -2.4 to +1.5 units. Four changes, each read from its own extraction, brought that to
   -0.02 / +0.03 units: each bit at the outer end of its columns, bit 1 in a column of its own,
   the centre shield carried on beside the exits, and each shield's top tied to the half's
   virtual ground for a length fitted to the extraction. The core passed DRC, LVS and extraction
   and the layout fault was still caught. On that core the law at tt falls 0.371 to 0.711% a code
   in range 0 and 0.284 to 0.453% in range 1, every step downward (the same at -40 and 125 C), and
   model/calsweep.py on those laws lands within -0.354 / +0.216% at every temperature, inside the
   review's 0.45%. No even bank can hold every step between 0.30 and 0.60%: one step adds half a
   unit over the integrating capacitance, 0.5/71 (0.70%) at range 0 code 0 and 0.5/178 (0.28%)
   at the top of range 1.

   With the balanced banks ss_cold landed range 0 code 43 with a damping of -0.00443, under the
   damping row's -0.0033, because bit 1's extra wiring to the output side had been adding phase
   lead there. Rz of 7.15 um (958 ohm) instead of 6.9 um brought every osc_trim row back (damping
   -0.00202 at ss_cold, 0.01105 at tt, 0.01013 at ff_hot, 0.00196 and 0.00497 at the slow hot and
   fast cold crossings), but the model bench on that build read 43.33 dB at ss_cold against the
   sndr row's 44 dB (44.66, 45.76, 45.54 and 44.59 dB at tt, ff_hot and the two crossings). On
   that ss_cold loop the lowest SNDR moved between 43.79 and 45.01 dB with the damping set
   between -0.0044 and 0, and between 43.88 and 45.53 dB with the resonance moved by up to 0.2%,
   with no trend (model only, scratch runs; note "Repeatable builds"), so no Rz holds the row
   other than by chance. Both changes are kept in the project's history (commits e9d6e82 and
   303c962, scratch signoff sims of each case) and were not taken: the drawn banks stay as they
   were, and bank_steps_drawn stays in ``signoff/pending`` with these figures.

Common mode after a kick
   The return ratio at each amplifier's cmo/cmi break starts near -180 deg at low frequency on
   the drawn core, so the phase margin that amp_cmfb reads at the 0 dB crossing does not show
   the two amplifiers' common-mode ring through R2 and Rf to be stable. cm_kick steps 1 uA into
   each of the four virtual-ground nodes at once (about 40 mV across R2), and reads the common
   mode of v1 and v2. At tt, ss_cold, ff_hot and ff at 1.62 V and 125 C (and ss_cold at 125 C)
   each settles in 0.9 to 1.5 us, close to one time constant of about 0.3 us, and never crosses
   back over its final value: the ratio of the second peak to the first reads 3e-5 to 3e-4, the
   residue of the approach, where the row allows 0.5. The differential outputs move 0.6 to 0.9
   mV against 28 to 46 mV of common mode (cm_kick, extracted core, scratch signoff sim; the
   clean-clone CI run of d3ecd2a reads the same ratios and settling times).

Planted DAC fault
   ``tests/faults/dac_segments_short.patch`` draws each Rdac segment at 33.75 instead of 45
   kohm, so the feedback DAC outweighs T3 by a third. The model's pulse against the
   transistors' then differs by 0.28 to 0.32 of the sample at 2 Ts at the three corners, where
   ``model_pulse`` allows 0.05 (the fault runs of the clean-clone CI run of d3ecd2a, 176 s for
   both planted faults of the modulator).

Repeatable builds
   Two extractions of the same sources gave netlists that differed in the order of Magic's
   parasitic capacitors and in the last digit of a few of their values (two scratch clones of
   3803806, ``make extract``), so the transistor runs of the same design differed in their last
   digits, and the model's lowest SNDR at ss_cold read 44.94 dB in the clean-clone CI run of
   d3ecd2a and 44.32 dB in that of 3803806, with no change to any circuit between them. Magic's
   order follows its memory addresses, so ``make`` now runs Magic with address randomisation off
   (``setarch -R``), and ``layout/merge.py`` sorts the capacitors by their nets. Two clones built
   from scratch that way in folders of the same length gave the same netlist to the byte, and
   the model bench on it reads 46.41, 44.46 and 45.67 dB at tt, ss_cold and ff_hot and 45.20 and
   45.28 dB at the slow hot and fast cold crossings (a scratch signoff sim). The clean-clone CI
   run of e3af8be, in another folder and with another environment, extracted the same capacitors
   in the same order but 12 of them differed in their last digit, and its model bench read
   45.24 dB at ss_cold. The addresses, and so Magic's sums, still follow the folder and the
   environment, so a build repeats only where both are the same. The spread between builds is the
   measure of how thin the ss_cold row is: the same loop has read 44.32 to 45.24 dB with changes
   in the last digits of its capacitors.

Small inputs
   The long run of SNDR against input level at tt (``make levels``, model on the loop mapped from
   the extracted core, recorded in doc/long_runs.rst) fails from -60 to -35 dBFS: in at least one
   of the 144 runs at each of those levels the bitstream holds one level over the whole record,
   which the spectrum code refuses. At -30 dBFS the lowest SNDR reads 11.8 dB against a best of
   39.9 dB, and it stays far under the best up to -10 dBFS (37.9 against 51.8 dB); from -5 dBFS
   up the row's 44 dB is met. A check on the mapped loop at -40 dBFS with no comparator offset
   (scratch run) found about half of the runs holding a constant bit. A constant bit is a state
   that the loop can keep: the direct DAC term holds the sum's sign, and the lossy resonator's
   response to a small input at fs/4 never outweighs it. It is the band-pass form of a 1-bit loop's
   idle pattern, and it leaves nothing of a small input in the band. No row holds a small input, and
   no fix is tried yet (a dither at the summing node, or a loss that the loop can outweigh, would
   each have to keep every row). Listed in ``signoff/pending`` (``small_input_lock``).

Fourth-order loop synthesis
   The prototype (1 + z^-2)^2 / (1 + 0.2 z^-2)^2 is matched exactly to the loop's response to one
   bit with the DAC into the first core alone (``python -m model.synthesis``). With the second
   core fed from v1 through the link and its own Rin (g = Rf / (Rlink + Rin) = 0.364), the
   weights come out 1.1314 on v1, -0.1131 on v2, 0.7917 on v3, none on v4, and 0.7531 for T3:
   Rb of 80.0 units crossed and Rc of 11.43 units straight on Ra's 8, with Rd at 53.8. Feeding
   the second core from v2 also needs three branches but puts v4 higher (1.10 V against 1.07 V
   at 1.62 V). Rd stays at mode 2's 57 units, so T3 sits 5.6% under the exact weight, and Rc is
   12 units: in the ideal loop every output then stays under 1.12 V at 1.62 V (v1 1.085, v2
   1.075, v3 1.097, v4 1.106 V, 67.6 dB in 62.5 kHz), where 11 units takes v4 to 1.18 V. The
   one-bit response at the summing node over its value at 2 Ts reads +1, -0.005, -1.422,
   +0.005, +1.814, -0.005, -2.207, +0.005, +2.599 at these units, against +1, 0, -1.4, 0, +1.8,
   0, -2.2, 0, +2.6 for the prototype.

Rb switch device
   summer4's Rb switch was first drawn with a low-threshold PMOS of 0.15 um, for which the kit
   has no model bin ("could not find a valid modelname", model4 and tone runs at tt). It is 0.35
   um long, the shortest low-threshold PMOS the kit models; in a 500 kohm branch its resistance
   does not count.

Output swing in mode 4
   The mapped mode-4 loop at tt (model4 bench, scratch signoff sim at commit 637b6a0) peaks at 0.758 vdd on v3 over
   all 144 of its runs at -6 dBFS, against the budget's 0.69 vdd (1.12 V at 1.62 V); the ideal
   loop at the same units reads 0.73 to 0.77 over the same columns and 0.68 or less at 50% duty
   with no offset. The extra swing comes from the 48% and 52% duty columns and the comparator
   offset, not from the circuit's mapping. Row swing4 holds the nominal transistor run (tone4);
   the swing over duty and offset is listed in ``signoff/pending`` (swing4_columns).

The first core while the second is trimmed
   The second core's branch (Rc) and its link are switched, and the first core's Rb branch is
   off outside mode-4 conversion, but Ra is not switched: while the second core is trimmed the
   first is powered down (off1) with its input gates open, so v1 carries no signal, and a switch
   in Ra would sit in mode 2's own path to the comparator.

Power-down
   With pd high and the clock running the macro draws 0.13 uA at tt from the simulator's operating
   point (power_down bench, extracted core, scratch signoff sim at commit 362bf08; the bias cell
   alone 1.9 nA, an operating point). vcm then sits near 0.29 V, not at vssa, because the input's
   common mode pulls it up through the resonator's resistors; that current comes from the input
   source, not from the supplies. After pd falls the bias nets settle within 5% in 0.47 to 0.51 us
   and vcm last, 4.24 us in all, and the loop converts. The DAC gates became o21ai cells, so pd can
   hold every DAC side low; at tt the DAC's delay from the falling clock edge moved from 0.513 /
   0.504 to 0.585 / 0.578 ns (rising / falling bit) and the direct DAC's from 0.477 / 0.466 to
   0.536 / 0.529 ns (the model bench's DAC timing run).

   That current holds only from the operating point. pd, and off2 for the second core in mode 2,
   pull only each amplifier's ibias low, and nothing then holds an amplifier's first-stage outputs
   (xn, xp) or its class-AB gate nodes at their off levels. The operating point finds them at
   those levels. After a supply ramp with pd high, or when pd rises while the loop converts, they
   keep the levels that the ramp or the conversion left, both output devices conduct, and the
   current stays far over the 1 uA row until leakage turns them off (whole-modulator runs outside
   the project's benches). The power_down and tone benches start from the operating point and do not see it. The
   power-down current therefore fails its row after a supply ramp or a rise of pd, an open item
   (``signoff/pending``, pd_current_after_ramp). In mode 2 the powered-down second core conducts in
   the same way after a supply ramp, so the supply current while converting is then higher than the
   tone bench reads, and res2's outputs pull the shared vcm up through its resistors.

Run time with the second core
   The second core's extracted netlist (469 devices and 2,353 capacitors) rides in every
   transient of the modulator, powered down in mode 2, and the timing cell gained its decode and
   the second code's split. The mode-2 tone transient at ss_cold (32 us) took 30 CPU minutes on
   the loaded machine, where the first 26.7 us of the same deck without the second core had taken
   12 (scratch runs), so each tone bench
   now runs its model's transistor runs beside the transient, in ngspice processes of their own.
   In the clean-clone CI run of 62c0ced the mode-2 tone transient passed its 30-minute time-out
   at all three corners, with eight benches running beside it, so the transient may take an
   hour, as the bench itself may, and tone4's transient ninety minutes. The clean-clone run of
   ``.ci/run`` on 263c27d then took 43.7 minutes on 8 cores (make check 2619 s, the modulator's
   rows 2147 s, its three faults 364 s after them). The three tone benches ran 29 minutes from
   the start of the rows, and tone4, which signoff starts only after the locked rows' runs, began
   18.7 minutes in and took 17 minutes; model4 took 6 minutes, osc_trim2 12.5 and power_down 3.5.

First sample of the tone runs
   The first tone4 run at tt (scratch signoff sim at commit 4211f4d) stopped on the drive check
   at its first checked sample, 2.02 clock periods in: both feedback-DAC drives sat on one side.
   The first decision, at the clock's first rising edge, sees exactly no input in the symmetric
   circuit (the sources start at zero and the DACs have not moved), so the comparator may not
   resolve before F1 samples it, and F1's two sides can take one level. From the second decision
   on the input is nonzero. Every later sample of the same run followed the bit, and the run
   read -0.213 dB of tone gain, 2.17 mA of supply and a largest output peak of 0.919 V (v2,
   0.511 vdda) over its last 240 cycles (the bench's own arithmetic, rerun on its waveforms). The
   tone benches now check the bits and both DACs from the fourth sample; the amplitude is read
   over the last 240 as before.

Gain across the band
   A whole-modulator run outside the project's benches had read an off-centre tone near the band
   edge at ss_cold 0.7 dB above the model's figure for the same tone. The edge runs (``make
   edges``: ``benches/tone.py`` with a -6 dBFS tone 25 kHz either side of fs/4, the gain read at
   the tone's own frequency over the last 240 samples, the model on the same stimulus from the
   bench's own runs) read at ss_cold, on the design with the second core (scratch signoff sims
   at commit 8b66a7d, extracted core): -0.240 dB on transistors at 2.025 MHz with the model
   0.184 dB above it, and -0.477 dB at 1.975 MHz with the model 0.308 dB above it. Both lie
   within 0.5 dB, and the model reads higher, not lower, so the model was not changed. The runs
   at tt and at fs/4 itself were not made with them; the model bench now prints its in-band
   gain flatness over its placements (gain_flatness_db).
