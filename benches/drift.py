import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import drift, loopfilter, mapped, mapping, resonance, spice, trim  # noqa: E402

DIRECTIONS = {1: 'warm', -1: 'cool'}


def main():
    corner = spice.Corner()
    calibration = drift.header_temperature(Path(corner.header).read_text())
    found = trim.search(corner)
    rng, code, law = found['rng'], found['code'], found['resonances']
    measured = mapping.measure(corner, rng, code, corner.folder / 'mapping')
    fitted = mapped.parameters(measured, rng, code, corner.vdd)

    # worst landings of dies around this one
    known = len(law.found)
    errors, landings = drift.landing_errors(law, found['pulling'])
    sweep_runs = len(law.found) - known
    starts = drift.worst_starts(errors)
    low, high = errors.argmin(), errors.argmax()

    # fine AC with the temperature set in .control, first at the header's own temperature
    def fine_at(temperature, name, centre):
        folder = corner.folder / 'drift' / name
        result = resonance.fine(corner, rng, code, centre, folder, temperature=temperature)
        ran = drift.run_temperature((folder / 'fine.log').read_text())
        if abs(ran - temperature) > 1e-6:
            raise spice.SimulationError(f'{name}: ngspice ran at {ran} C, {temperature} C asked')
        return result

    # on the mapping's own grid, so that only the way the temperature is set differs
    repeat, _ = fine_at(calibration, 'calibration', law(rng, code))
    repeat_ppm = (repeat / measured.resonance - 1) * 1e6
    if abs(repeat_ppm) > 1:
        raise spice.SimulationError(f'fine AC at {calibration} C through option temp is {repeat_ppm:.1f} ppm '
                                    f'from the header run')

    latest = {1: measured.resonance, -1: measured.resonance}
    stepped = {0.0: (1.0, measured.damping)}

    # each step's sweep is centred on the last resonance of its direction
    def resonance_at(delta):
        if delta not in stepped:
            sign = 1 if delta > 0 else -1
            centre, inverse_q = fine_at(calibration + delta, f'step{delta:+g}C', latest[sign])
            latest[sign] = centre
            stepped[delta] = centre / measured.resonance, inverse_q
        return stepped[delta]

    sndr = {}

    def sndr_at(start, ratio, inverse_q):
        key = (start, ratio, inverse_q)
        if key not in sndr:
            target = drift.placed_resonance(start, ratio)
            grid = measured.resonance_frequency * target / measured.resonance
            placed = loopfilter.fit(fitted, grid, target, inverse_q)
            sndr[key] = mapped.figures(placed, measured.noise_rms)['sndr_db']
        return sndr[key]

    walks = {sign: drift.walk(sign, resonance_at, sndr_at, starts) for sign in DIRECTIONS}
    warm, cool = walks[1][0], walks[-1][0]
    first_ratio = {sign: resonance_at(sign * drift.STEP)[0] for sign in DIRECTIONS}

    # where each figure came from
    print(f'simulated here: search range {rng} code {code}, pulling {found["pulling"] * 100:.3f} %, '
          f'calibration at {calibration:g} C (the header .temp)')
    print(f'simulated here: converting resonance {measured.resonance / 1e6:.5f} MHz, damping '
          f'{measured.damping:.5f} (fine AC at the searched code), loop mapped and fitted as the model bench does')
    print(f'simulated here: fine AC at {calibration:g} C through option temp in .control reads '
          f'{repeat_ppm:+.3f} ppm from the header run, and every step log names its own analysis temperature')
    print(f'model search: {len(errors)} dies with RC {drift.FACTORS[0]:.4f} to {drift.FACTORS[-1]:.4f} times '
          f'this one, {sweep_runs} AC runs beyond the corner search')
    print(f'model search: lowest converting error at RC {drift.FACTORS[low]:.4f}, range {landings[low][0]} '
          f'code {landings[low][1]}; highest at RC {drift.FACTORS[high]:.4f}, range {landings[high][0]} '
          f'code {landings[high][1]}')
    print(f'stated: steps of {drift.STEP:g} C, at most {drift.STEPS} each way, each direction stopped at its first '
          f'SNDR under {drift.LIMIT_DB:g} dB')
    for sign, name in DIRECTIONS.items():
        for delta, start, ratio, inverse_q, value in walks[sign][1]:
            print(f'{name} {delta:+g} C: start {start * 100:+.3f} %, resonance {(ratio - 1) * 100:+.4f} %, '
                  f'damping {inverse_q:.5f}, placed at {drift.placed_resonance(start, ratio) / 1e6:.5f} MHz, '
                  f'SNDR {value:.2f} dB (model)')
    if warm == 0 or cool == 0:
        print(f'the worst start is already under {drift.LIMIT_DB:g} dB at the calibration temperature, '
              f'so the recalibration step is 0 C')

    print(f'recal_step_c = {drift.recal_step(warm, cool):g}')
    print(f'fail_warm_c = {warm:g}')
    print(f'fail_cool_c = {cool:g}')
    print(f'start_low_pct = {starts[0] * 100:.4f}')
    print(f'start_high_pct = {starts[1] * 100:.4f}')
    print(f'drift_pct_per_c = {drift.drift_rate(first_ratio[1], first_ratio[-1]):.5f}')
    for sign, name in DIRECTIONS.items():
        for delta, *_, value in walks[sign][1]:
            print(f'sndr_{name}_{abs(delta):g}c_db = {value:.2f}')
    print(f'calibration_c = {calibration:g}')
    print(f'sweep_ac_runs = {sweep_runs}')
    print(f'range = {rng}')
    print(f'code = {code}')


if __name__ == '__main__':
    main()
