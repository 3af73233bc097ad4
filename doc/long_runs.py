import re
import subprocess
import sys
import textwrap
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import law as law_bench, levels as levels_bench  # noqa: E402
from model import calsweep, drift  # noqa: E402

LONG = ROOT / 'build/long'
CONFIG = ROOT / 'signoff/nitro_notch.toml'
OUT = ROOT / 'doc/long_runs.rst'

# signoff names a run folder after its corner, and after the temperature that --at sets
LAW_RUNS = ('corners/spec/law/tt', 'corners/spec/law/ss_cold', 'corners/spec/law/ff_hot',
            'temperatures/spec/law/tt_temp_-40.0', 'temperatures/spec/law/tt_temp_125.0')
LEVELS_RUN = 'levels/spec/levels/tt'
EDGE_BENCHES = (('tone_below', 'fs/4 - 25 kHz'), ('tone', 'fs/4'), ('tone_above', 'fs/4 + 25 kHz'))
EDGE_CORNERS = ('tt', 'ss_cold')
EDGE_FIGURES = ('gain_db', 'model_gain_db', 'model_diff_db')


def git(*arguments):
    done = subprocess.run(['git', *arguments], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f'git {" ".join(arguments)}: {done.stderr.strip()}')
    return done.stdout.strip()


def plain(text):
    return str(text).replace(f'{ROOT}/', '')


def literal(text):
    """A message as an inline literal, so that no character of it is read as markup."""
    return '``' + plain(text).replace('`', "'") + '``'


def paragraph(text):
    return textwrap.fill(plain(text), 100, break_on_hyphens=False, break_long_words=False).splitlines() + ['']


def written(path):
    return datetime.fromtimestamp(Path(path).stat().st_mtime, timezone.utc).strftime('%Y-%m-%d %H:%M UTC')


def last_line(path):
    """The last line of a log that says something, for a failed run's record."""
    try:
        lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError:
        return f'no log at {path}'
    return lines[-1] if lines else f'{path} is empty'


def netlist(folder):
    """Each cell that a run included, with its source: extracted where signoff configures the drawn layout."""
    extracted = {str(ROOT / cell['extracted']) for cell in tomllib.loads(CONFIG.read_text()).get('cell', [])
                 if 'extracted' in cell}
    parts = []
    for path in re.findall(r'^\.include "(.+)"', (folder / 'cells.spice').read_text(), flags=re.MULTILINE):
        name = Path(path).stem.replace('_extracted', '')
        parts.append(f'{name} ({"extracted" if path in extracted else "schematic"})')
    return ', '.join(parts)


def corner(folder):
    header = (folder / 'header.spice').read_text()
    first = header.splitlines()[0].lstrip('* ').strip()
    supply = re.search(r'^\.param vdd=(\S+)', header, flags=re.MULTILINE)
    return f'{first}, {drift.header_temperature(header):g} C, {supply.group(1) if supply else "?"} V'


def table(widths, header, rows):
    lines = ['.. list-table::', '   :header-rows: 1', f'   :widths: {" ".join(str(w) for w in widths)}', '']
    for row in [header] + rows:
        lines.append(f'   * - {plain(row[0])}')
        lines += [f'     - {plain(cell)}'.rstrip() for cell in row[1:]]
    return lines + ['']


def law_row(name, folder):
    """One row of the law table from a run's own search.json and law.csv, or the run's failure."""
    if not folder.is_dir():
        return [name, 'not run'] + [''] * 6
    try:
        found = calsweep.read_search(folder / 'search.json')
        law = calsweep.read_law(folder / 'law.csv')
    except ValueError as fault:
        return [name, f'failed: {literal(last_line(folder / "command.log"))}; {literal(fault)}'] + [''] * 6
    cells = [name, f'{found["corner"]}, {found["temperature_c"]:g} C', f'{found["rng"]}, {found["code"]}',
             f'{found["pulling"] * 100:.3f}', f'{found["error_ac"] * 100:+.3f}']
    for rng in (0, 1):
        frequencies = [law[rng, code] for code in range(calsweep.TOP + 1)]
        steps = law_bench.steps(law, rng)
        cells.append(f'{min(frequencies) / 1e6:.4f} to {max(frequencies) / 1e6:.4f}; '
                     f'{min(steps):.3f} to {max(steps):.3f}')
    cells.append(written(folder / 'law.csv'))
    return cells


def laws_section():
    folders = [LONG / 'laws' / run for run in LAW_RUNS]
    present = [folder for folder in folders if (folder / 'cells.spice').is_file()]
    lines = ['Converting resonance at every code', '-' * 34, '']
    lines += paragraph(
        'The law bench (``benches/law.py``, ``make laws``) runs the calibration search at its corner, with the '
        'oscillator pulling from one oscillator transient at range 0 code 63, then the converting AC resonance '
        'at all 127 codes of both ranges. The runs are ``signoff sim signoff/nitro_notch.toml law`` at tt, '
        'ss_cold and ff_hot (``--out build/long/laws/corners``) and at tt with ``--at temp=-40,125`` '
        '(``--out build/long/laws/temperatures``), one run at a time; each leaves law.csv and search.json in its '
        'run folder. Each row gives the range and code that the search picks, the pulling (oscillator over '
        'converting resonance) and the converting error from fs/4 at that code; then, for each range, its '
        'lowest to highest resonance (MHz) and its smallest to largest fall in resonance from one code to the '
        'next (%). Source: extracted (transistor AC).')
    if present:
        lines += paragraph(f'Netlist: {netlist(present[0])}.')
    rows = [law_row(f'``{run}``', folder) for run, folder in zip(LAW_RUNS, folders)]
    lines += table([22, 12, 8, 8, 8, 18, 18, 12],
                   ['Run folder (under build/long/laws)', 'Corner', 'Range, code', 'Pulling (%)',
                    'Converting error (%)', 'Range 0: MHz; step (%)', 'Range 1: MHz; step (%)', 'Written'], rows)
    for folder in present:
        lines += paragraph(f'``{folder}``: {corner(folder)}.')
    return lines


def failed_levels(log):
    """Each failed level's reason as the bench printed it."""
    try:
        text = Path(log).read_text()
    except OSError:
        return []
    return re.findall(r'^level (-?\d+) dBFS failed: (.*)$', text, flags=re.MULTILINE)


def levels_section():
    folder = LONG / LEVELS_RUN
    lines = ['SNDR against input level', '-' * 24, '']
    lines += paragraph(
        'The levels bench (``benches/levels.py``, ``make levels``: ``signoff sim signoff/nitro_notch.toml levels '
        '--corner tt --out build/long/levels``) maps the loop at its corner as the model bench does (search, '
        'transistor runs, fit), then runs the mapped loop at each input level from -60 to 0 dBFS (full scale '
        f'{levels_bench.mapped.FULL_SCALE} vdd differential peak) over the model bench\'s '
        f'{len(levels_bench.mapped.columns()[4])} columns. Each row gives the lowest and the highest SNDR of '
        'those columns, the effective quantizer gain and the modulus margin at the worse duty, and whether the '
        f'lowest SNDR meets the specification\'s {levels_bench.SNDR_ROW:g} dB at that level (the row itself '
        'holds -6 dBFS). Source: model, mapped from the extracted core.')
    if not (folder / 'cells.spice').is_file():
        return lines + paragraph('Not run: no run folder at ``build/long/levels``.')
    lines += paragraph(f'Run folder ``{folder}``: {corner(folder)}; netlist: {netlist(folder)}.')
    try:
        rows = levels_bench.read(folder / 'levels.csv')
    except ValueError as fault:
        return lines + paragraph(f'Failed: {literal(last_line(folder / "command.log"))} ({literal(fault)})')
    cells = []
    for level, figures in rows:
        if figures is None:
            cells.append([f'{level:g}'] + ['failed'] * 5)
            continue
        cells.append([f'{level:g}', f'{figures["sndr_db"]:.2f}', f'{figures["sndr_best_db"]:.2f}',
                      f'{figures["k_eff"]:.3f}', f'{figures["modulus_margin"]:.3f}', levels_bench.verdict(figures)])
    lines += table([12, 14, 14, 14, 14, 14],
                   ['Level (dBFS)', 'SNDR, lowest (dB)', 'SNDR, highest (dB)', 'Effective gain (1/V)',
                    'Modulus margin', f'{levels_bench.SNDR_ROW:g} dB'], cells)
    lines += paragraph(f'Written {written(folder / "levels.csv")}.')
    for level, reason in failed_levels(folder / 'command.log'):
        lines += paragraph(f'{level} dBFS failed: {literal(reason)}')
    return lines


def calsweep_section():
    path = LONG / 'calsweep.csv'
    lines = ['Calibration over RC and temperature', '-' * 35, '']
    lines += paragraph(
        'The calibration sweep (``model/calsweep.py``, ``make calsweep``) runs the model\'s search on the '
        'converting AC law of each tt law run (-40, 27 and 125 C), with that run\'s pulling, for dies whose RC '
        f'is {calsweep.FACTORS[0]:.2f} to {calsweep.FACTORS[-1]:.2f} times the run\'s in steps of 0.0025 '
        f'({len(calsweep.FACTORS)} dies a temperature). Each row gives the lowest and highest converting error '
        'from fs/4, the least landing margin (code steps to the nearer end of the range) of the dies that do '
        'not raise cal_err, and the RC factors whose search raises cal_err. Source: model search on extracted AC.')
    try:
        rows = calsweep.read(path)
    except ValueError as fault:
        return lines + paragraph(f'Failed or not run: {literal(last_line(LONG / "calsweep.log"))} ({literal(fault)})')
    cells = []
    for temperature, figures in calsweep.summaries(rows).items():
        least = figures['least_margin']
        cells.append(['all' if temperature is None else f'{temperature:g}', f'{figures["error_low_pct"]:+.3f}',
                      f'{figures["error_high_pct"]:+.3f}', 'none without cal_err' if least is None else str(least),
                      calsweep.spans(figures['cal_err_factors'])])
    lines += table([12, 14, 14, 14, 36],
                   ['Temperature (C)', 'Lowest error (%)', 'Highest error (%)', 'Least landing margin',
                    'cal_err at RC factors'], cells)
    lines += paragraph(f'From ``{path}``, written {written(path)}.')
    return lines


def figures(log):
    """Every "name = number" line of a command bench's log."""
    try:
        text = Path(log).read_text()
    except OSError:
        return {}
    return {name: float(value) for name, value in
            re.findall(r'^(\w+) = (-?\d+(?:\.\d*)?(?:e[-+]?\d+)?)\s*$', text, flags=re.MULTILINE)}


def edges_section():
    lines = ['Gain across the band', '-' * 20, '']
    lines += paragraph(
        'The edge runs (``make edges``) take the whole modulator on transistors with a -6 dBFS tone at fs/4 and '
        '25 kHz either side of it (``benches/tone.py``, benches tone, tone_below and tone_above), 256 cycles '
        'through the 1 kohm source, at tt and ss_cold, with the mapped loop model on the same stimulus from the '
        'bench\'s own runs. The gain is the bitstream\'s amplitude at the tone\'s own frequency over the last '
        '240 samples against the input level; the model difference is the model\'s gain minus the transistors\'. '
        'Source: extracted core, the other blocks schematic; model mapped from the same runs.')
    rows = []
    for bench, where in EDGE_BENCHES:
        for name in EDGE_CORNERS:
            folder = LONG / 'edges' / bench / 'spec' / bench / name
            found = figures(folder / 'command.log')
            if all(figure in found for figure in EDGE_FIGURES):
                rows.append([f'{where}', name] + [f'{found[figure]:+.3f}' for figure in EDGE_FIGURES] +
                            [written(folder / 'command.log')])
            elif (folder / 'command.log').is_file():
                rows.append([f'{where}', name, 'run failed', literal(last_line(folder / 'command.log')), '', ''])
            else:
                rows.append([f'{where}', name, 'no run folder', '', '', ''])
    lines += table([16, 10, 14, 14, 14, 18],
                   ['Tone', 'Corner', 'Gain, transistors (dB)', 'Gain, model (dB)', 'Model minus transistors (dB)',
                    'Written'], rows)
    return lines


def main():
    commit = git('rev-parse', '--short', 'HEAD')
    state = 'clean' if not git('status', '--porcelain') else 'with uncommitted changes'
    today = datetime.now(timezone.utc).strftime('%Y-%m-%d')
    lines = ['.. generated by doc/long_runs.py from the outputs under build/long; edit the generator, not this file',
             '', 'Long runs', '=========', '']
    lines += paragraph(
        'Runs too long for CI, made by ``make long`` (``make laws``, ``make levels``, ``make calsweep``, ``make edges``, then '
        'this page) and recorded here with their failures. No row of the sign-off reads them. This page was '
        f'generated on {today} at commit {commit}, tree {state}, from the run folders named below; each table '
        'says when its outputs were written. The resonator is the drawn core, extracted (capacitance only, '
        'parallel fingers joined, ``make extract``), among the schematics of the other blocks, as '
        'signoff/nitro_notch.toml configures it.')
    lines += laws_section() + levels_section() + calsweep_section() + edges_section()
    OUT.write_text('\n'.join(lines).rstrip() + '\n')
    print(f'written: {plain(OUT)}')


if __name__ == '__main__':
    main()
