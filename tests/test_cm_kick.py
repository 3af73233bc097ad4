import math
import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / 'benches' / 'cm_kick.sp'
RING = 2 * math.pi * 10e6


def control(text=None):
    deck = text or DECK.read_text()
    return deck[deck.index('.control'):deck.index('.endc') + len('.endc')]


def common_mode(kind, amplitude, sign=1):
    """A behavioural source for a common mode kicked at 0.5 us with a known answer."""
    t = '(time-0.5u)'
    on = '(time>0.5u)'
    if kind == 'drifting':
        return f'v = 0.9 + 0.01*time/1u + {sign * amplitude}*{on}*(1-exp(-{t}/0.3u))'
    if kind == 'exp':
        shape = f'(1-exp(-{t}/0.3u))'
    else:
        # second-order step whose second peak is overshoot times the first
        decay = {'half': -RING * math.log(2) / math.pi, 'quarter': -RING * math.log(4) / math.pi,
                 'growing': 2e5}[kind]
        shape = f'(1-exp({decay}*{t})*(cos({RING}*{t})-{decay / RING}*sin({RING}*{t})))'
    return f'v = 0.9 + {sign * amplitude}*{on}*{shape}'


def run(tmp_path, first, second, controls=None):
    deck = tmp_path / 'kick.sp'
    deck.write_text(f'cm_kick measurement on known waveforms\nb1p v1p 0 {first}\nb1n v1n 0 {first}\n'
                    f'b2p v2p 0 {second}\nb2n v2n 0 {second}\n{controls or control()}\n.end\n')
    done = subprocess.run(['ngspice', '-b', deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return done.returncode, {k: float(v) for k, v in re.findall(r'^(\w+) = (\S+)$', done.stdout, re.M)}


def test_ring_ratio_reads_a_known_overshoot(tmp_path):
    status, figures = run(tmp_path, common_mode('half', 0.03), common_mode('exp', 0.035))
    assert status == 0
    assert figures['v1_ring_ratio'] == pytest.approx(0.5, abs=0.01)
    assert figures['v2_ring_ratio'] == pytest.approx(0, abs=1e-3)
    assert figures['v2_settle_us'] == pytest.approx(0.3 * math.log(50), abs=0.01)


@pytest.mark.parametrize('swap', [False, True])
def test_ring_ratio_takes_the_larger_in_both_orders(tmp_path, swap):
    waves = [common_mode('quarter', 0.03), common_mode('half', 0.03, -1)]
    status, figures = run(tmp_path, *(waves[::-1] if swap else waves))
    assert status == 0
    assert figures['ring_ratio'] == pytest.approx(0.5, abs=0.01)
    assert min(figures['v1_ring_ratio'], figures['v2_ring_ratio']) == pytest.approx(0.25, abs=0.01)


@pytest.mark.parametrize('first, second', [
    (common_mode('growing', 0.03), common_mode('exp', 0.035)),
    (common_mode('exp', 0.0005), common_mode('exp', 0.035)),
    (common_mode('exp', 0.03), common_mode('drifting', 0.03)),
])
def test_growing_small_or_drifting_common_mode_fails(tmp_path, first, second):
    status, figures = run(tmp_path, first, second)
    assert status != 0
    assert 'ring_ratio' not in figures


def test_short_transient_fails(tmp_path):
    short = control().replace('tran 0.5n 4u', 'tran 0.5n 3u')
    assert short != control()
    status, _ = run(tmp_path, common_mode('exp', 0.03), common_mode('exp', 0.03), short)
    assert status != 0
