import os
import subprocess
import warnings
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FATAL = ('error', 'simulation interrupted', 'aborted', 'no such vector', 'doanalyses', 'singular matrix',
         'timestep too small', 'could not find')
SPICEINIT = 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n'


class SimulationError(RuntimeError):
    pass


class Corner:
    """The run's corner as signoff hands it to a command bench."""

    def __init__(self, environ=os.environ):
        try:
            self.name = environ['SIGNOFF_CORNER']
            self.header = environ['SIGNOFF_HEADER']
            self.netlist = environ['SIGNOFF_NETLIST']
            self.folder = Path(environ['SIGNOFF_DIR'])
            self.vdd = float(environ['SIGNOFF_VDD'])
            self.vddd = float(environ.get('SIGNOFF_VDDD', environ['SIGNOFF_VDD']))
        except KeyError as missing:
            raise SimulationError(f'not run by signoff: {missing} is not set') from None
        except ValueError as bad:
            raise SimulationError(f'corner supply is not a number: {bad}') from None


def check_log(text):
    for line in text.splitlines():
        low = line.lower()
        if low.startswith('warning') or 'no error' in low:
            continue
        if any(word in low for word in FATAL):
            raise SimulationError(f'ngspice: {line.strip()}')


def run(deck_text, folder, name, timeout=1800):
    """Runs one ngspice deck in folder and returns its log; any failure raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / '.spiceinit').write_text(SPICEINIT)
    deck = folder / f'{name}.sp'
    deck.write_text(deck_text)
    try:
        done = subprocess.run(['ngspice', '-b', deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f'{name}: ngspice did not finish in {timeout} s') from None
    log = done.stdout + done.stderr
    (folder / f'{name}.log').write_text(log)
    if done.returncode != 0:
        raise SimulationError(f'{name}: ngspice exit {done.returncode}, see {folder / (name + ".log")}')
    check_log(log)
    return log


def deck(title, corner, body, control, includes=()):
    lines = [title, f'.include "{corner.header}"', f'.include "{corner.netlist}"']
    lines += [f'.include "{ROOT / path}"' for path in includes]
    lines += [body.strip(), '.control', 'set num_threads=1', control.strip(), '.endc', '.end', '']
    return '\n'.join(lines)


def read_columns(path, columns=2):
    """Numbers written by ngspice's wrdata: time and value pairs."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter('error')
            data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError, UserWarning) as fault:
        raise ValueError(f'{path}: {fault}') from None
    if data.shape[0] < 3 or data.shape[1] < columns:
        raise ValueError(f'{path}: {data.shape[0]} rows of {data.shape[1]} columns')
    return data
