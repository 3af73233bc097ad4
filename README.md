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

Figures from the clean-clone run of `.ci/run` on commit d3ecd2a: its `signoff run
signoff/nitro_notch.toml` (extracted: the drawn core, capacitance only, extracted by `make extract`
with its parallel fingers joined, among the other blocks' schematics with transistors, junction
areas and their estimated wire loads) at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C,
resistors and capacitors high) and ff_hot (ff, 1.98 V, 125 C, low), and its `signoff run
signoff/resonator.toml` (the drawn core alone, signoff's own extraction) for the last row of the
first table. The amp_swing rows run at 1.62 V and -40 C at each process corner. The limits are the
specification's, locked in `signoff/nitro_notch.limits.toml` and `signoff/resonator.limits.toml`;
the rows from pulse down, and the model's fit, input, pulse, crossing and drift rows, are the
project's own checks from the design review (doc/design_review.rst).

| Figure | Bench | Source | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| amplifier 1 / 2 DC gain in the resonator (dB) | amp_loop | extracted | >= 60 | 70.9 / 70.8 | 70.9 / 71.0 | 62.2 / 61.2 |
| amplifier 1 / 2 unity-gain frequency (MHz) | amp_loop | extracted | >= 40 | 113 / 114 | 84.7 / 83.2 | 156 / 158 |
| amplifier 1 / 2 phase margin (deg) | amp_loop | extracted | >= 55 | 83.8 / 84.6 | 85.5 / 86.4 | 81.1 / 82.3 |
| amplifier 1 / 2 common-mode loop phase margin (deg) | amp_cmfb | extracted | >= 45 | 64.7 / 61.0 | 67.5 / 63.3 | 62.6 / 59.5 |
| common mode of v1 and v2 after a 1 uA common-mode step: second peak over the first; slower settling (us) | cm_kick | extracted | <= 0.5 | 3.8e-5; 1.12 | 5.8e-5; 1.28 | 8.4e-5; 0.95 |
| the same at ff, 1.62 V, 125 C | cm_kick | extracted | <= 0.5 | | | 3.3e-4; 0.93 |
| output gap to ground, worst (V) | amp_swing | extracted | <= 0.25 | 0.221 | 0.207 | 0.239 |
| output gap to the supply, worst (V) | amp_swing | extracted | <= 0.25 | 0.224 | 0.212 | 0.238 |
| comparator, 1 mV to retimed decision (ns) | comp_resolve | schematic | <= 10 | 1.29 | 2.71 | 0.86 |
| comparator offset sigma, 30 samples (mV) | comp_offset | schematic | <= 5 (stretch) | 2.69 | | |
| oscillator error from fs/4 at the searched code (%) | osc_trim | extracted | <= 0.6 | 0.031 | 0.264 | 0.093 |
| searched range and code | osc_trim, tone | extracted | | 1, 17 | 0, 40 | 1, 89 |
| tone gain, 2 MHz at -6 dBFS, 256 cycles (dB) | tone | extracted | +-1.5 | -0.512 | -0.248 | -0.248 |
| supply current while converting (mA) | tone | extracted | <= 3 at tt | 1.105 | 0.736 | 1.812 |
| bias settling after supply ramps, worst (us) | bias_start | schematic | <= 20 | 0.41 | 0.66 | 0.33 |
| oscillator start from a supply ramp (us) | osc_start | extracted | <= 100 | 1.98 | 2.57 | 1.49 |
| pulse at 2 Ts (mV), then 3 to 6 Ts over 2 Ts, 10 mismatch samples | pulse | extracted | >= 20; 0, -1, 0, +1 (+-0.25) | 457 to 460; 0.028 to 0.036, -1.062 to -1.056, -0.036 to -0.020, 1.034 to 1.048 | | |
| code steps to the nearer end of the range | osc_trim | extracted | >= 4 | 17 | 40 | 37 |
| converting AC resonance from fs/4 (%) | osc_trim | extracted | <= 0.6 | 0.057 | 0.064 | 0.092 |
| signed damping 1/Q of the converting resonator | osc_trim | extracted | -0.0033 to 0.0125 | 0.0093 | -0.0016 | 0.0103 |
| oscillator-mode pulling (%) | osc_trim | extracted | | 0.152 | 0.145 | 0.156 |
| oscillator shift from input tone and blocker (%) | osc_inject | extracted | <= 0.05 | 0.0045 | | |
| slow hot crossing (ss_cold at 125 C): landing, oscillator and converting error (%), damping | osc_trim | extracted | >= 4; <= 0.6; <= 0.6; -0.0033 to 0.0125 | | 27; 0.227; 0.443; 0.0010 | |
| fast cold crossing (ff_hot at -40 C): landing, oscillator and converting error (%), damping | osc_trim | extracted | >= 4; <= 0.6; <= 0.6; -0.0033 to 0.0125 | | | 9; 0.264; 0.274; 0.0031 |
| amplifier 1 unity-gain frequency / phase margin, drawn core alone (MHz / deg) | amp_loop | extracted (signoff's) | >= 55 deg | 113 / 83.8 | 84.8 / 85.5 | 156 / 81.1 |

The comparator and the bias cell are not drawn, so their rows are schematic. The drawn core
(doc/layout.png, 984 x 511 um) passes DRC in both decks and LVS (365 devices, 34 ports), and the
planted layout fault (tests/faults/ota1_inputs_swapped.patch) is caught by LVS. The planted DAC
fault (tests/faults/dac_segments_short.patch, Rdac drawn a quarter short) is caught by the model's
pulse comparison at every corner, and the bias fault by bias_start. The tone figure is not
repeatable to a few tenths of a dB between builds of the same core, because the 240-cycle I/Q sums
of a 1-bit stream take few distinct values and Magic writes the extracted capacitors in an order
that changes between builds: at tt this run reads -0.512 dB, a build of the same design in the
working tree -0.248 dB (model_diff_db -0.046); earlier builds moved ss_cold between -0.274 and
-0.577 dB. The supply current at ss_cold and ff_hot is printed by the tone bench but held only at
tt, where the specification sets it. The pulse bench holds the range and code that the search picks
at tt, and osc_inject runs at tt.

The loop model (model/) is built by the model bench at each corner from its own transistor runs on
the extracted core: the calibration search, the converting resonance and damping at the searched
code, each amplifier's gain and unity-gain frequency in place, the summing node's response to one
DAC pulse of each polarity, the DAC's delay from the falling clock edge, the input path and .noise.
A continuous-time model of the two integrators with one-pole amplifiers, Rz, the summing node and
the direct DAC is fitted to the resonance (one capacitance scale, one loss conductance), then run as
an exact discrete-time 1-bit loop (matrix exponential over each period, split at the DAC's edge)
with 50 ps of clock jitter, the noise from .noise, a comparator offset of +-10 mV, 48% and 52% duty,
nine tone placements over the band and four input phases: 144 runs of 2^16 samples at -6 dBFS.
The slow hot and fast cold columns are the ss_cold and ff_hot runs at 125 C and -40 C. The drift
bench maps the loop the same way, then starts from the search's worst converting error over dies
1.5% either side of the corner's and steps the temperature 2 C at a time in the simulation.

| Figure | Bench | Source | Limit | tt | ss_cold | ff_hot | slow hot | fast cold |
|---|---|---|---|---|---|---|---|---|
| SNDR, lowest of 144 runs (dB) | model | model | >= 44 | 46.41 | 44.94 | 45.67 | 45.20 | 45.28 |
| SNDR, spread over the 144 runs (dB) | model | model | | 8.61 | 8.63 | 9.25 | 6.74 | 7.49 |
| SNDR of a tone locked to the clock at fs/4, lowest of 16 runs (dB) | model | model | | 42.78 | 38.60 | 49.55 | 35.44 | 38.48 |
| modulus margin at the effective quantizer gain, worse duty (best of three attempts) | model | model | >= 0.5 | 0.361 | 0.373 | 0.367 | 0.366 | 0.374 |
| effective quantizer gain (1/V) | model | model | | 2.886 | 3.141 | 2.620 | 3.180 | 2.606 |
| modulus margin at unity gain with T3 = 0.5, for information | model | model | | 0.500 | 0.500 | 0.505 | 0.500 | 0.507 |
| input-referred noise over the band (nV/rtHz) | model | extracted (.noise) | budget 200 | 194.1 | 178.2 | 215.4 | 248.2 | 156.9 |
| fit residue, source to v1 over +-8 kHz | model | model against extracted | <= 0.01 | 0.0002 | 0.0001 | 0.0002 | 0.0001 | 0.0001 |
| model over transistors, source to v1, least-squares gain (dB) | model | model against extracted | +-0.5 | -0.060 | -0.054 | -0.060 | -0.139 | -0.048 |
| pulse difference at 2 to 6 Ts over the sample at 2 Ts | model | model against extracted | <= 0.05 | 0.0250 | 0.0237 | 0.0165 | 0.0187 | 0.0148 |
| fitted capacitance over the drawn banks; loss conductance (nS) | model | model | | 1.073; -20.4 | 1.418; -0.4 | 0.819; -161.7 | 1.547; -12.2 | 0.752; -230.8 |
| DAC delay from the falling clock edge, rising / falling bit (ns) | model | schematic | | 0.513 / 0.504 | 0.815 / 0.795 | 0.379 / 0.369 | 0.713 / 0.702 | 0.390 / 0.381 |
| model against transistors, 256-cycle tone amplitude (dB) | tone | model against extracted | +-1 at tt | 0.217 | 0.248 | -0.046 | | |
| recalibration step: first step under 44 dB from the worst landing, either way (C) | drift | model on extracted AC | >= 2 (stretch) | 10 | 2 | 6 | | |
| worst converting error of the search over dies 1.5% either side (%) | drift | model search on extracted AC | | -0.538 / +0.407 | -0.431 / +0.328 | -0.299 / +0.166 | | |
| resonance drift near the calibration temperature (%/C) | drift | extracted | | -0.0475 | -0.0309 | -0.0714 | | |

The lowest SNDR falls at different placements and phases at each corner (+7.7 kHz at tt, ss_cold
and the slow hot crossing, +30.6 kHz at ff_hot, -7.7 kHz at the fast cold crossing), at 52% duty
except at ff_hot. A tone locked to the clock at exactly fs/4 holds a fixed pattern with tones in the
band, so it is printed on its own and no row holds it (doc/design_notes.rst). The summing node's
weights were re-optimised for the modulus margin (`make optimise`, three recorded attempts in the
design notes): Rd went from 51 to 57 units of Ra's 8, which raised the margin from 0.343 to 0.354
(the CI run of 146bf4c) to 0.361 to 0.374 and the lowest SNDR from 44.56 to 44.94 dB. No weights of
a and b read above 0.41, and none above 0.39 keeps the 44 dB row, so the margin row stays unmet.
The stretch SNDR row (48 dB) is not met either. The recalibration step at ss_cold read 2 C here,
4 C in the clean-clone run of f687c26 (the same circuits, another build) and 0 C in a build in the
working tree (a die landing at the worst error read 43.90 dB there before any drift). On the mapped
ss_cold loop a die whose resonance lies 0.2% above fs/4 reads 43.31 dB before any drift, and
neither the exact weights nor a lossy resonator at ss_cold kept it over 44 dB across the landings
(three recorded attempts, doc/design_notes.rst, recalibration step from the worst landing). No
recalibration step is promised: start must be raised again after any change of temperature, and
the drift row stays a stretch row. The run of f687c26 took 22.1 minutes on 8 cores (make check 1326 s), that of
177d187, with the same benches, 31.7 minutes (1902 s), so CI's aim of 30 minutes is not held with
margin (doc/design_notes.rst, run time on the drawn core).

### Calibration logic

calib (rtl/calib.sv) is the search of the model (model/search.py) in synthesisable SystemVerilog for
sky130_fd_sc_hd: a build-up wait of 1024 clocks, a range window at code 96, seven
successive-approximation windows and one at the last trial's neighbour, each of 256 settling and
2048 counting clocks (21,760 clocks, 2.72 ms at 8 MHz), with cal_err for a window under 512 counts or
a final code at an end more than 7 counts from the target. rst_n, start and the override pins are
taken as synchronous to clk. calib_bench runs it in Icarus beside a model oscillator whose
frequency follows the code and range that calib drives, and compares the final range, code, count,
cal_err and the clock at which done rises with the model's search on the same law. The model
oscillator's phase restarts at each counting window as the model's count assumes, so the counts
agree exactly. calib_flow runs the stock OpenROAD flow (flow/calib/config.mk) with the slow and
fast Liberty of the kit's hd library (ss 100 C 1.60 V, ff -40 C 1.95 V; the kit has no hd Liberty
above 100 C), then times the routed block at each corner alone with a 5% derate on cells and wires
on the flow's own nominal extraction. The figures are from the clean-clone run of `.ci/run` on commit
3803806 (the flow took 3.6 minutes of wall time and 5.0 of CPU there).

| Figure | Bench | Source | Limit | Value |
|---|---|---|---|---|
| failing cases of 71 (RC sweep 0.70 to 1.42, ends of both ranges, dead oscillator, reset and start mid-search, each override, start after done) | calib_bench | RTL against the model | 0 | 0 |
| output bits unknown after reset, RTL and synthesised netlist | calib_reset | RTL, and netlist with the kit's cell models | 0 | 0 and 0 |
| setup / hold slack at the slow corner (ns) | calib_flow | routed | >= 0 | 47.36 / 0.725 |
| setup / hold slack at the fast corner (ns) | calib_flow | routed | >= 0 | 48.94 / 0.194 |
| detailed-route violations | calib_flow | routed | 0 | 0 |
| standard cells; core area (um2) | calib_flow | routed | | 609; 13,190 |

![The drawn resonator core: amplifiers left and right, the common-centroid banks in the middle, resistors and oscnet below](doc/layout.png)

## Use

Two commands do everything from a fresh clone:

| Command | What it does |
|---|---|
| `make` | netlists every schematic, draws and extracts the core, runs the calibration search and then the whole modulator on transistors at tt with a 2 MHz, -6 dBFS tone, and prints the tone's gain, the supply current, the range and the searched code, then maps the loop model from the bench's own runs and prints the model's gain on the same stimulus against the transistors'; it fails when the bench prints no figures or misses one of its rows |
| `make check` | the tests: pytest on the model and measurement code, then `signoff run` of signoff/resonator.toml (the drawn core) and of signoff/nitro_notch.toml (the modulator) |

`bash .ci/run` installs what the project uses and calls `make check`. `make optimise` reruns the
search of the summing node's weights on the loops that the model bench maps at every corner (about
15 minutes on 8 cores). On the loops of this design it picks 56 units for Rd where
`cells/summer.sch` holds 57, a difference inside the SNDR's spread between builds
(doc/design_notes.rst, summing-node weights).

The project needs xschem, ngspice, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with numpy, scipy and pytest, the sky130A PDK
under `$PDK_ROOT`, and `signoff`, the project's sign-off command. signoff runs every
bench at the corners of the specification and judges each figure against its limit; for the drawn
core it also runs DRC in KLayout's and Magic's decks, LVS and the extraction. Only `SIGNOFF PASS`,
the last line of its output, is signed off. While the open items of `signoff/pending` remain, a run
ends `SIGNOFF OPEN`.

## Tree

| Folder | Holds |
|---|---|
| cells/ | xschem leaf cells: ota, capbank, oscnet, dac, summer, comparator, timing, bias |
| spice/ | hand-written levels: resonator (with its resistor chains) and modulator (with the wire-load estimates of the nets outside the drawn core) |
| layout/ | Magic Tcl: ota.tcl, banks.tcl (both banks in one common-centroid array), resnet.tcl (resistors, input gates, oscnet), and resonator.tcl, which places and wires them; extract.tcl and merge.py give the extracted core with parallel fingers joined (`make extract`) |
| benches/ | ngspice decks and the scripts of the command benches (osc_trim, osc_inject, tone, model, drift, and calib_bench, calib_reset and calib_flow with their SystemVerilog testbenches) |
| rtl/ | calib.sv, the calibration logic |
| flow/ | calib/: the stock OpenROAD flow's config.mk and constraints for calib, and the script that times the routed block at one corner |
| model/ | the calibration search; the loop model: element values (circuit), the transistor runs it is mapped from (mapping), the continuous-time loop filter and its fit (loopfilter), the exact discrete-time 1-bit loop (loop), SNDR (spectrum), modulus margin (margin), thermal noise (noise), the loop at one corner (mapped), the search of the summing node's weights (coefficients) and the drift from the worst landing (drift); the simulation and measurement code |
| signoff/ | both configurations, the locked limits copies, the list of open items |
| doc/ | design review table, design notes, layout.png (written by doc/plot_layout.py) |
| tests/ | pytest for the model and measurement code; tests/faults/ holds the planted faults (layout, bias, DAC, calibration logic) |

## Status

Every analog block is transistors, and the resonator core is drawn: its own configuration
(signoff/resonator.toml: DRC, LVS, extraction, the amplifier's phase margin on the extracted core)
ends SIGNOFF PASS, and every bench of the modulator simulates the drawn core, extracted. Every
locked transistor row holds at the three corners, the calibration search lands with margin at every
locked corner and at both extreme crossings of the specification's ranges, the converting
resonator is lossy with a Q of 80 or more, or gaining only beyond -300, at each of them, and the
common mode of both amplifiers settles with no ring after a kick, also at ff, 1.62 V, 125 C. The
loop model, mapped at every corner from transistor runs on the extracted core, meets the 44 dB SNDR
row at the three corners and at both extreme crossings (44.94 dB at the lowest, ss_cold), and
agrees with the transistors' tone within 0.25 dB. The calibration logic matches the model's search
in all 71 cases of its bench, resets with no unknown output, and routes through the stock OpenROAD
flow with no violation and positive slack at the slow and fast corners. Open, and listed in `signoff/pending` with
figures: the modulus margin (0.361 to 0.374 against 0.5, out of reach after three recorded
attempts), the recalibration step (0 to 4 C at ss_cold between builds, out of reach after three
recorded attempts), the uneven code steps of the drawn capacitor banks, a tone locked to the clock at fs/4 (35.4 dB at the
lowest), the thermal noise over the plan's budget when hot, three cases found at crossings that no
row holds (the second amplifier's gain at ff, 1.62 V, 125 C; the landing of a slow die with RC low
at -40 C; the damping at tt and 125 C), osc_inject's shift read over its former 14 us window
(0.0501% against 0.05%; 0.0046% over the 46 us it now runs). The datasheet is not written yet.
doc/design_notes.rst records each failure with its cause, and the runs at
the crossings.
