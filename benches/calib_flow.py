import os
import re
import resource
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / 'flow' / 'calib'
CORNERS = ('slow', 'fast')
FLOW_MINUTES = 25
CORNER_MINUTES = 5


def work_folder():
    return Path(os.environ.get('SIGNOFF_DIR', '.')).resolve()


def makefile():
    for name in ('FLOW_HOME', 'PDK_ROOT'):
        if not os.environ.get(name):
            raise RuntimeError(f'{name} is not set')
    path = Path(os.environ['FLOW_HOME']) / 'Makefile'
    if not path.is_file():
        raise RuntimeError(f'no flow Makefile at {path}')
    return path


def make(work, targets, log, minutes):
    """Run the stock flow's Makefile on calib's config, every output under work."""
    command = ['make', '-f', str(makefile()), f'DESIGN_CONFIG={FLOW / "config.mk"}',
               f'WORK_HOME={work / "flow"}', *targets]
    with open(log, 'w') as output:
        process = subprocess.Popen(command, cwd=work, stdout=output, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            # make's own children (yosys, openroad) go with it
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise RuntimeError(f'make {" ".join(targets)} timed out after {minutes} min, see {log}')
    if code != 0:
        raise RuntimeError(f'make {" ".join(targets)} failed ({code}), see {log}')


def flow_variables(work, names):
    log = work / 'variables.log'
    make(work, [f'print-{name}' for name in names], log, 1)
    return parse_variables(log.read_text(), names)


def parse_variables(text, names):
    found = dict(re.findall(r'^(\w+): (.*)$', text, re.M))
    missing = [name for name in names if not found.get(name, '').strip()]
    if missing:
        raise RuntimeError(f'flow variables not printed: {", ".join(missing)}')
    return {name: found[name].strip() for name in names}


def route_violations(log_text, report_text):
    """Violations left by detailed routing: the router's last count, which the DRC report must match."""
    counts = re.findall(r'\[INFO DRT-0199\]\s+Number of violations = (\d+)\.', log_text)
    if not counts:
        raise ValueError('route log has no final violation count (DRT-0199)')
    if 'Complete detail routing' not in log_text:
        raise ValueError('route log does not show detailed routing completed')
    listed = len(re.findall(r'^\s*violation type:', report_text, re.M))
    if listed != int(counts[-1]):
        raise ValueError(f'route log counts {counts[-1]} violations, DRC report lists {listed}')
    return listed


def worst_slack(text, kind):
    values = re.findall(rf'^worst slack {kind} (\S+)\s*$', text, re.M)
    if len(values) != 1:
        raise ValueError(f'expected one "worst slack {kind}" line, found {len(values)}')
    try:
        value = float(values[0])
    except ValueError:
        raise ValueError(f'unparsed worst slack {kind}: {values[0]}')
    if abs(value) > 1e10:
        raise ValueError(f'worst slack {kind} is {values[0]}: no constrained path')
    return value


def setup_problems(text):
    match = re.search(r'^check_setup begin\n(.*?)^check_setup end$', text, re.M | re.S)
    if not match:
        raise ValueError('check_setup section missing')
    return match.group(1).strip()


def number(text, name):
    match = re.search(rf'^{name} (\S+)\s*$', text, re.M)
    if not match:
        raise ValueError(f'{name} missing')
    return float(match.group(1))


def corner_timing(text):
    """Worst setup and hold slack, cells and core area from one corner's session."""
    if re.search(r'^(Error|\[ERROR)', text, re.M):
        raise ValueError('timing session reported an error')
    problems = setup_problems(text)
    if problems:
        raise ValueError(f'constraints incomplete: {problems}')
    return {'setup': worst_slack(text, 'max'), 'hold': worst_slack(text, 'min'),
            'cells': int(number(text, 'cells')), 'area': number(text, 'core_area_um2')}


def run_corner(work, variables, corner):
    log = work / f'timing_{corner}.log'
    results = Path(variables['RESULTS_DIR'])
    liberty, = variables[f'{corner.upper()}_LIB_FILES'].split()
    environment = dict(os.environ, CALIB_LIBERTY=liberty, CALIB_ODB=str(results / '6_final.odb'),
                       CALIB_SPEF=str(results / '6_final.spef'), CALIB_SDC=str(FLOW / 'constraint.sdc'))
    with open(log, 'w') as output:
        done = subprocess.run(['openroad', '-no_init', '-exit', str(FLOW / 'corner.tcl')], cwd=work,
                              env=environment, stdout=output, stderr=subprocess.STDOUT,
                              timeout=CORNER_MINUTES * 60)
    if done.returncode != 0:
        raise RuntimeError(f'timing at {corner} failed ({done.returncode}), see {log}')
    return corner_timing(log.read_text())


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def main():
    work = work_folder()
    failures = []

    names = ['RESULTS_DIR', 'LOG_DIR', 'REPORTS_DIR', 'SLOW_LIB_FILES', 'FAST_LIB_FILES']
    variables = flow_variables(work, names)
    start, before = time.monotonic(), cpu_seconds()
    make(work, ['finish'], work / 'flow.log', FLOW_MINUTES)
    print(f'flow_wall_min = {(time.monotonic() - start) / 60:.2f}')
    print(f'flow_cpu_min = {(cpu_seconds() - before) / 60:.2f}')

    try:
        route_log = Path(variables['LOG_DIR']) / '5_2_route.log'
        report = Path(variables['REPORTS_DIR']) / '5_route_drc.rpt'
        print(f'route_violations = {route_violations(route_log.read_text(), report.read_text())}')
    except (OSError, ValueError) as error:
        failures.append(f'route: {error}')

    for corner in CORNERS:
        try:
            timing = run_corner(work, variables, corner)
        except (OSError, ValueError, RuntimeError, subprocess.TimeoutExpired) as error:
            failures.append(f'{corner}: {error}')
            continue
        print(f'setup_slack_{corner}_ns = {timing["setup"]:.4f}')
        print(f'hold_slack_{corner}_ns = {timing["hold"]:.4f}')
        if corner == 'slow':
            print(f'cells = {timing["cells"]}')
            print(f'area_um2 = {timing["area"]:.1f}')

    for failure in failures:
        print(failure, file=sys.stderr)
    sys.exit(1 if failures else 0)


if __name__ == '__main__':
    main()
