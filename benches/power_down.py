import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import iq, mapped, spice  # noqa: E402
from model.search import FS  # noqa: E402

PERIOD = 1 / FS
# pd high from the start, falling at 16 periods; the supply current is taken over periods 4 to 16
DOWN = 16
SETTLED = 4
# the loop's last 48 periods (12 fs/4 cycles) show it converting
CYCLES = 112
KEPT = 48
EDGE = 1e-9
BAND = 0.05
# mid code in range 1, near the searched code at tt; the loop converts at any code in the range
RANGE = 1
CODE = 64
LEVEL = mapped.LEVEL
FULL_SCALE = mapped.FULL_SCALE
BIAS_NETS = ('ib1', 'ib2', 'ib3', 'vcm')


def body(corner):
    half = corner.vdd / 2
    amplitude = LEVEL * FULL_SCALE * corner.vdd / 2
    fall = DOWN * PERIOD
    codes = '\n'.join(f'vcode{bit} code{bit} 0 {corner.vddd if CODE >> bit & 1 else 0}' for bit in range(7))
    return f"""
vdda vdda 0 {corner.vdd}
vddd vddd 0 {corner.vddd}
vclock clocksource 0 pulse(0 {corner.vddd} 0 0.5n 0.5n {PERIOD / 2 - 0.5e-9} {PERIOD})
rclock clocksource clk 100
* sources at mid-supply while pd is high, a 2 MHz -6 dBFS tone once it falls
vsrcp sigp 0 sin({half} {amplitude} 2meg {fall})
vsrcn sign 0 sin({half} {-amplitude} 2meg {fall})
rsp sigp inp 1k
rsn sign inn 1k
vpower pdsource 0 pwl(0 {corner.vddd} {fall} {corner.vddd} {fall + EDGE} 0)
rpower pdsource pd 100
vosc osc_en 0 0
vrng rng 0 {corner.vddd if RANGE else 0}
{codes}
* mode 2: order4, osc_en2, rng2 and code2 low, res2 powered down
xmod inp inn clk dout osc_en rng code0 code1 code2 code3 code4 code5 code6 0 pd 0 0 0 0 0 0 0 0 0
+ vdda 0 vddd 0 modulator
xnext dout 0 0 vddd vddd doutb sky130_fd_sc_hd__inv_1
"""


def window_mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise ValueError(f'too few samples from {start:.3g} to {stop:.3g} s')
    return np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def settle_time(time, value, final, start):
    """Time after start of the last sample outside the band about final; the waveform must end inside it."""
    after = time >= start
    outside = np.abs(value[after] - final) > BAND * abs(final)
    if outside[-1]:
        raise ValueError('still outside the band at the end of the run')
    if not np.any(outside):
        return 0.0
    return time[after][np.nonzero(outside)[0][-1]] - start


def main():
    corner = spice.Corner()
    stop = CYCLES * PERIOD
    nets = ' '.join(f'v(xmod.{net})' for net in BIAS_NETS)
    control = (f'save v(dout) v(pd) i(vdda) i(vddd) {nets}\n'
               f'tran 0.2n {stop} 0 4n\n'
               f'wrdata power_down.txt v(dout) v(pd) i(vdda) i(vddd) {nets}')
    deck = spice.deck('nitro-notch modulator powered down and restarted', corner, body(corner), control,
                      includes=('spice/modulator.spice',))
    folder = corner.folder / 'power_down'
    spice.run(deck, folder, 'power_down')
    data = spice.read_columns(folder / 'power_down.txt', columns=2 * (4 + len(BIAS_NETS)))
    time = data[:, 0]
    dout, pd, analog, digital = data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    fall = DOWN * PERIOD

    if np.interp(fall - PERIOD, time, pd) < 0.9 * corner.vddd or np.interp(fall + PERIOD, time, pd) > 0.1 * corner.vddd:
        raise ValueError('pd did not hold high and then fall')
    supply = -(analog + digital)
    down_ua = 1e6 * window_mean(time, supply, SETTLED * PERIOD, fall)

    # bias settled: each bias net within 5% of its last value, and the analog supply current, averaged
    # over each clock period, within 5% of that over the last eight
    latest = 0.0
    end = CYCLES * PERIOD
    for k, net in enumerate(BIAS_NETS):
        level = data[:, 9 + 2 * k]
        final = window_mean(time, level, end - 8 * PERIOD, end)
        if final <= 0.05 * corner.vdd:
            raise ValueError(f'{net} is still at its off rail after pd fell')
        try:
            latest = max(latest, settle_time(time, level, final, fall))
        except ValueError as fault:
            raise ValueError(f'{net}: {fault}') from None
    starts = fall + PERIOD * np.arange((CYCLES - DOWN))
    means = np.array([window_mean(time, -analog, start, start + PERIOD) for start in starts])
    final = means[-8:].mean()
    outside = np.abs(means - final) > BAND * final
    if outside[-1]:
        raise ValueError('the analog supply current is still outside its band at the end of the run')
    if np.any(outside):
        latest = max(latest, starts[np.nonzero(outside)[0][-1]] + PERIOD - fall)

    # the loop converting: the last periods' bits hold both levels and carry the tone
    instants = (np.arange(CYCLES - KEPT, CYCLES) + 0.02) * PERIOD
    bits = iq.bits_from_waveform(time, dout, instants, corner.vddd)
    toggles = int(np.count_nonzero(np.diff(bits)))
    amplitude = iq.iq_amplitude(bits)
    if toggles < KEPT // 4:
        raise ValueError(f'the loop is not converting after pd fell: {toggles} transitions of dout '
                         f'in its last {KEPT} periods')

    print(f'pd_supply_ua = {down_ua:.4f}')
    print(f'restart_us = {latest * 1e6:.3f}')
    print(f'converting_ma = {final * 1e3:.4f}')
    print(f'toggles = {toggles}')
    print(f'restart_gain_db = {20 * np.log10(amplitude / LEVEL):.3f}')


if __name__ == '__main__':
    try:
        main()
    except (ValueError, spice.SimulationError) as fault:
        print(f'power_down: {fault}', file=sys.stderr)
        sys.exit(1)
