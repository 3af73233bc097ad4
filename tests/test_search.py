import numpy as np
import pytest

from model.search import FS, TARGET, THRESHOLD, TOP, bank_codes, calibrate, count, landing_margin

QUARTER = FS / 4


PULLING = 0.0015


def bank_law(rc_factor, placement=1.062, pulling=PULLING):
    """Oscillator of two integrators whose halves hold 65 units, 40 more in range 1, and the bank's
    bits, in units of C0/126, with 5 units of the drawn core's wiring and RC scaled by rc_factor
    (placement and wiring fit the extracted core's resonance at both ends of range 1 at tt)."""
    def law(rng, code):
        bank1, bank2 = bank_codes(code)
        c1 = (65 + 5 + 40 * rng + bank1) / 126
        c2 = (65 + 5 + 40 * rng + bank2) / 126
        return QUARTER * (1 + pulling) / (placement * rc_factor * np.sqrt(c1 * c2))
    return law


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
