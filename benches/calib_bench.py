import os
import shutil
import struct
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import search  # noqa: E402
from model.search import BUILD, SETTLE, TOP, WINDOW, bank_law  # noqa: E402

SOURCES = [ROOT / 'benches' / 'calib_tb.sv', ROOT / 'rtl' / 'calib.sv']
LAWS = 2
FIELDS = ('rng', 'code', 'osc_en', 'done', 'cal_err', 'count')

# a case may run this many clocks past the expected end of a calibration
SLACK = SETTLE

# a guard against a hung simulator; a calibration takes about 0.2 s
SECONDS = 120

# test_search's sweep, fast die at -40 C to slow die at 125 C
RC_FACTORS = [round(0.70 + 0.015 * k, 3) for k in range(49)]

# either side of the range window's target, either side of one step beyond an end, the top by
# the neighbour window
EDGE_FACTORS = [1.006, 1.0065, 1.7068, 1.7080, 0.6818, 0.6812, 0.6866]


def flat(level):
    """An oscillator at level times fs/4 at every range and code."""
    return lambda rng, code: search.QUARTER * level


def reference(law):
    """Outputs of a finished calibration on law, and the clocks from the first build clock to done."""
    rng, code, windows = search.search_windows(law)
    outputs = {'rng': rng, 'code': code, 'osc_en': 0, 'done': 1,
               'cal_err': int(search.cal_err(rng, code, windows)), 'count': windows[-1].count}
    return outputs, BUILD + len(windows) * (SETTLE + WINDOW)


class Case:
    """Steps for the testbench and the lines that it should print."""

    def __init__(self, name, *laws):
        if not 1 <= len(laws) <= LAWS:
            raise ValueError(f'{name}: {len(laws)} laws, 1 to {LAWS} expected')
        self.name = name
        self.laws = laws
        self.law = 0
        self.steps = []
        self.expected = []

    def step(self, op, a=0, b=0, c=0):
        self.steps.append(f'{op} {a} {b} {c}')

    def reset(self, clocks=4):
        self.step('reset', clocks)

    def start(self, clocks=1):
        self.step('start', clocks)

    def run(self, clocks):
        self.step('run', clocks)

    def use(self, law):
        self.step('law', law)
        self.law = law

    def show(self, **outputs):
        self.step('show')
        self.expected.append(('show', outputs))

    def finish(self):
        outputs, clocks = reference(self.laws[self.law])
        self.step('wait', clocks + SLACK)
        self.expected.append(('done', clocks))
        self.show(**outputs)
        return outputs

    def override(self, calibrated, code, rng, osc_en):
        self.step('ovr', code, rng, osc_en)
        self.run(8)
        self.show(**{**calibrated, 'code': code, 'rng': rng, 'osc_en': osc_en})
        self.step('free')
        self.run(8)
        self.show(**calibrated)


def calibration(name, law):
    case = Case(name, law)
    case.reset()
    case.finish()
    return case


def cases():
    found = [calibration(f'rc_{factor:.4f}', bank_law(factor)) for factor in RC_FACTORS + EDGE_FACTORS]

    # beyond the ends: range 0 can end no higher than code 96, whose count the range window took,
    # so a die past range 0's top is shown with the range plate missing
    found.append(calibration('beyond_range0_low', bank_law(1.75)))
    found.append(calibration('beyond_range1_high', bank_law(0.66)))
    found.append(calibration('beyond_range1_low_large_plate', bank_law(1.0, plate=80)))
    found.append(calibration('beyond_range0_high_no_plate', bank_law(0.8, plate=0)))

    # dead oscillator, its bit held at 1 by a 1 Hz law, and either side of the floor
    found.append(calibration('dead', lambda rng, code: 1.0))
    found.append(calibration('count_511', flat(0.4995)))
    found.append(calibration('count_512', flat(0.5005)))

    law = bank_law(1.0)
    case = Case('reset_in_window_1', law)
    case.reset()
    case.run(BUILD + SETTLE + WINDOW + SETTLE + 700)
    case.reset(3)
    case.show(rng=0, code=64, osc_en=1, done=0, cal_err=0, count=0)
    case.finish()
    found.append(case)

    case = Case('start_in_window_8', law)
    case.reset()
    case.run(BUILD + 8 * (SETTLE + WINDOW) + SETTLE + 1000)
    case.start()
    case.show(rng=0, code=64, osc_en=1, done=0, cal_err=0)
    case.finish()
    found.append(case)

    case = Case('start_held_over_windows', law)
    case.reset()
    case.run(BUILD + 2 * (SETTLE + WINDOW))
    case.start(3 * (SETTLE + WINDOW))
    case.finish()
    found.append(case)

    for field in ('code', 'rng', 'osc_en'):
        case = Case(f'override_{field}', law)
        case.reset()
        calibrated = case.finish()
        pins = {'code': calibrated['code'], 'rng': calibrated['rng'], 'osc_en': calibrated['osc_en']}
        pins[field] = {'code': 5, 'rng': 1 - calibrated['rng'], 'osc_en': 1}[field]
        case.override(calibrated, **pins)
        found.append(case)

    for name, first, second in (('again_after_done', bank_law(1.0), bank_law(1.03)),
                                ('again_after_error', flat(0.4995), bank_law(1.0))):
        case = Case(name, first, second)
        case.reset()
        case.finish()
        case.use(1)
        case.start()
        case.show(rng=0, code=64, osc_en=1, done=0, cal_err=0)
        case.finish()
        found.append(case)

    names = [case.name for case in found]
    if len(set(names)) != len(names):
        raise ValueError('two cases share a name')
    return found


def law_words(laws):
    """Frequencies as IEEE doubles in hex, by law, range and code; code 127 acts as 126."""
    laws = list(laws) + [laws[0]] * (LAWS - len(laws))
    return [struct.pack('>d', float(law(rng, min(code, TOP)))).hex()
            for law in laws for rng in (0, 1) for code in range(128)]


def parse(text):
    """The testbench's lines as ('show', outputs), ('done', clocks) or ('timeout', clocks), up to 'end'."""
    events = []
    lines = text.splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if words == ['end']:
            if any(rest.strip() for rest in lines[number + 1:]):
                raise ValueError(f'lines after end: {lines[number + 1:]}')
            return events
        try:
            if words[0] == 'show' and len(words) == 1 + len(FIELDS):
                events.append(('show', dict(zip(FIELDS, map(int, words[1:])))))
            elif words[0] in ('done', 'timeout') and len(words) == 2:
                events.append((words[0], int(words[1])))
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise ValueError(f'unparsed testbench line {number + 1}: {line!r}') from None
    raise ValueError('testbench output has no end line')


def misses(case, events):
    """What the testbench printed that the reference does not expect."""
    found = []
    if len(events) != len(case.expected):
        found.append(f'{len(events)} lines against {len(case.expected)}')
    for index, (event, expected) in enumerate(zip(events, case.expected)):
        if event[0] != expected[0]:
            found.append(f'line {index + 1}: {event[0]} against {expected[0]}')
        elif event[0] == 'show':
            for field, value in expected[1].items():
                if value is not None and event[1][field] != value:
                    found.append(f'line {index + 1}: {field} {event[1][field]} against {value}')
        elif event[1] != expected[1]:
            found.append(f'line {index + 1}: done after {event[1]} clocks against {expected[1]}')
    return found


def compile_bench(folder):
    if shutil.which('iverilog') is None or shutil.which('vvp') is None:
        raise SystemExit('calib_bench: Icarus Verilog (iverilog, vvp) not found')
    program = folder / 'calib_tb.vvp'
    subprocess.run(['iverilog', '-g2012', '-o', str(program), *map(str, SOURCES)], check=True)
    return program


def simulate(program, case, folder):
    """Runs one case; returns its misses, and whether it ran to its end."""
    laws = folder / f'{case.name}.laws.hex'
    script = folder / f'{case.name}.script'
    laws.write_text('\n'.join(law_words(case.laws)) + '\n')
    script.write_text('\n'.join(case.steps) + '\n')
    try:
        run = subprocess.run(['vvp', '-n', str(program), f'+laws={laws}', f'+script={script}'],
                             capture_output=True, text=True, timeout=SECONDS)
    except subprocess.TimeoutExpired:
        return ['simulator hung'], False
    (folder / f'{case.name}.log').write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        return [f'vvp exit {run.returncode}'], False
    try:
        events = parse(run.stdout)
    except ValueError as error:
        return [str(error)], False
    if any(event[0] == 'timeout' for event in events):
        return misses(case, events) or ['timeout'], False
    return misses(case, events), True


def report(outcomes):
    """Lines naming each failing case, the failure count and the count of cases that did not run to
    their end, from (name, misses, ran) of every case."""
    lines = [f'miss {name}: {"; ".join(found)}' for name, found, _ in outcomes if found]
    broken = sum(not ran for _, _, ran in outcomes)
    if any(not ran and not found for _, found, ran in outcomes):
        raise ValueError('a case that did not run to its end names no miss')
    return lines, len(lines), broken


def main():
    folder = Path(os.environ.get('SIGNOFF_DIR', ROOT / 'build' / 'calib_bench'))
    folder.mkdir(parents=True, exist_ok=True)
    program = compile_bench(folder)

    every = cases()
    outcomes = [(case.name, *simulate(program, case, folder)) for case in every]
    lines, failures, broken = report(outcomes)
    for line in lines:
        print(line)
    print(f'failures = {failures}')
    print(f'cases = {len(every)}')
    if broken:
        raise SystemExit(f'calib_bench: {broken} cases did not run to their end')


if __name__ == '__main__':
    main()
