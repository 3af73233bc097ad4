import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import iq, mapped, mapping, spice, trim  # noqa: E402
from model.search import FS  # noqa: E402

CYCLES = 256
KEPT = 240
LEVEL = mapped.LEVEL
FULL_SCALE = mapped.FULL_SCALE
TONE = 2e6
# each drive's inverter is low for a one on its p side
DRIVES = {'xmod.xdac.drive_p': True, 'xmod.xdac.drive_n': False, 'xmod.xsum.drive_p': True,
          'xmod.xsum.drive_n': False}
# the first decision, at the clock's first rising edge, sees exactly no input in a symmetric circuit and may
# stay unresolved, so the bits and both DACs are checked from the fourth sample, after it has left the loop
FIRST_CHECKED = 4


def body(corner, rng, code, frequency=TONE):
    period = 1 / FS
    amplitude = LEVEL * FULL_SCALE * corner.vdd / 2
    half = corner.vdd / 2
    codes = '\n'.join(f'vcode{bit} code{bit} 0 {corner.vddd if code >> bit & 1 else 0}' for bit in range(7))
    return f"""
vdda vdda 0 {corner.vdd}
vddd vddd 0 {corner.vddd}
vclock clocksource 0 pulse(0 {corner.vddd} 0 0.5n 0.5n {period / 2 - 0.5e-9} {period})
rclock clocksource clk 100
vsrcp sigp 0 sin({half} {amplitude} {frequency})
vsrcn sign 0 sin({half} {-amplitude} {frequency})
rsp sigp inp 1k
rsn sign inn 1k
vosc osc_en 0 0
vrng rng 0 {corner.vddd if rng else 0}
{codes}
* mode 2: order4, pd, osc_en2, rng2 and code2 low, res2 powered down
xmod inp inn clk dout osc_en rng code0 code1 code2 code3 code4 code5 code6 0 0 0 0 0 0 0 0 0 0 0
+ vdda 0 vddd 0 modulator
xnext dout 0 0 vddd vddd doutb sky130_fd_sc_hd__inv_1
"""


def check_drives(corner, time, data, instants, bits):
    """The bench fails where a DAC drive does not follow the retimed bit at a sample."""
    drives = {name: (iq.bits_from_waveform(time, data[:, 2 * k + 1], instants, corner.vdd), inverted)
              for k, (name, inverted) in enumerate(DRIVES.items(), start=3)}
    found = iq.drive_mismatch(bits, drives)
    if found is not None:
        index, name = found
        raise spice.SimulationError(f'{name} does not follow the retimed bit at {instants[index] * 1e9:.1f} ns '
                                    f'(bit {bits[index]}): a flip-flop missed its data')


def main():
    frequency = float(sys.argv[1]) if len(sys.argv) > 1 else TONE
    corner = spice.Corner()
    found = trim.search(corner)
    rng, code = found['rng'], found['code']
    period = 1 / FS
    stop = CYCLES * period
    probes = ' '.join(f'v({name})' for name in DRIVES)
    # trapezoidal ringing over 4 ns steps once flipped a flip-flop whose clock was idle (doc/design_notes.rst)
    control = (f'save v(dout) i(vdda) i(vddd) {probes}\n'
               f'option method=gear\n'
               f'tran 0.2n {stop} 0 4n\n'
               f'wrdata tone.txt v(dout) i(vdda) i(vddd) {probes}')
    deck = spice.deck('nitro-notch modulator converting a 2 MHz tone', corner, body(corner, rng, code, frequency),
                      control, includes=('spice/modulator.spice',))
    # the model's own runs go beside the transient, each an ngspice process of its own
    with ThreadPoolExecutor(max_workers=1) as pool:
        running = pool.submit(spice.run, deck, corner.folder / 'tone', 'tone', 3600)
        measured = mapping.measure(corner, rng, code, corner.folder / 'mapping')
        running.result()
    data = spice.read_columns(corner.folder / 'tone' / 'tone.txt', columns=2 * (3 + len(DRIVES)))
    time, dout = data[:, 0], data[:, 1]
    checked = (np.arange(FIRST_CHECKED, CYCLES) + 0.02) * period
    every = iq.bits_from_waveform(time, dout, checked, corner.vddd)
    check_drives(corner, time, data, checked, every)
    bits = every[CYCLES - KEPT - FIRST_CHECKED:]
    ratio = frequency / FS
    amplitude = iq.tone_amplitude(bits, ratio, first=CYCLES - KEPT)
    settled = time >= (CYCLES - KEPT) * period
    current = -(np.trapezoid(data[settled, 3] + data[settled, 5], time[settled]) /
                (time[settled][-1] - time[settled][0]))

    # the model on the same stimulus, from this bench's own runs at this corner
    fitted = mapped.parameters(measured, rng, code, corner.vdd)
    modelled = mapped.tone(fitted, measured.noise_rms, frequency, LEVEL * FULL_SCALE * corner.vdd, -np.pi / 2, KEPT,
                           CYCLES - KEPT)
    model_amplitude = iq.tone_amplitude((modelled + 1) // 2, ratio, first=CYCLES - KEPT)

    print(f'gain_db = {20 * np.log10(amplitude / LEVEL):.3f}')
    print(f'model_diff_db = {20 * np.log10(model_amplitude / amplitude):.3f}')
    print(f'model_gain_db = {20 * np.log10(model_amplitude / LEVEL):.3f}')
    print(f'iq_amplitude = {amplitude:.4f}')
    print(f'idd_ma = {current * 1e3:.4f}')
    print(f'range = {rng}')
    print(f'code = {code}')


if __name__ == '__main__':
    main()
