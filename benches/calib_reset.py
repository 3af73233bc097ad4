import os
import re
import shutil
import subprocess
from pathlib import Path

from calib_flow import ROOT, flow_variables, make, work_folder

BENCH = ROOT / 'benches' / 'calib_reset_tb.sv'
RTL = ROOT / 'rtl' / 'calib.sv'
SYNTH_MINUTES = 10
RUN_MINUTES = 2


def cell_models():
    if not os.environ.get('PDK_ROOT'):
        raise RuntimeError('PDK_ROOT is not set')
    folder = Path(os.environ['PDK_ROOT']) / 'sky130A' / 'libs.ref' / 'sky130_fd_sc_hd' / 'verilog'
    models = [folder / 'primitives.v', folder / 'sky130_fd_sc_hd.v']
    for model in models:
        if not model.is_file():
            raise RuntimeError(f'cell model missing: {model}')
    return models


def synthesise(work):
    """The stock flow's synthesis alone, in this run's own folder."""
    variables = flow_variables(work, ['RESULTS_DIR'])
    make(work, ['synth'], work / 'synth.log', SYNTH_MINUTES)
    netlist = Path(variables['RESULTS_DIR']) / '1_2_yosys.v'
    if not netlist.is_file():
        raise RuntimeError(f'synthesis left no netlist at {netlist}')
    return netlist


def unknown_outputs(text):
    """Output bits seen unknown after reset settled, from the bench's closing lines."""
    checks = re.search(r'^checks = (\d+)$', text, re.M)
    unknown = re.search(r'^unknown = (\d+)$', text, re.M)
    if not checks or not unknown:
        raise ValueError('simulation did not finish: checks or unknown line missing')
    if int(checks.group(1)) == 0:
        raise ValueError('simulation made no checks')
    return int(unknown.group(1))


def simulate(work, name, sources, defines=()):
    for tool in ('iverilog', 'vvp'):
        if not shutil.which(tool):
            raise RuntimeError(f'{tool} not found')
    program = work / f'{name}.vvp'
    log = work / f'{name}.log'
    compile_command = ['iverilog', '-g2012', *defines, '-s', 'calib_reset_tb', '-o', str(program),
                       str(BENCH), *map(str, sources)]
    compiled = subprocess.run(compile_command, capture_output=True, text=True, timeout=RUN_MINUTES * 60)
    if compiled.returncode != 0:
        raise RuntimeError(f'{name}: compile failed\n{compiled.stdout}{compiled.stderr}')
    ran = subprocess.run(['vvp', '-n', str(program)], capture_output=True, text=True,
                         timeout=RUN_MINUTES * 60, cwd=work)
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise RuntimeError(f'{name}: simulation failed ({ran.returncode}), see {log}')
    return unknown_outputs(ran.stdout)


def main():
    work = work_folder()
    models = cell_models()
    netlist = synthesise(work)

    # unit delay keeps each output unknown for 1 ns after reset; the bench samples long after
    rtl = simulate(work, 'rtl', [RTL])
    gates = simulate(work, 'netlist', [netlist, *models], ['-DFUNCTIONAL', '-DUNIT_DELAY=#1'])

    print(f'unknown_rtl = {rtl}')
    print(f'unknown_netlist = {gates}')
    print(f'unknown_outputs = {rtl + gates}')


if __name__ == '__main__':
    main()
