import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import circuit, loopfilter, mapped, spice  # noqa: E402


def main():
    corner = spice.Corner()
    found, measured, fitted = mapped.at_corner(corner)
    rng, code = found['rng'], found['code']
    figures = mapped.figures(fitted, measured.noise_rms)
    start = loopfilter.design(rng, code, vdd=corner.vdd)
    scale = loopfilter.input_scale(fitted, measured.resonance_frequency, measured.resonance_response)

    # where each parameter came from
    print(f'simulated here: search range {rng} code {code}, pulling {found["pulling"] * 100:.3f} %')
    print(f'simulated here: converting resonance {measured.resonance / 1e6:.5f} MHz, damping '
          f'{measured.damping:.5f} (fine AC at the searched code)')
    print(f'simulated here: amplifiers {20 * np.log10(measured.amplifier_gain[0]):.1f} / '
          f'{20 * np.log10(measured.amplifier_gain[1]):.1f} dB, {measured.amplifier_unity[0] / 1e6:.1f} / '
          f'{measured.amplifier_unity[1] / 1e6:.1f} MHz in place')
    print(f'simulated here: DAC delay from the falling clock edge {measured.dac_delay[0] * 1e9:.3f} ns rising, '
          f'{measured.dac_delay[1] * 1e9:.3f} ns falling; direct DAC {measured.direct_delay[0] * 1e9:.3f} / '
          f'{measured.direct_delay[1] * 1e9:.3f} ns')
    print(f'simulated here: pulse at 2 Ts {measured.pulse_first[0] * 1e3:.2f} / {measured.pulse_first[1] * 1e3:.2f} mV '
          f'for a one / a zero, DAC skew {fitted.dac_skew * 100:.3f} %')
    print(f'simulated here: input-referred noise {measured.noise_rms * 1e9:.1f} nV/rtHz over the band (.noise)')
    print(f'fitted: capacitance {fitted.c1 / start.c1:.4f} times the drawn banks, loss conductance '
          f'{fitted.g_loss * 1e9:.3f} nS across each integrating capacitor')
    print(f'design values: resistors and Rz of {circuit.__name__}, summing node {fitted.c_sum * 1e15:.0f} fF')
    print(f'stated: jitter {mapped.JITTER * 1e12:.0f} ps rms, duty {mapped.DUTIES}, comparator offset '
          f'+-{mapped.OFFSET * 1e3:.0f} mV, {len(mapped.PHASES)} input phases, -6 dBFS')
    print(f'lowest SNDR at {figures["sndr_worst"]} of {figures["columns"]} runs; '
          f'locked to fs/4 at {figures["sndr_coherent_worst"]}')
    print(f'input path against the model, source to v1: gain {20 * np.log10(abs(scale)):.3f} dB, '
          f'phase {np.degrees(np.angle(scale)):.2f} deg')

    print(f'fit_residue = {loopfilter.residue(fitted, measured.resonance_frequency, measured.resonance_response):.4f}')
    print(f'pulse_error = {mapped.pulse_error(fitted, measured):.4f}')
    print(f'pulse_p2_mv = {measured.pulse_first[0] * 1e3:.2f}')
    print(f'pulse_n2_mv = {measured.pulse_first[1] * 1e3:.2f}')
    print(f'sndr_db = {figures["sndr_db"]:.2f}')
    print(f'sndr_spread_db = {figures["sndr_spread_db"]:.2f}')
    print(f'sndr_best_db = {figures["sndr_best_db"]:.2f}')
    print(f'sndr_coherent_db = {figures["sndr_coherent_db"]:.2f}')
    print(f'sndr_coherent_best_db = {figures["sndr_coherent_best_db"]:.2f}')
    print(f'input_gain_db = {20 * np.log10(abs(scale)):.3f}')
    print(f'input_phase_deg = {np.degrees(np.angle(scale)):.2f}')
    print(f'modulus_margin = {figures["modulus_margin"]:.4f}')
    print(f'k_eff = {figures["k_eff"]:.4f}')
    print(f'margin_duty = {figures["margin_duty"]:.2f}')
    print(f'unity_margin_t3_half = {figures["unity_margin"]:.4f}')
    print(f'gain_flatness_db = {figures["gain_flatness_db"]:.3f}')
    print(f'noise_nv_rthz = {measured.noise_rms * 1e9:.2f}')
    print(f'resonance_mhz = {measured.resonance / 1e6:.5f}')
    print(f'damping = {measured.damping:.5f}')
    print(f'capacitance_scale = {fitted.c1 / start.c1:.4f}')
    print(f'range = {rng}')
    print(f'code = {code}')


if __name__ == '__main__':
    main()
