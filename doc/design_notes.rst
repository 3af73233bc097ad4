Design notes
============

Failures met while the first cut was designed, each with its cause and fix. Figures are from
schematic simulation at the corner named.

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

Oscillator pulling from Rq
   The amplitude-setting resistor Rq loaded the first virtual ground only in oscillator mode, so
   the first amplifier's loop gain differed between the modes and the oscillator ran 0.37% below
   the converting resonance at tt. Rq now stays on the virtual ground in both modes, its far end
   switched from vcm (converting) to v1 (oscillating). The pulling fell to -0.23% (osc_trim, tt).

Landing code at the extreme corners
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

Phase-lead resistor
   With Rz = 690 ohm (1/(2 pi UGF C) at tt) the pulse response at tt still grew, reading
   1, 0.05, -1.04, -0.04, +1.06 (pulse, tt). The bank's switches and the virtual ground's
   parasitics add lag. Rz = 1 kohm gives 1, 0.03, -1.01, -0.02, +1.005. One fixed Rz cannot follow
   the amplifiers' bandwidth (72 MHz at ss_cold to 149 MHz at ff_hot, amp_loop), so |Q| read from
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
