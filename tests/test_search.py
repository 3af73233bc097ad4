import re
from pathlib import Path

import numpy as np
import pytest

from model import search
from model.search import (DEAD, END_STEP, PULLING, QUARTER, TARGET, THRESHOLD, TOP, bank_codes,
                          bank_law, cal_err, calibrate, count, landing_margin, search_windows)

CALIB = Path(__file__).resolve().parent.parent / 'rtl' / 'calib.sv'


def on_target(code_at_target, slope=0.0025):
    """A range-0 law that falls with code and crosses the count target at code_at_target."""
    return lambda rng, code: QUARTER * TARGET / 1024 * (1 + slope * (code_at_target - code) - 0.3 * rng)


def test_count_at_quarter_rate():
    assert count(QUARTER) == 1024
    assert count(QUARTER, phase=1.1) == 1024


def test_count_scales_with_frequency():
    assert count(QUARTER / 2) == 512
    assert abs(count(QUARTER * 1.01) - 1024 * 1.01) <= 1
    assert abs(count(QUARTER * 0.97) - 1024 * 0.97) <= 1


def test_target_lies_between_the_modes():
    # the drawn core's oscillator runs above the converting resonance, so the target sits over 1024
    assert 1024 < TARGET < 1026
    assert TARGET != int(TARGET)


@pytest.mark.parametrize('bad', [0.0, -1e6, float('nan'), float('inf')])
def test_count_rejects_dead_oscillator(bad):
    with pytest.raises(ValueError):
        count(bad)


def test_bank_split():
    assert bank_codes(0) == (0, 0)
    assert bank_codes(1) == (1, 0)
    assert bank_codes(2) == (1, 1)
    assert bank_codes(63) == (32, 31)
    assert bank_codes(126) == (63, 63)
    assert bank_codes(127) == (63, 63)
    with pytest.raises(ValueError):
        bank_codes(128)


def test_search_finds_known_code():
    rng, code, counts = calibrate(on_target(40.3))
    assert (rng, code) == (0, 40)
    assert len(counts) >= 8


def test_search_follows_larger_capacitance_downwards():
    # a law rising with code would be a swapped sign; the search must then run to an end
    rng, code, _ = calibrate(lambda r, c: QUARTER * (1 + 0.0025 * (c - 40.3)))
    assert code in (0, TOP)
    assert code != 40


def test_range_window_picks_range_one_for_a_fast_die():
    law = bank_law(0.78)
    assert count(law(0, THRESHOLD)) > TARGET
    rng, code, counts = calibrate(law)
    assert rng == 1
    assert (0, THRESHOLD) in counts


def test_range_window_keeps_range_zero_for_a_slow_die():
    law = bank_law(1.3)
    assert count(law(0, THRESHOLD)) < TARGET
    assert calibrate(law)[0] == 0


def test_search_ends():
    assert calibrate(lambda r, c: QUARTER * 1.5 * (1 - 0.001 * c))[1:2] == (TOP,)
    assert calibrate(lambda r, c: QUARTER * 0.6 * (1 - 0.005 * c))[1:2] == (0,)


def test_rc_factor_sweep_error():
    # RC from the fast die at -40 C to the slow die at 125 C, with a 0.15% oscillator pulling
    worst_oscillator = worst_converting = 0.0
    narrowest = TOP
    for rc_factor in np.linspace(0.70, 1.42, 1441):
        law = bank_law(rc_factor)
        rng, code, _ = calibrate(law)
        worst_oscillator = max(worst_oscillator, abs(law(rng, code) / QUARTER - 1))
        worst_converting = max(worst_converting, abs(law(rng, code) / (1 + PULLING) / QUARTER - 1))
        narrowest = min(narrowest, landing_margin(code))
    print(f'worst error over RC factor 0.70 to 1.42: oscillator {100 * worst_oscillator:.3f}%, '
          f'converting {100 * worst_converting:.3f}%, narrowest landing {narrowest} steps')
    assert worst_oscillator <= 0.0045
    assert worst_converting <= 0.0045
    assert narrowest >= 4


def test_landing_margin_either_end():
    assert landing_margin(3) == 3
    assert landing_margin(TOP - 3) == 3
    assert landing_margin(10) == 10
    assert landing_margin(TOP - 20) == 20
    with pytest.raises(ValueError):
        landing_margin(127)


def test_windows_run_in_order():
    rng, code, windows = search_windows(on_target(40.3))
    assert (rng, code) == (0, 40)
    assert [window.trial for window in windows] == [THRESHOLD, 64, 32, 48, 40, 44, 42, 41, 40]
    assert [window.rng for window in windows] == [0] * 9
    assert windows[-1].count == count(on_target(40.3)(0, 40))


def test_windows_agree_with_the_counts():
    for law in (on_target(40.3), bank_law(0.78), bank_law(1.3), lambda r, c: QUARTER * 1.5 * (1 - 0.001 * c)):
        rng, code, windows = search_windows(law)
        assert calibrate(law) == (rng, code, {(w.rng, w.trial): w.count for w in windows})


def test_top_trial_is_counted_at_the_top_code():
    rng, code, windows = search_windows(lambda r, c: QUARTER * 1.5 * (1 - 0.001 * c))
    assert code == TOP
    assert len(windows) == 8
    assert (windows[-1].trial, windows[-1].code) == (127, TOP)


def test_code_counted_twice_keeps_its_first_place():
    # the range window's code comes back as the bit-5 trial of range 0
    law = on_target(80.3)
    rng, code, windows = search_windows(law)
    counts = calibrate(law)[2]
    assert [window.trial for window in windows][:3] == [THRESHOLD, 64, THRESHOLD]
    assert list(counts) == list(dict.fromkeys((window.rng, window.trial) for window in windows))
    assert list(counts)[0] == (0, THRESHOLD)
    assert len(counts) < len(windows)


def test_cal_err_flags_a_dead_window():
    rng, code, windows = search_windows(lambda r, c: QUARTER * 0.4995)
    assert windows[-1].count == DEAD - 1
    assert (rng, code) == (0, 1)
    assert cal_err(rng, code, windows)
    rng, code, windows = search_windows(lambda r, c: QUARTER * 0.5005)
    assert windows[-1].count == DEAD
    assert not cal_err(rng, code, windows)


@pytest.mark.parametrize('rc_factor, landing, last, flagged', [
    (1.7068, (0, 0), 1018, False),
    (1.7080, (0, 0), 1017, True),
    (0.6818, (1, TOP), 1031, False),
    (0.6812, (1, TOP), 1032, True),
    (1.0, (1, 17), 1022, False),
])
def test_cal_err_one_step_either_side_of_an_end(rc_factor, landing, last, flagged):
    rng, code, windows = search_windows(bank_law(rc_factor))
    assert (rng, code) == landing
    assert windows[-1].count == last
    assert cal_err(rng, code, windows) == flagged


def test_end_step_is_the_coarsest_end_step():
    law = bank_law(1.0)
    steps = [TARGET * (law(rng, low) / law(rng, low + 1) - 1) for rng in (0, 1) for low in (0, TOP - 1)]
    assert max(steps) == steps[0]
    assert END_STEP < max(steps) < END_STEP + 0.5


def calib_parameters():
    text = CALIB.read_text()
    found = dict(re.findall(r'parameter\s+int\s+(\w+)\s*=\s*(\d+)', text))
    if not found:
        raise ValueError(f'no parameters in {CALIB}')
    return {name: int(value) for name, value in found.items()}


def test_calib_parameters_match_the_model():
    parameters = calib_parameters()
    assert parameters == {'TARGET2': 2 * TARGET, 'THRESHOLD': THRESHOLD, 'TOP': TOP, 'BUILD': search.BUILD,
                          'SETTLE': search.SETTLE, 'WINDOW': search.WINDOW, 'DEAD': DEAD,
                          'END_STEP': END_STEP}
    assert (search.BUILD, search.SETTLE, search.WINDOW) == (1024, 256, 2048)
