nitro-notch datasheet
=====================

nitro-notch is a self-calibrating continuous-time band-pass sigma-delta modulator for the low-IF
receive channel of a microcontroller on SKY130 (sky130A, 1.8 V devices). It converts a
differential input centred on 2 MHz into a 1-bit stream at fs = 8 MHz. The signal band is 62.5 kHz
wide around fs/4, an oversampling ratio of 64, and the modulator works over a 1.62 to 1.98 V supply
and -40 to 125 C.

The loop filter is one active-RC resonator of two fully differential Miller amplifiers with
class-AB outputs and common-mode feedback, res_high_po resistors and two 6-bit banks of
cap_mim_m3_1 capacitors, drawn as one core with common-centroid banks. A StrongARM comparator with a
retiming latch samples a passive summing node, which weighs the first integrator's output (Ra)
against a direct DAC term (Rd, T3). The resistor NRZ feedback DAC returns the bit to the first
integrator 1.5 clock periods after the sample, and a beta-multiplier with start-up biases every
block. At power-up the calibration logic (calib) switches the resonator into oscillation, counts the
comparator's transitions and searches the capacitor banks for the code that places the converting
resonance on fs/4.

.. code-block:: text

               Rin  gate         integrator 1                R2        integrator 2
    inp/inn --/\/\--o/o--/\/\-- vg1 -[ota + capbank]-- v1 --/\/\-- vg2 -[ota + capbank]-- v2
                                 |  ^   oscnet (osc_en)   |                               |
                                 |  +------------------- Rf (crossed) -------------------+
                                 +--/\/\-- Rdac --- dac <---------------------------+
      v1 --Ra--+                                                                    |
               +-- sum --> comparator --> F1 --> F2 (falling edges) --+-- dout      |
      T3 --Rd--+             ^ rising edge                           +--> dacp/dacn-+
        ^-------------------------------------------------- dirp/dirn

    calib: clk, dout --> count, search --> osc_en, rng, code[6:0]; done, cal_err, count[11:0]

Pins
----

The modulator:

.. list-table::
   :header-rows: 1
   :widths: 18 8 24 50

   * - Pin
     - Direction
     - Level
     - Description
   * - inp, inn
     - in
     - common mode vdda/2 +-0.1 V
     - Differential input. Full scale is 0.556 vdda differential peak; the rated level is
       -6 dBFS.
   * - clk
     - in
     - vddd, 8 MHz, 48 to 52% duty
     - The comparator samples on the rising edge. The falling edge retimes the bit and sets
       the loop delay.
   * - dout
     - out
     - vddd
     - Bitstream, 1 when the sum was positive. It changes on the falling edge of clk.
   * - osc_en
     - in
     - vddd
     - 1 opens the input, freezes both DACs and makes the resonator oscillate.
   * - code[6:0]
     - in
     - vddd
     - Bank code 0 to 126; 127 acts as 126. Bank 1 takes (code + 1) >> 1 and bank 2 takes
       code >> 1, so each step moves one bank by one unit. A larger code lowers the resonance.
   * - rng
     - in
     - vddd
     - 1 adds the range plate to both integrators, for low-RC dies; 0 for high-RC dies.
   * - vdda, vssa
     - supply
     - 1.62 to 1.98 V
     - Amplifiers, bias and DAC drivers. The DAC's reference is vdda.
   * - vddd, vssd
     - supply
     - as vdda
     - Comparator, latch and timing. vddd is at the same voltage as vdda.

The calibration logic (rtl/calib.sv, sky130_fd_sc_hd), on clk:

.. list-table::
   :header-rows: 1
   :widths: 18 8 24 50

   * - Pin
     - Direction
     - Level
     - Description
   * - clk
     - in
     - 8 MHz
     - The modulator's clock.
   * - rst_n
     - in
     - synchronous to clk
     - Asynchronous reset, active low. Calibration starts when it is released. It must be
       released synchronously to clk, because calib holds no reset synchroniser.
   * - start
     - in
     - synchronous to clk
     - A rising edge starts a new calibration, also in the middle of one.
   * - bit_in
     - in
     - from dout
     - The bitstream, sampled on the rising edge of clk.
   * - ovr
     - in
     - synchronous to clk
     - 1 drives code, rng and osc_en from code_ovr, rng_ovr and osc_ovr. The search goes on
       underneath and its outputs return when ovr falls.
   * - code_ovr[6:0], rng_ovr, osc_ovr
     - in
     - synchronous to clk
     - Override values.
   * - code[6:0], rng, osc_en
     - out
     - to the modulator
     - Bank code, range and oscillator enable.
   * - done
     - out
     -
     - 1 from the end of a calibration until the next start or reset.
   * - cal_err
     - out
     -
     - 1 when the last calibration found no oscillation or ran past an end of its range. Valid
       with done.
   * - count[11:0]
     - out
     -
     - The count of the last window that ended.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply, vdda and vddd
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 125 C
   * - Clock
     - 8 MHz, duty 48 to 52%, 50 ps rms jitter or less
   * - Input common mode
     - vdda/2 +-0.1 V
   * - Source resistance
     - 1 kohm a side, as every bench drives it
   * - Process corners held
     - tt (1.8 V, 27 C); ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high); ff_hot
       (ff, 1.98 V, 125 C, low); the slow hot (ss, 1.62 V, 125 C, high) and fast cold (ff,
       1.98 V, -40 C, low) crossings through the model bench

Calibration
-----------

calib runs after reset and after each rising edge of start. Every window applies its code, waits
256 clocks for the oscillation to settle, and counts the changes of dout over the next 2048 clocks.
An oscillation at f gives a count near 4096 f/fs, so fs/4 counts 1024. The drawn core oscillates
slightly above its converting resonance, and the target is 1024.5: a count of 1025 or more keeps a
bit, which adds capacitance and lowers the resonance.

.. list-table::
   :header-rows: 1

   * - Step
     - Clocks
     - Time at 8 MHz
     - Outputs
   * - Build-up of the oscillation
     - 1024
     - 128 us
     - osc_en 1, rng 0, code 64
   * - Range window at code 96 of range 0: a count over the target sets rng to 1
     - 2304
     - 288 us
     - rng 0, code 96
   * - Seven successive-approximation windows, bit 6 first
     - 7 x 2304
     - 2.016 ms
     - rng as chosen, code under trial
   * - Neighbour window: the code one step from the last trial, whichever count lies nearer the
       target wins, the last trial on a tie
     - 2304
     - 288 us
     - the neighbour's code
   * - Done
     - 21,760 from the start
     - 2.72 ms
     - osc_en 0, done 1, code and rng hold the result

The neighbour window is left out when the last trial kept bit 0 at code 126 or 127, and done then
rises after 19,456 clocks. cal_err is set when any window counts under 512 (no oscillation), or
when the final code is 0 or 126 and its own count lies more than 7 counts from the target, one step
of the coarsest end of the banks. When osc_en falls the modulator starts converting from the
oscillation's state. The model's figures leave out the first 1024 samples of each run.

Verification of the logic
~~~~~~~~~~~~~~~~~~~~~~~~~

calib_bench runs rtl/calib.sv in Icarus beside a model oscillator whose frequency follows the code
and range that calib drives, on the oscillator law of the search's own tests over RC factors from
0.70 to 1.42 with the pulling, and compares the final range, code, count, cal_err and the clock at
which done rises with model/search.py on the same law. Its cases also take each side of the range
threshold and of one step past each end, resonances beyond both ends of both ranges, a dead
oscillator, counts of 511 and 512, reset and start in mid-search, each override, and start after
done and after an error. The model oscillator's phase restarts at each counting window, as the
model's count assumes, so the counts agree exactly. calib_reset checks every output for an
unknown after reset in Icarus, on the RTL and on the netlist that the stock flow synthesised, with
the kit's cell models. calib_flow places and routes calib with the stock OpenROAD flow and times
the routed block at each corner alone with a 5% derate on cells and wires, on the flow's own
nominal extraction. The corners are the kit's hd Liberty at ss, 100 C, 1.60 V and at ff, -40 C,
1.95 V: the kit has no hd Liberty above 100 C, so the slack at 125 C is not computed. The
figures are in the results (rows logic_bench, logic_reset and flow_*).

Recalibration
~~~~~~~~~~~~~

res_high_po drifts with temperature while the MIM capacitors do not, so the resonance moves after
calibration by the drift rate of the table below (about -0.03 to -0.07% per C). The drift run
starts from the worst converting error of the search over dies 1.5% either side of each corner's,
in the direction that the drift makes worse, and steps the temperature 2 C at a time. At ss_cold a
die that lands 0.2% off fs/4 can already be under the 44 dB row before any drift (model, scratch
runs recorded in the design notes), so no temperature step is promised: start is raised again
whenever the temperature has changed since the last calibration. The drift run's figures at each
corner are in the results below (row recal_step, a stretch row).

Results
-------

.. include:: results.rst

The SNDR figures are the lowest of 144 model runs at each corner: nine tone placements over the
band, four input phases, 48% and 52% clock duty and a comparator offset of +-10 mV, with 50 ps of
jitter and the thermal noise estimated from .noise. ngspice has no periodic noise analysis and its
devices are silent in transient, so the noise is an estimate.

.. figure:: plots/spectrum_tt.png

   Output spectrum of the model at tt with the noise transfer and the band (doc/plots.py).

.. figure:: plots/sndr_levels.png

   SNDR against input level at tt (model, ``make levels``; doc/plots.py).

The modulator is specified at -6 dBFS. At small inputs the 1-bit loop can hold one output level
over a whole run, so that nothing of the input reaches the band: the model shows it at -35 dBFS and
below in at least one of the 144 runs of each level, and the lowest SNDR falls far under the best
from -10 dBFS down (long runs below; open item ``small_input_lock``).

.. figure:: plots/resonance_codes.png

   Converting resonance against code for both ranges at each corner, with the searched code
   (``make laws``; doc/plots.py).

.. figure:: plots/startup.png

   Oscillator start from a supply ramp and bias start-up after fast and slow ramps at tt
   (doc/plots.py).

Long runs
---------

.. include:: long_runs.rst

Layout
------

.. figure:: layout.png

   The drawn resonator core: amplifiers left and right, the common-centroid banks in the middle,
   resistors and oscnet below (doc/plot_layout.py). The comparator, DAC, summing node, timing and
   bias are schematics with estimated wire loads; only the core is drawn. calib is placed and
   routed by the stock OpenROAD flow (results above).

Open items
----------

.. include:: open_items.rst
