# nitro-notch

nitro-notch is a self-calibrating continuous-time band-pass sigma-delta modulator for the low-IF
receive channel of a microcontroller on SKY130 (sky130A, 1.8 V devices). It converts a differential
input centred on 2 MHz into a 1-bit stream at fs = 8 MHz, with a 62.5 kHz signal band (an
oversampling ratio of 64), over a 1.62 to 1.98 V supply and -40 to 125 C.

The loop filter is one active-RC resonator of two fully differential integrators. A StrongARM
comparator samples a passive summing node that weighs the first integrator's output against a
direct DAC term (T3), and the feedback DAC returns the bit to the first integrator 1.5 clock periods
after the sample. At power-up the resonator is switched to oscillate, the comparator's transitions
are counted, and a successive-approximation search over the two 6-bit capacitor banks places the
resonance on fs/4.

```
            Rin  gate         integrator 1                R2        integrator 2
 inp/inn --/\/\--o/o--/\/\-- vg1 -[ota + capbank]-- v1 --/\/\-- vg2 -[ota + capbank]-- v2
                              |  ^   oscnet (osc_en)   |                               |
                              |  +------------------- Rf (crossed) -------------------+
                              +--/\/\-- Rdac --- dac <---------------------------+
   v1 --Ra--+                                                                    |
            +-- sum --> comparator --> F1 --> F2 (falling edges) --+-- dout      |
   T3 --Rd--+             ^ rising edge                           +--> dacp/dacn-+
     ^-------------------------------------------------- dirp/dirn
```

## Results

All figures are schematic simulations (transistors, junction areas, estimated wire loads) from one
`signoff run signoff/nitro_notch.toml` of this tree, at the corners tt (1.8 V, 27 C), ss_cold
(ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 125 C, low). The amp_swing
rows run at 1.62 V and -40 C at each process corner. The limits are the specification's, locked in
`signoff/nitro_notch.limits.toml`. The rows from pulse down are the project's own checks from the
design review (doc/design_review.rst).

| Figure | Bench | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| amplifier 1 / 2 DC gain in the resonator (dB) | amp_loop | >= 60 | 70.1 / 70.3 | 69.7 / 70.1 | 61.7 / 61.2 |
| amplifier 1 / 2 unity-gain frequency (MHz) | amp_loop | >= 40 | 103 / 104 | 72.2 / 72.4 | 148 / 149 |
| amplifier 1 / 2 phase margin (deg) | amp_loop | >= 55 | 73.8 / 74.0 | 75.8 / 76.1 | 70.6 / 71.0 |
| amplifier 1 / 2 common-mode loop phase margin (deg) | amp_cmfb | >= 45 | 69.1 / 65.2 | 69.7 / 65.1 | 63.4 / 59.2 |
| output gap to ground, worst (V) | amp_swing | <= 0.25 | 0.190 | 0.177 | 0.206 |
| output gap to the supply, worst (V) | amp_swing | <= 0.25 | 0.211 | 0.199 | 0.225 |
| comparator, 1 mV to retimed decision (ns) | comp_resolve | <= 10 | 1.29 | 2.71 | 0.86 |
| comparator offset sigma, 30 samples (mV) | comp_offset | <= 5 (stretch) | 2.69 | | |
| oscillator error from fs/4 at the searched code (%) | osc_trim | <= 0.6 | 0.050 | 0.128 | 0.035 |
| searched code | osc_trim, tone | | 53 | 4 | 121 |
| tone gain, 2 MHz at -6 dBFS, 256 cycles (dB) | tone | +-1.5 | 0.019 | 0.005 | -0.274 |
| supply current while converting (mA) | tone | <= 3 at tt | 0.855 | 0.568 | 1.377 |
| bias settling after 1 us / 1 ms supply ramps (us) | bias_start | <= 20 | 0.41 / 0 | 0.66 / 0 | 0.33 / 0 |
| oscillator start from a supply ramp (us) | osc_start | <= 100 | 2.84 | 4.19 | 2.29 |
| modulus margin, SNDR, model agreement | model, tone | | not built | | |
| pulse at 2 Ts (mV), then 3 to 6 Ts over 2 Ts | pulse | >= 20; 0, -1, 0, +1 (+-0.25) | 477; 0.03, -1.01, -0.02, 1.005 | | |
| code steps to the nearer end | osc_trim | >= 4 | 53 | 4 | 5 |
| converting AC resonance from fs/4 (%) | osc_trim | <= 0.6 | 0.306 | 0.359 | 0.274 |
| oscillator-mode pulling (%) | osc_trim | | -0.257 | -0.243 | -0.298 |
| oscillator shift from input tone and blocker (%) | osc_inject | <= 0.05 | 0.0001 | | |

The supply current at ss_cold and ff_hot is printed by the tone bench but held only at tt, where the
specification sets it. The pulse bench holds the code that the search picks at tt, and osc_inject
runs at tt. The loop model, the calibration logic and the drawn core are not built yet, so their
rows are open.

## Use

Two commands do everything from a fresh clone:

| Command | What it does |
|---|---|
| `make` | netlists every schematic, runs the calibration search and then the whole modulator on transistors at tt with a 2 MHz, -6 dBFS tone, and prints the tone's gain, the supply current and the searched code |
| `make check` | the tests: pytest on the model and measurement code, then `signoff run signoff/nitro_notch.toml` |

`bash .ci/run` installs what the project uses and calls `make check`.

The project needs xschem, ngspice, Python 3 with numpy and pytest, the sky130A PDK under
`$PDK_ROOT`, and `signoff`, the project's sign-off command. signoff runs every bench at the
corners of the specification and judges each figure against its limit. Only `SIGNOFF PASS`, the last
line of its output, is signed off. While the open items of `signoff/pending` remain, the run ends
`SIGNOFF OPEN`.

## Tree

| Folder | Holds |
|---|---|
| cells/ | xschem leaf cells: ota, capbank, oscnet, dac, summer, comparator, timing, bias |
| spice/ | hand-written levels: resonator, modulator |
| benches/ | ngspice decks and the scripts of the command benches (osc_trim, osc_inject, tone) |
| model/ | the calibration search and its simulation and measurement code |
| signoff/ | configuration, the locked limits copy, the list of open items |
| doc/ | design review table, design notes |
| tests/ | pytest for the model and measurement code; tests/faults/ holds the planted faults |

## Status

This is the first complete cut. Every analog block is transistors and the modulator converts at tt.
Not built yet, and listed in `signoff/pending`: the loop model (modulus margin, SNDR, noise, duty,
drift, model agreement), the calibration logic with its bench and flow, the drawn and extracted
resonator core, and the planted faults that go with those parts. The capacitor banks do not cover a
high-RC die at 125 C or a low-RC die at -40 C (see doc/design_review.rst).
