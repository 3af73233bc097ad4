import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import circuit, loopfilter, mapped, mapped4, spice  # noqa: E402


def main():
    corner = spice.Corner()
    found, measured, found2, measured2, loop4 = mapped4.at_corner(corner)
    figures = mapped4.figures(loop4, measured.noise_rms)
    first = loopfilter.design(found['rng'], found['code'], vdd=corner.vdd)
    second = mapped4.second_design(found2['rng'], found2['code'], corner.vdd)

    # where each parameter came from
    print(f'simulated here: res1 search range {found["rng"]} code {found["code"]}, pulling '
          f'{found["pulling"] * 100:.3f} %; res2 search (res1 quiet) range {found2["rng"]} code {found2["code"]}, '
          f'pulling {found2["pulling"] * 100:.3f} %')
    for name, m in (('res1', measured), ('res2', measured2)):
        print(f'simulated here: {name} converting resonance {m.resonance / 1e6:.5f} MHz, damping {m.damping:.5f}; '
              f'amplifiers {20 * np.log10(m.amplifier_gain[0]):.1f} / {20 * np.log10(m.amplifier_gain[1]):.1f} dB, '
              f'{m.amplifier_unity[0] / 1e6:.1f} / {m.amplifier_unity[1] / 1e6:.1f} MHz in place')
    print(f'simulated here: DAC delays, DAC skew and input-referred noise as the model bench '
          f'({measured.noise_rms * 1e9:.1f} nV/rtHz over the band, res1 alone)')
    print(f'fitted: capacitance {loop4.first.c1 / first.c1:.4f} (res1), {loop4.second.c1 / second.c1:.4f} (res2) '
          f'times the drawn banks')
    print(f'design values: Ra {circuit.R_A / circuit.UNIT:.0f}, Rb {circuit.R_B / circuit.UNIT:.0f} crossed, '
          f'Rc {circuit.R_C / circuit.UNIT:.0f}, Rd {circuit.R_D / circuit.UNIT:.0f} units; link {circuit.R_LINK:.0f} ohm')
    print(f'stated: jitter {mapped.JITTER * 1e12:.0f} ps rms, duty {mapped.DUTIES}, comparator offset '
          f'+-{mapped.OFFSET * 1e3:.0f} mV, {len(mapped.PHASES)} input phases, {figures["columns"]} runs a level')
    for key in ('sndr4', 'sndr4_wide', 'sndr4_small'):
        print(f'{key}: lowest at {figures[key + "_worst"]}')

    print(f'fit_residue = {loopfilter.residue(loop4.first, measured.resonance_frequency, measured.resonance_response):.4f}')
    print(f'fit2_residue = {loopfilter.residue(loop4.second, measured2.resonance_frequency, measured2.resonance_response):.4f}')
    for key in ('sndr4', 'sndr4_wide', 'sndr4_small'):
        if figures[key + '_db'] is None:
            print(f'{key}: no figure, a run holds one level')
            continue
        print(f'{key}_db = {figures[key + "_db"]:.2f}')
        print(f'{key}_spread_db = {figures[key + "_spread_db"]:.2f}')
    print(f'k_eff = {figures["k_eff"]:.4f}')
    print(f'modulus_margin4 = {figures["modulus_margin4"]:.4f}')
    print(f'margin_duty = {figures["margin_duty"]:.2f}')
    if figures['max_input_dbfs'] is None:
        print('max_input: -6 dBFS does not convert')
    else:
        print(f'max_input_dbfs = {figures["max_input_dbfs"]:.1f}')
    for name, value in figures['peaks'].items():
        print(f'peak_{name}_over_vdd = {value:.4f}')
    print(f'swing4_over_vdd = {max(figures["peaks"].values()):.4f}')
    print(f'resonance_mhz = {measured.resonance / 1e6:.5f}')
    print(f'damping = {measured.damping:.5f}')
    print(f'resonance2_mhz = {measured2.resonance / 1e6:.5f}')
    print(f'damping2 = {measured2.damping:.5f}')
    print(f'range = {found["rng"]}')
    print(f'code = {found["code"]}')
    print(f'range2 = {found2["rng"]}')
    print(f'code2 = {found2["code"]}')
    print(f'ac_error2_pct = {found2["error_ac"] * 100:.3f}')


if __name__ == '__main__':
    main()
