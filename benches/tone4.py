import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import tone  # noqa: E402
from model import iq, mapped4, spice, trim, trim2  # noqa: E402
from model.search import FS  # noqa: E402

CYCLES = tone.CYCLES
KEPT = tone.KEPT
LEVEL = tone.LEVEL
FULL_SCALE = tone.FULL_SCALE
OUTPUTS = ('v1', 'v2', 'v3', 'v4')


def code_sources(prefix, pin, code, level):
    return '\n'.join(f'v{prefix}{bit} {pin}{bit} 0 {level if code >> bit & 1 else 0}' for bit in range(7))


def body(corner, first, second, frequency=tone.TONE, order4=1):
    """The modulator converting in mode 4: first and second are each core's (range, code)."""
    period = 1 / FS
    amplitude = LEVEL * FULL_SCALE * corner.vdd / 2
    half = corner.vdd / 2
    high = corner.vddd
    return f"""
vdda vdda 0 {corner.vdd}
vddd vddd 0 {high}
vclock clocksource 0 pulse(0 {high} 0 0.5n 0.5n {period / 2 - 0.5e-9} {period})
rclock clocksource clk 100
vsrcp sigp 0 sin({half} {amplitude} {frequency})
vsrcn sign 0 sin({half} {-amplitude} {frequency})
rsp sigp inp 1k
rsn sign inn 1k
vosc osc_en 0 0
vosc2 osc_en2 0 0
vorder order4 0 {high * order4}
vpd pd 0 0
vrng rng 0 {high if first[0] else 0}
vrng2 rng2 0 {high if second[0] else 0}
{code_sources('code', 'code', first[1], high)}
{code_sources('codeb', 'code2_', second[1], high)}
xmod inp inn clk dout osc_en rng code0 code1 code2 code3 code4 code5 code6 order4 pd osc_en2 rng2
+ code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 code2_6 vdda 0 vddd 0 modulator
xnext dout 0 0 vddd vddd doutb sky130_fd_sc_hd__inv_1
"""


def main():
    corner = spice.Corner()
    # both searches, then the transient beside the model's own runs, each an ngspice process of its own
    with ThreadPoolExecutor(max_workers=1) as pool:
        searching = pool.submit(trim2.search, corner)
        first = trim.search(corner)
        second = searching.result()
    cores = (first['rng'], first['code']), (second['rng'], second['code'])
    period = 1 / FS
    probes = ' '.join(f'v({name})' for name in tone.DRIVES)
    outputs = ' '.join(f'v(xmod.{name}p,xmod.{name}n)' for name in OUTPUTS)
    control = (f'save v(dout) i(vdda) i(vddd) {probes} ' +
               ' '.join(f'v(xmod.{name}p) v(xmod.{name}n)' for name in OUTPUTS) + '\n'
               f'option method=gear\n'
               f'tran 0.2n {CYCLES * period} 0 4n\n'
               f'wrdata tone4.txt v(dout) i(vdda) i(vddd) {probes} {outputs}')
    deck = spice.deck('nitro-notch modulator converting a 2 MHz tone in mode 4', corner, body(corner, *cores),
                      control, includes=('spice/modulator.spice',))
    with ThreadPoolExecutor(max_workers=1) as pool:
        running = pool.submit(spice.run, deck, corner.folder / 'tone4', 'tone4', 5400)
        _, model_amplitude = mapped4.tone4(corner, first, second, tone.TONE, CYCLES, KEPT)
        running.result()
    columns = 3 + len(tone.DRIVES) + len(OUTPUTS)
    data = spice.read_columns(corner.folder / 'tone4' / 'tone4.txt', columns=2 * columns)
    time, dout = data[:, 0], data[:, 1]
    checked = (np.arange(tone.FIRST_CHECKED, CYCLES) + 0.02) * period
    every = iq.bits_from_waveform(time, dout, checked, corner.vddd)
    tone.check_drives(corner, time, data, checked, every)
    bits = every[CYCLES - KEPT - tone.FIRST_CHECKED:]
    amplitude = iq.iq_amplitude(bits)
    # model4_diff compares the mode-4 model's bits on the same stimulus, from this bench's own runs
    settled = time >= (CYCLES - KEPT) * period
    current = -(np.trapezoid(data[settled, 3] + data[settled, 5], time[settled]) /
                (time[settled][-1] - time[settled][0]))
    first_output = 2 * (3 + len(tone.DRIVES)) + 1
    peaks = {name: float(np.max(np.abs(data[settled, first_output + 2 * k])))
             for k, name in enumerate(OUTPUTS)}

    print(f'gain_db = {20 * np.log10(amplitude / LEVEL):.3f}')
    print(f'model_diff_db = {20 * np.log10(model_amplitude / amplitude):.3f}')
    print(f'model_gain_db = {20 * np.log10(model_amplitude / LEVEL):.3f}')
    print(f'iq_amplitude = {amplitude:.4f}')
    print(f'idd_ma = {current * 1e3:.4f}')
    print(f'swing = {max(peaks.values()) / corner.vdd:.4f}')
    for name, peak in peaks.items():
        print(f'{name}_peak_v = {peak:.4f}')
    for core, (rng, code) in zip((1, 2), cores):
        print(f'range{core} = {rng}')
        print(f'code{core} = {code}')


if __name__ == '__main__':
    main()
