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

Landing code at ff_hot
   With R2 = Rf = 40 kohm the search at ff_hot landed on code 124, two steps from the end
   (osc_trim, ff_hot). Both resistors are 39.3 kohm, which moves every corner's landing code about
   four steps down.
