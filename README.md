# nitro-notch

nitro-notch is a self-calibrating continuous-time band-pass sigma-delta modulator for the low-IF
receive channel of a microcontroller on SKY130 (sky130A, 1.8 V devices). It converts a differential
input centred on 2 MHz into a 1-bit stream at fs = 8 MHz, with a 62.5 kHz signal band (an
oversampling ratio of 64), over a 1.62 to 1.98 V supply and -40 to 125 C.

The loop filter is one active-RC resonator of two fully differential integrators, drawn and
extracted as one core (below). A StrongARM comparator samples a passive summing node that weighs
the first integrator's output against a direct DAC term (T3), and the feedback DAC returns the bit
to the first integrator 1.5 clock periods after the sample. At power-up the resonator is switched to
oscillate, the comparator's transitions are counted, and a successive-approximation search over the
two 6-bit capacitor banks places the resonance on fs/4. A first window at code 96 picks one of two
capacitor ranges (rng), so that the banks reach both a high-RC die at 125 C and a low-RC die at
-40 C.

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

Figures from the clean-clone run of `.ci/run` on commit 70f8163: its `signoff run
signoff/nitro_notch.toml` (schematic: transistors, junction areas, the core's estimated wire
loads) at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high)
and ff_hot (ff, 1.98 V, 125 C, low), and its `signoff run signoff/resonator.toml` (extracted: the
drawn core, capacitance only, signoff's own extraction). The amp_swing rows run at 1.62 V and
-40 C at each process corner. The limits are the specification's, locked in
`signoff/nitro_notch.limits.toml` and `signoff/resonator.limits.toml`; the rows from pulse down are
the project's own checks from the design review (doc/design_review.rst).

| Figure | Bench | Source | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| amplifier 1 / 2 DC gain in the resonator (dB) | amp_loop | schematic | >= 60 | 70.7 / 70.8 | 70.6 / 70.9 | 62.3 / 61.4 |
| amplifier 1 / 2 unity-gain frequency (MHz) | amp_loop | schematic | >= 40 | 141 / 143 | 100 / 101 | 204 / 207 |
| amplifier 1 / 2 phase margin (deg) | amp_loop | schematic | >= 55 | 80.1 / 80.2 | 82.7 / 83.0 | 75.9 / 76.4 |
| amplifier 1 unity-gain frequency / phase margin in the drawn core (MHz / deg) | amp_loop | extracted | >= 55 deg | 111 / 82.0 | 83.1 / 83.7 | 152 / 79.5 |
| amplifier 1 / 2 common-mode loop phase margin (deg) | amp_cmfb | schematic | >= 45 | 67.9 / 64.2 | 70.9 / 66.9 | 63.7 / 60.1 |
| output gap to ground, worst (V) | amp_swing | schematic | <= 0.25 | 0.221 | 0.207 | 0.238 |
| output gap to the supply, worst (V) | amp_swing | schematic | <= 0.25 | 0.225 | 0.211 | 0.241 |
| comparator, 1 mV to retimed decision (ns) | comp_resolve | schematic | <= 10 | 1.29 | 2.71 | 0.86 |
| comparator offset sigma, 30 samples (mV) | comp_offset | schematic | <= 5 (stretch) | 2.69 | | |
| oscillator error from fs/4 at the searched code (%) | osc_trim | schematic | <= 0.6 | 0.128 | 0.094 | 0.232 |
| searched range and code | osc_trim, tone | schematic | | 0, 86 | 0, 27 | 1, 86 |
| tone gain, 2 MHz at -6 dBFS, 256 cycles (dB) | tone | schematic | +-1.5 | -0.248 | 0.019 | -0.248 |
| supply current while converting (mA) | tone | schematic | <= 3 at tt | 1.104 | 0.730 | 1.807 |
| bias settling after supply ramps, worst (us) | bias_start | schematic | <= 20 | 0.41 | 0.66 | 0.33 |
| oscillator start from a supply ramp (us) | osc_start | schematic | <= 100 | 2.71 | 3.87 | 1.91 |
| pulse at 2 Ts (mV), then 3 to 6 Ts over 2 Ts, 10 mismatch samples | pulse | schematic | >= 20; 0, -1, 0, +1 (+-0.25) | 476 to 479; 0.030 to 0.038, -1.020 to -1.009, -0.035 to -0.019, 0.998 to 1.015 | | |
| code steps to the nearer end of the range | osc_trim | schematic | >= 4 | 40 | 27 | 40 |
| converting AC resonance from fs/4 (%) | osc_trim | schematic | <= 0.6 | 0.105 | 0.085 | 0.050 |
| signed damping 1/Q of the converting resonator | osc_trim | schematic | -0.0033 to 0.0125 | 0.0043 | -0.0066 (open) | 0.0116 |
| oscillator-mode pulling (%) | osc_trim | schematic | | -0.224 | -0.199 | -0.250 |
| oscillator shift from input tone and blocker (%) | osc_inject | schematic | <= 0.05 | 0.0000 | | |
| slow hot crossing (ss_cold at 125 C): landing, oscillator and converting error (%), damping | osc_trim | schematic | >= 4; <= 0.6; <= 0.6; -0.0033 to 0.0125 | | 12; 0.087; 0.122; -0.0003 | |
| fast cold crossing (ff_hot at -40 C): landing, oscillator and converting error (%), damping | osc_trim | schematic | >= 4; <= 0.6; <= 0.6; -0.0033 to 0.0125 | | | 11; 0.109; 0.142; 0.0080 |

The drawn core (doc/layout.png, 984 x 511 um) passes DRC in both decks and LVS (365 devices, 34
ports), and the planted layout fault (tests/faults/ota1_inputs_swapped.patch) is caught by LVS.
The supply current at ss_cold and ff_hot is printed by the tone bench but held only at tt, where the
specification sets it. The pulse bench holds the range and code that the search picks at tt, and
osc_inject runs at tt.

![The drawn resonator core: amplifiers left and right, the common-centroid banks in the middle, resistors and oscnet below](doc/layout.png)

## Use

Two commands do everything from a fresh clone:

| Command | What it does |
|---|---|
| `make` | netlists every schematic, draws the core, runs the calibration search and then the whole modulator on transistors at tt with a 2 MHz, -6 dBFS tone, and prints the tone's gain, the supply current, the range and the searched code |
| `make check` | the tests: pytest on the model and measurement code, then `signoff run` of signoff/resonator.toml (the drawn core) and of signoff/nitro_notch.toml (the modulator) |

`bash .ci/run` installs what the project uses and calls `make check`.

The project needs xschem, ngspice, Magic, netgen, KLayout, Python 3 with numpy and pytest, the
sky130A PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. signoff runs every
bench at the corners of the specification and judges each figure against its limit; for the drawn
core it also runs DRC in KLayout's and Magic's decks, LVS and the extraction. Only `SIGNOFF PASS`,
the last line of its output, is signed off. While the open items of `signoff/pending` remain, a run
ends `SIGNOFF OPEN`.

## Tree

| Folder | Holds |
|---|---|
| cells/ | xschem leaf cells: ota, capbank, oscnet, dac, summer, comparator, timing, bias |
| spice/ | hand-written levels: resonator (with its resistor chains), modulator, and the wire-load estimates of the schematic runs |
| layout/ | Magic Tcl: ota.tcl, banks.tcl (both banks in one common-centroid array), resnet.tcl (resistors, input gates, oscnet), and resonator.tcl, which places and wires them; extract.tcl and merge.py give the extracted core with parallel fingers joined (`make extract`) |
| benches/ | ngspice decks and the scripts of the command benches (osc_trim, osc_inject, tone) |
| model/ | the calibration search and its simulation and measurement code |
| signoff/ | both configurations, the locked limits copies, the list of open items |
| doc/ | design review table, design notes, layout.png (written by doc/plot_layout.py) |
| tests/ | pytest for the model and measurement code; tests/faults/ holds the planted faults |

## Status

Every analog block is transistors, the core is drawn, and its own configuration
(signoff/resonator.toml: DRC, LVS, extraction, the amplifier's phase margin on the extracted core)
ends SIGNOFF PASS. The modulator converts at every locked corner, and the calibration search lands
with margin at every locked corner and at the crossings of the specification's ranges
(schematic). The modulator's benches still simulate the schematic core with estimated wire loads:
`make extract` gives the drawn core with its parallel fingers joined, which runs the benches at
1.3 to 1.9 times the schematic's time, but on it the oscillator runs above its converting
resonance where the schematic runs below, so the search's count target lands tt 0.4% off with the
damping past its row, and the slow hot die lands on code 0. Open, and listed in
`signoff/pending` with figures: the damping at ss_cold, the extracted core in the modulator's
benches, one figure at the fast low hot crossing that no row holds, the loop model, the
calibration logic with its bench and flow, and the planted faults that go with those parts.
doc/design_notes.rst records each failure with its cause, and the runs at the crossings.
