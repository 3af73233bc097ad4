# nitro-notch

nitro-notch is a self-calibrating continuous-time band-pass sigma-delta modulator for the low-IF
receive channel of a microcontroller on SKY130 (sky130A, 1.8 V devices). It converts a differential
input centred on 2 MHz into a 1-bit stream at fs = 8 MHz, over a 1.62 to 1.98 V supply and -40 to
125 C. It has two modes. Mode 2 (pin order4 low) is the specification's second-order loop, with a
62.5 kHz signal band (an oversampling ratio of 64). Mode 4 (order4 high) adds a second resonator
for a fourth-order loop, for channels of 125 kHz and for far more SNDR in the 62.5 kHz band. A
power-down pin (pd) turns off the macro's bias and gates its clock. The amplifiers' internal nodes
are then left undriven, so the power-down current meets its row only from the simulator's operating
point.

The loop filter of mode 2 is one active-RC resonator of two fully differential integrators, drawn and
extracted as one core (below). A StrongARM comparator samples a passive summing node that weighs
the first integrator's output against a direct DAC term (T3), and the feedback DAC returns the bit
to the first integrator 1.5 clock periods after the sample. At power-up the resonator is switched to
oscillate, the comparator's transitions are counted, and a successive-approximation search over the
two 6-bit capacitor banks places the resonance on fs/4. A first window at code 96 picks one of two
capacitor ranges (rng), so that the banks reach both a high-RC die at 125 C and a low-RC die at
-40 C.

In mode 4 a second instance of the same drawn core (res2) takes the first integrator's output v1
through a switch (link) and adds its first output v3 and the first core's second output v2 to the
summing node through two switched branches (summer4). The loop then realises the noise transfer
(1 + z^-2)^2 / (1 + 0.2 z^-2)^2, whose poles hold every integrator's swing within the budget of
mode 2 in the nominal run (the model exceeds it at the duty and offset limits, an open item). The
feedback and direct DACs are unchanged, and no DAC reaches res2. With order4 low res2's bias is
off, the link is open and both branches are off. From the simulator's operating point mode 2 then
sees res2 only as the open switch's capacitance on v1 and the open branches on v2 and on the
summing node. res2's amplifiers are unbiased with their internal nodes undriven, so after a supply
ramp their output stages conduct and res2's outputs pull the shared vcm up through its resistors.
Each core is trimmed by the same search while the other is quiet, with
its bias off and its input open (res1's input gates, res2's link) and both DACs frozen: res1 with
osc_en (res2's branch off), res2 with osc_en2, code2 and rng2 (res1's Rb branch off; Ra stays on
the dead v1, which carries no signal).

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

 mode 4:  v1 --link--> res2 (the same core: Rin, two integrators) --> v3 --Rc----------+-- sum
          v2 --Rb (crossed)------------------------------------------------------------+
```

## Results

doc/datasheet.rst is the reference for a designer who integrates the IP: pins, operating
conditions, the calibration's sequence and timing, every row of the specification and of the
project's own checks at every corner with its limit, bench and source (model, schematic or
extracted), the calibration and the loop at each corner, the long runs, plots, the layout and the
open items. `make datasheet` writes it from the last `make signoff` run and `make long`, and names
that run at its head; it was last written from the run of 9547631, before the second core, and
holds mode 2 alone.

The tables below give the worst figure over the corners of the clean-clone run of `.ci/run` on
commit 263c27d (tt at 1.8 V and 27 C; ss_cold at ss, 1.62 V, -40 C, resistors and capacitors
high; ff_hot at ff, 1.98 V, 125 C, low; the model also at the slow hot and fast cold crossings,
the amp_swing rows at 1.62 V and -40 C). The resonator core is drawn and extracted in every bench
of the modulator, both instances in mode 4; the comparator, DAC, summing node and its mode-4
branches, the link, timing and bias are schematics with estimated wire loads. In mode 2 the second
core is present and powered down in every bench of the modulator.

| Figure, mode 2 | Source | Limit | Worst | Where |
|---|---|---|---|---|
| SNDR, -6 dBFS tone after calibration, lowest of 144 runs (dB) | model | >= 44 | 44.38 | slow hot crossing |
| modulus margin at the effective quantizer gain | model | >= 0.5 | 0.361 | tt |
| oscillator error from fs/4 at the searched code (%) | extracted | <= 0.6 | 0.265 | ss_cold |
| tone gain, 2 MHz at -6 dBFS, 256 cycles, fs/4 I/Q sums (dB) | extracted | +-1.5 | -0.248 | ss_cold |
| model against transistors on that tone (dB) | model, extracted | +-1 at tt | -0.082 | tt |
| supply current while converting (mA), from the simulator's operating point. After a supply ramp the powered-down second core conducts and the current is higher | extracted | <= 3 at tt | 1.106 | tt |
| amplifier DC gain in the resonator (dB) | extracted | >= 60 | 61.2 | ff_hot |
| amplifier unity-gain frequency (MHz) | extracted | >= 40 | 83.2 | ss_cold |
| amplifier phase margin (deg) | extracted | >= 55 | 80.8 | ff_hot |
| common-mode loop phase margin (deg) | extracted | >= 45 | 59.5 | ff_hot |
| output gap to either rail at 1.62 V, -40 C (V) | extracted | <= 0.25 | 0.239 | ff_hot |
| comparator, 1 mV to retimed decision (ns) | schematic | <= 10 | 2.71 | ss_cold |
| oscillator start after a supply ramp (us) | extracted | <= 100 | 2.71 | ss_cold |
| bias settling after supply ramps (us) | schematic | <= 20 | 0.91 | ss_cold |
| calibration logic: failing cases of 71 | RTL | 0 | 0 | |
| calibration logic: unknown outputs after reset | RTL, netlist | 0 | 0 | |
| calibration logic: setup slack, slow corner (ns) | routed | >= 0 | 47.36 | |
| calibration logic: hold slack, fast corner (ns) | routed | >= 0 | 0.194 | |
| calibration logic: detailed-route violations | routed | 0 | 0 | |

The modulus margin stays under its row after three recorded attempts, and no recalibration step
can be promised (doc/design_notes.rst). The lowest SNDR at ss_cold has moved between 44.32 and
45.24 dB between builds whose extracted capacitors differ only in their last digits, the measure
of how thin that row is (45.14 dB in this run; doc/design_notes.rst, repeatable builds).

Mode 4 is judged at tt in this first cut (its other corners are open items):

| Figure, mode 4 at tt | Source | Limit | Figure | Bench |
|---|---|---|---|---|
| tone gain, 2 MHz at -6 dBFS, 256 cycles, fs/4 I/Q sums (dB) | extracted | +-1.5 | -0.213 | tone4 |
| model against transistors on that tone (dB) | model, extracted | +-1 | 0.213 | tone4 |
| supply current while converting (mA) | extracted | <= 3 | 2.17 | tone4 |
| largest output peak, v1 to v4, over vdda | extracted | <= 0.69 | 0.511 | tone4 |
| res2's oscillator error from fs/4, res1 quiet (%) | extracted | <= 0.6 | 0.241 | osc_trim2 |
| res2's oscillator moved by a -6 dBFS 2.01 MHz input (%) | extracted | <= 0.05 | under 0.0001 | osc_trim2 |
| SNDR, -6 dBFS, 62.5 kHz, lowest of 144 runs (dB) | model | >= 60 | 65.68 | model4 |
| SNDR, -6 dBFS, 125 kHz, lowest of 144 runs (dB) | model | >= 50 | 52.80 | model4 |
| SNDR, -40 dBFS, 62.5 kHz, lowest of 144 runs (dB) | model | >= 26 | 28.04 | model4 |
| supply current with pd high, clock running (uA) | extracted | <= 1 | 0.130 from the operating point. Fails after a supply ramp with pd high and after pd rises while converting | power_down |
| bias settled after pd falls (us) | extracted | <= 20 | 4.24 | power_down |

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

The long runs and the datasheet are make targets outside CI. `make long` takes the converting AC
resonance at every code at tt, ss_cold and ff_hot and at tt at -40 and 125 C, the model's SNDR
against input level at tt, the calibration search over RC factors from 0.80 to 1.25 at the three
temperatures, and (`make edges`) the whole modulator with a tone at fs/4 and 25 kHz either side of
it at tt and ss_cold, each with the model on the same stimulus, and records them with their
failures in doc/long_runs.rst. Without the edge runs it took about 35 minutes on three cores (the
run of e3af8be); each edge run is a tone run of about 30 minutes. `make datasheet`, after `make check` and `make long`, draws the plots and writes
doc/datasheet.rst.

The project needs xschem, ngspice, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with numpy, scipy, pytest and matplotlib (and
the klayout module for the layout's picture), the sky130A PDK
under `$PDK_ROOT`, and `signoff`, the project's sign-off command. signoff runs every
bench at the corners of the specification and judges each figure against its limit; for the drawn
core it also runs DRC in KLayout's and Magic's decks, LVS and the extraction. Only `SIGNOFF PASS`,
the last line of its output, is signed off. While the open items of `signoff/pending` remain, a run
ends `SIGNOFF OPEN`.

## Tree

| Folder | Holds |
|---|---|
| cells/ | xschem leaf cells: ota, capbank, oscnet, dac, summer, summer4 (mode 4's switched branches), link (res2's input switch), comparator, timing, bias |
| spice/ | hand-written levels: resonator (with its resistor chains) and modulator (both cores, with the wire-load estimates of the nets outside the drawn core) |
| layout/ | Magic Tcl: ota.tcl, banks.tcl (both banks in one common-centroid array), resnet.tcl (resistors, input gates, oscnet), and resonator.tcl, which places and wires them; extract.tcl and merge.py give the extracted core with parallel fingers joined (`make extract`) |
| benches/ | ngspice decks and the scripts of the command benches (osc_trim, osc_inject, tone, model, drift, and in mode 4 tone4, osc_trim2 and model4; power_down; and calib_bench, calib_reset and calib_flow with their SystemVerilog testbenches) |
| rtl/ | calib.sv, the calibration logic |
| flow/ | calib/: the stock OpenROAD flow's config.mk and constraints for calib, and the script that times the routed block at one corner |
| model/ | the calibration search; the loop model: element values (circuit), the transistor runs it is mapped from (mapping), the continuous-time loop filter and its fit (loopfilter), the exact discrete-time 1-bit loop (loop), SNDR (spectrum), modulus margin (margin), thermal noise (noise), the loop at one corner (mapped), the search of the summing node's weights (coefficients) and the drift from the worst landing (drift); in mode 4 the synthesis of the loop (synthesis), both cores' loop filter (loopfilter4), res2's search (trim2) and the loop at one corner (mapped4); the simulation and measurement code |
| signoff/ | both configurations, the locked limits copies, the list of open items |
| doc/ | the datasheet (datasheet.rst, written by datasheet.py from datasheet_source.rst and the runs), its plots (plots/, by plots.py; layout.png, by plot_layout.py), the long runs' record (long_runs.rst, by long_runs.py), design review table, design notes |
| tests/ | pytest for the model and measurement code; tests/faults/ holds the planted faults (layout, bias, DAC, calibration logic) |

## Status

Every analog block is transistors, and the resonator core is drawn: its own configuration
(signoff/resonator.toml: DRC, LVS, extraction, the amplifier's phase margin on the extracted core)
ends SIGNOFF PASS. signoff/nitro_notch.toml ends SIGNOFF OPEN on one row, the modulus margin. In
mode 2, with the second core present and powered down, every other locked row holds at the three
corners on the extracted core, the calibration search lands with margin at every locked corner and
at both extreme crossings, the loop model meets the 44 dB SNDR row at the three corners and both
crossings and agrees with the transistors' tone, and the calibration logic matches the model's
search in all 71 cases of its bench, resets with no unknown output, and routes with no violation
and positive slack at the slow and fast corners. Mode 4 converts on transistors at tt after both
searches, within its swing and supply budgets, and its model meets the 60, 50 and 26 dB rows
there. Power-down restarts the bias within 20 us. Its current meets the 1 uA row only from the
simulator's operating point, and fails it after a supply ramp with pd high and after pd rises while
converting. The planted faults (layout, bias start-up, DAC, calibration window) are each caught.

Open, each listed in `signoff/pending` with its figures: the modulus margin (0.361 to 0.374 against
0.5) and the recalibration step, both out of reach after three recorded attempts; mode 4 and
power-down at ss_cold, ff_hot and the crossings, and calib's second search; the power-down current
after a supply ramp or a rise of pd while converting, at tt as well; the mode-4 model's
swing at the duty and offset limits; the small-input lock of the 1-bit loop in mode 2 (the
bitstream holds one level at -35 dBFS and below in the long run at tt); the uneven code steps of
the drawn capacitor banks, whose balanced drawing brought the search's landing within 0.45% but
took the SNDR at ss_cold under 44 dB and was not taken; the band-edge tone runs at tt; a tone locked to the clock at fs/4; the
thermal noise over the plan's budget when hot; three cases at crossings that no row holds; and
osc_inject's shift read over its former 14 us window. doc/design_notes.rst records each failure
with its cause, and the runs at the crossings.
