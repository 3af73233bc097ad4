Design review
=============

The architecture was reviewed twice before design work, once more after the first cut (the five
rows before the last thirteen), once more before the loop model was built (the seven rows after
them), and once more before the fourth-order mode was built (the five rows before the last),
each time by reviewers who had no part in it and who were given only the specification, the plan
and, the last three times, the measured design. They worked concrete cases by reading and
arithmetic, the last two times with a small ideal loop in numpy. The last row was found after the
fourth-order mode was built, in whole-modulator runs from supply ramps. Every finding below was
taken into the design, or is listed as open in ``signoff/pending``. The last column names the
test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - A 6-bit search leaves half a bank step, 0.54% of f at ss_cold where the bank sits at its
       low-capacitance end; with count and pulling errors the resonance reaches 0.74% for about a
       quarter of placements.
     - serious
     - 7-bit code: bank 1 takes (code + 1) >> 1 and bank 2 takes code >> 1, so each step moves f
       by half a bank step; seven successive-approximation windows and a nearest-code window.
     - ``tests/test_search.py`` sweeps the RC factor from 0.70 to 1.42 with the range window, on a
       law fitted to the extracted core with 0.15% oscillator pulling (worst 0.39% in oscillator
       mode and 0.35% converting, against the review's 0.45%); row ``resonance`` (osc_trim) at
       every corner. On the extracted core's own AC law the drift bench's sweep of dies 1.5%
       either side lands up to -0.54% / +0.41% off at tt, because the drawn banks' steps are
       uneven (listed in ``signoff/pending``, bank_steps_drawn).
   * - Finite amplifier bandwidth pulls f0 2.5 to 4.5% low; with the bank centred on 1/(RC) the
       search at ss_cold ends on code 0 with about 1% error.
     - serious
     - Nominal placement taken from the transistor AC resonance so that every corner lands at
       least 4 code steps inside its range. The 120 MHz amplifier at ss_cold was not reached
       (see the finding on the first cut's amplifiers below).
     - Project row ``trim_landing`` (osc_trim prints the landing margin, and the AC resonance at
       codes 0 and 126) at every corner.
   * - Both integrators invert and Rf is crossed, so a straight Ra gives the a path the wrong sign
       against T3: NTF poles on the unit circle (modulus margin 0).
     - serious
     - Loop polarity fixed by the sum for a one bit reading +1, 0, -1, 0, +1 at 2 to 6 Ts. The
       summer's outputs cross into the comparator.
     - Project rows ``pulse_first`` to ``pulse_sixth`` (pulse bench, transistors, typical).
   * - An input tone reaches the first virtual ground in oscillator mode and injection-locks the
       oscillation; with a 2.000 MHz tone the search ends 7.7% high.
     - serious
     - Transmission gates split the input resistors and open while osc_en is high.
     - Project row ``injection`` (osc_inject: -6 dBFS at 2.01 MHz and a 0 dBFS blocker at 2.2 MHz
       move the frequency by at most 0.05%).
   * - res_high_po drifts +0.05%/C after calibration while MIM does not, so a part calibrated at
       27 C passes 0.6% near 35 C.
     - serious (product)
     - The datasheet is to give the temperature step after which calibration is started again;
       since no step can be promised (last column), it is to say that start is raised again
       after any change of temperature.
     - Drift bench (``recal_step_c``, row ``recal_step``, a stretch row because the step at
       ss_cold reads 0 to 4 C between builds and is out of reach after three recorded attempts;
       listed in ``signoff/pending``). Design notes, recalibration step from the worst landing.
   * - A 48% clock duty gives a loop delay of 1.48 Ts, where the exact coefficients hold a modulus
       margin of only 0.47 to 0.49.
     - minor
     - The model runs both duty limits and reports the worse. A common scale changes no bit of a
       1-bit loop; the coefficients' re-optimisation moved T3 to 51/57 of its exact value.
     - Model bench (``model``): every SNDR and margin figure is the worse of 48% and 52% duty.
       The margin row is open in ``signoff/pending``.
   * - A dead oscillator counts 0 and an out-of-range corner ends on code 0, both without an error.
     - minor
     - cal_err is raised when a window counts under 512, or when the final code is 0 or 126 with
       its count more than one step (7 counts, the coarsest end's 7.29) from the target.
     - calib_bench cases against the model's search: a dead oscillator, counts of 511 and 512,
       a resonance beyond each end of both ranges, and either side of one step past range 0's
       low-C end and range 1's high-C end (row ``logic_bench``).
   * - The SNDR margin is thin: with 0.6% resonance error and Q = -100 the ideal loop's worst tone
       placement gives about 46 dB.
     - minor
     - Resonance held near 0.5%, \|Q\| of 100 or more, model SNDR taken as the lowest of nine tone
       placements (see the finding on input phase below).
     - Rows ``sndr`` at every corner, ``sndr_slow_hot`` and ``sndr_fast_cold`` (model bench).
   * - The 100 nV/rtHz noise line cannot hold once Rdac is sized for integrator swing.
     - minor
     - Budget restated as 200 nV/rtHz.
     - Model bench: .noise of the modulator's summing node at every corner, referred to the input
       through the simulated input path, printed as ``noise_nv_rthz`` and fed to the loop. Over the
       budget when hot (listed in ``signoff/pending``).
   * - Arithmetic slips: current items, w0 R C0, and an ambiguous full scale.
     - minor
     - Corrected; full scale is defined by a bitstream fs/4 I/Q amplitude of 1.
     - ``tone`` gain figure (rows ``tone_tt`` and ``tone``).
   * - Opening Rin in oscillator mode removes its load from the first virtual ground, so the
       search centres an oscillator about 0.3% higher than the converting resonator.
     - serious
     - While osc_en is high, the inner half of each input resistor is tied to vcm through a dummy
       equal to the outer half plus the 1 kohm source, through a transmission gate like the input
       gate.
     - Project row ``converting_resonance`` (osc_trim: conversion-mode AC resonance within 0.6% of
       fs/4 at the searched code) at every corner.
   * - The capacitor banks cover a ratio of 1.67 while dies at one temperature span about 1.70,
       so a high-RC die cannot be centred from about room temperature to 125 C (and a low-RC die
       near -40 C). The locked corners pair high RC only with cold and low RC only with hot.
     - serious
     - Each bank half has a fixed part of 65 units (0.52 C0; 79 units before the drawn core's
       wiring was known) and a range plate of 40 units (0.32 C0) switched by rng; the search's
       first window at code 96 of range 0 picks the range.
     - Project rows ``trim_landing_slow_hot`` and ``trim_landing_fast_cold`` (osc_trim through
       ``at``); ``tests/test_search.py`` (every RC factor lands 4 steps or more inside a range).
   * - The modulus margin at unity quantizer gain in the design's own units restates the declared
       scale, not the circuit.
     - serious
     - The margin is taken at the effective quantizer gain of the model's own -6 dBFS run, with
       the loop filter mapped from the circuit; the unity-gain figure at T3 = 0.5 is printed for
       information. a and b were re-optimised for it (``make optimise``, three recorded attempts):
       Rd went from 51 to 57 units and b stays 0, for 0.36 to 0.37; no weights read above 0.41,
       and none above 0.39 keeps the 44 dB row (design notes, summing-node weights).
     - Model bench (``modulus_margin``, ``k_eff``, ``unity_margin_t3_half``);
       ``tests/test_margin.py``, ``tests/test_coefficients.py``. The row stays unmet, open in
       ``signoff/pending`` with its best figure.
   * - The first cut's amplifiers spread 72 to 148 MHz, so one Rz leaves the resonator gaining
       (Q of -88) at some corners, which costs about 3 dB at some tone placements.
     - serious
     - Amplifier currents raised by a third, Rz set between the slowest and fastest corners, and a
       signed damping measured from the phase slope through resonance. The 120 MHz target was not
       reached: more current first put the tail sources in triode, which broke the common-mode
       loops (mended with wider bias mirrors), and then missed the swing or the gain rows at ff_hot
       (see the design notes). On the drawn core, Rz = 6.9 um holds every damping row.
     - Project row ``damping`` at every corner, and ``damping_slow_hot``, ``damping_fast_cold``
       through ``at``, on the extracted core; tt at 125 C, which no row holds, reads 0.0129
       (listed in ``signoff/pending``).
   * - amp_cmfb's private copy of the integrators had drifted from the resonator, and an extracted
       core hides each amplifier's common-mode loop.
     - serious
     - cmo and cmi of each amplifier are ports of the core, joined in the modulator; amp_cmfb opens
       them on two instances of the resonator itself; osc_start injects at the vg1 ports.
     - amp_cmfb, osc_start and every core bench instantiate the resonator.
   * - res_high_po was taken as silent in .noise.
     - minor
     - Under the sign-off models it is noisy; the notes and the start-up bench are corrected.
     - ``benches/resistor_noise.sp`` (40.2 kohm: 25.8 nV/rtHz, 4kTR).
   * - The drift and the RC spread used the resistor's first-order coefficient only.
     - minor
     - Both coefficients are in the crossings; the recalibration step is for the datasheet.
     - Crossing runs in the design notes; the drift bench sets the temperature in the
       simulation, so both coefficients act (one resistor checked against tc1 and tc2).
   * - The loop's response to one bit is G = z^-2/(1 + z^-2), so NTF = 1/(1 - k G). Written as
       1/(1 + k G), the same loop has NTF poles at \|z\| = 1.49 and reads a false margin of 1.61,
       so the 0.5 row would pass on an unstable loop.
     - serious
     - The NTF is built from the same one-bit response that the loop simulation uses (the exact
       discretisation of the mapped filter), and the margin is 0 when any NTF pole lies on or
       outside the unit circle.
     - ``tests/test_margin.py`` (G given as a state space: 0.500 at k = 1, 0.390 at k = 1.22, 0
       for the sign-flipped G, a doubled G moves the figure); model bench.
   * - The SNDR moves with the input phase alone, by up to 4 dB when the resonator gains slightly,
       so a fixed phase would decide the row at ss_cold.
     - serious
     - Nine placements from band edge to band edge, each at four input phases, both duty limits
       and both signs of the comparator offset (144 runs); ``sndr_db`` is the lowest and the
       spread is printed. A tone locked to the clock at exactly fs/4 is measured on its own
       (design notes).
     - Rows ``sndr``, ``sndr_slow_hot`` and ``sndr_fast_cold`` (model bench).
   * - A loop filter from the design's R and C sits about 7% off in frequency on the drawn core,
       and its damping differs from the extracted core's by up to 0.007; printing the differences
       would not stop a model that has drifted from the circuit.
     - serious
     - One capacitance scale and a loss conductance are fitted to the converting resonance and
       damping at the searched code; the fit's residue and the model's one-bit pulse against the
       transistors' at 2 to 6 Ts are held by rows.
     - Rows ``model_fit``, ``model_input`` and ``model_pulse`` at every corner (model bench).
   * - A drift run measured from the corner's own landing (0.058% at tt) gives about 14 C to the
       44 dB edge, but a die landing at the search's worst error and drifting the adverse way gets
       about 9 C, and one like the slow hot crossing about 5 C: the datasheet's step would be 1.5
       to 3 times too large.
     - serious (product)
     - The drift run starts from the search's worst converting error over dies 1.5% either side
       of the corner's, in the direction that the step's drift makes worse, steps 2 C at a time
       both ways, and reports the first step under 44 dB, the smallest over the corners being
       meant for the datasheet; none can be promised (last column).
     - Drift bench at every corner (``recal_step_c``: 10 C at tt, 2 C at ss_cold, 6 C at ff_hot
       in the CI run of d3ecd2a, 4 C at ss_cold in that of f687c26, 0 C in a third build of the
       same design and in the CI run of 3803806, where the worst landing is under 44 dB before
       any drift); row ``recal_step`` (stretch). Out of reach after three recorded attempts
       (design notes): on the mapped ss_cold loop a die 0.2% off fs/4 reads 43.31 dB before any
       drift, so no step is promised; listed in ``signoff/pending``.
   * - With the real tail source, the return ratio at an amplifier's cmo/cmi break starts near
       -180 deg at low frequency, because the two amplifiers' common modes close a ring through
       R2 and Rf, so the phase margin read at the 0 dB crossing does not show stability alone.
     - serious
     - A common-mode current step into the four virtual-ground nodes of the resonator in place,
       with the common mode of v1 and v2 read in time.
     - cm_kick at every corner and at ff, 1.62 V, 125 C (rows ``cm_ring`` and
       ``cm_ring_fast_low_hot``: second peak over the first at most 0.5; 3e-4 at the most).
   * - signoff starts runs in the order of the rows, and the tone bench, the longest, started
       8.5 minutes into CI behind shorter benches.
     - minor
     - The locked rows list the longest benches first; no limit changed.
     - Clean-clone CI time in the design notes.
   * - Thermal noise lies 77 dB or more under the signal, so a slip of 2 in the noise chain moves
       the SNDR by 0.02 dB and the SNDR cannot reveal it.
     - minor
     - The in-band input-referred noise is printed as its own figure; a zero-order-hold sequence
       has sinc^2 = 0.81 of its density at fs/4.
     - ``tests/test_noise.py`` (known answers, a simulated held sequence, a factor of 2 fails);
       ``noise_nv_rthz`` from the model bench.
   * - The first resonator's outputs are set by the input and the DAC alone, which mode 2 fixes, so
       no weight after them can lower them: with the prototype (1 + z^-2)^2 every exact realisation
       puts v1 or v2 at 1.22 to 1.66 V differential peak at 1.62 V, over the 1.12 V budget.
     - serious
     - Prototype with poles, (1 + z^-2)^2 / (1 + 0.2 z^-2)^2, with every output's peak at -6 dBFS
       a constraint of the synthesis (``model/synthesis.py``).
     - ``tests/test_synthesis.py``; row ``swing4`` (tone4, v1 to v4 over the last 240 cycles, at
       tt).
   * - The second core's own input gates do not isolate it in mode 2: they sit in the middle of
       its Rin, and the osc_en that opens them closes its input shunt, so v1 would see about
       55 kohm to vcm each side, 0.72 of R2's conductance, against 1.2 dB of gain margin at ff_hot.
     - serious
     - A switch at the v1 end of the second core's input path (``cells/link.sch``), open in mode 2
       and while the second core is trimmed; amp_loop and amp_swing load v1 with it, open, as the
       modulator does.
     - Rows ``amp1_gain``, ``swing_low`` and ``swing_high`` at every corner with the open switch on
       v1; every mode-2 row of the modulator with the second core present.
   * - While one core is trimmed, the other, left live with its DAC frozen and its input
       connected, gains 26 to 39 times an in-band input at tt and grows with a 100 us time
       constant at ss_cold, so over a 2.72 ms trim it clips and reaches the count through a
       summing branch and through the second core's input path.
     - serious
     - The core not being trimmed is quiet: its bias is off (off1, off2), its input gates (first
       core) or its input switch (second core) are open, the second core's branches are off, and
       both DACs are frozen during either trim.
     - Rows ``resonance2`` and ``injection2`` (osc_trim2: the second core oscillating in the
       modulator with the first quiet, without and with a -6 dBFS 2.01 MHz input at the pins).
   * - Power-down cannot reach 1 uA as first planned: the vcm divider draws 6 uA, a DAC side held
       at vdda pushes 3 uA into the input's common mode, and a running clock keeps the comparator
       and the flip-flops switching.
     - serious
     - pd opens the divider and the start-up pull-up, holds every DAC and direct-DAC side low, and
       gates the clock into the comparator and the flip-flops.
     - Rows ``pd_current`` (supply with pd high and the clock running, from a transient) and
       ``pd_restart`` (bias settled after pd falls), at tt.
   * - One mode-4 tone run on transistors takes about twice the mode-2 run, one transient that
       the cores cannot split, so CI would pass 35 minutes with it at three corners; 128 cycles
       would spread the gain over start phase.
     - serious (budget)
     - tone4 runs 256 cycles at tt alone in CI; ss_cold and ff_hot follow as a make target,
       recorded with their failures.
     - Clean-clone CI time in the design notes.
   * - pd and off2 pull only each amplifier's ibias low, so after a supply ramp, or pd rising while
       converting, the undriven output stages conduct.
     - serious
     - None yet, open in ``signoff/pending``.
     - None. power_down starts from the operating point.
