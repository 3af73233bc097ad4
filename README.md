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

Schematic simulation (transistors, estimated wire loads), from `signoff run
signoff/nitro_notch.toml`; the run and its corners are named in each row. The locked limits are the
specification's, in `signoff/nitro_notch.limits.toml`.

RESULTS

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
