import numpy as np
import pytest

from model.search import FS, TARGET, TOP, bank_codes, calibrate, count, landing_margin

QUARTER = FS / 4


def bank_law(rc_factor, placement=1.01, pulling=0.965):
    """Resonance of two integrators whose banks hold 0.75 C0 plus n C0/126, RC scaled by rc_factor."""
    def law(code):
        bank1, bank2 = bank_codes(code)
        c1 = 0.75 + bank1 / 126
        c2 = 0.75 + bank2 / 126
        return QUARTER * pulling / (placement * rc_factor * np.sqrt(c1 * c2))
    return law


def test_count_at_quarter_rate_is_target():
    assert count(QUARTER) == TARGET
    assert count(QUARTER, phase=1.1) == TARGET


def test_count_scales_with_frequency():
    assert count(QUARTER / 2) == TARGET // 2
    assert abs(count(QUARTER * 1.01) - TARGET * 1.01) <= 1
    assert abs(count(QUARTER * 0.97) - TARGET * 0.97) <= 1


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
    # falls 0.25% a step and crosses fs/4 at 40.3: code 40 is the nearer
    def law(code):
        return QUARTER * (1 + 0.0025 * (40.3 - code))
    code, counts = calibrate(law)
    assert code == 40
    assert len(counts) >= 7


def test_search_follows_larger_capacitance_downwards():
    # a law rising with code would be a swapped sign; the search must then run to an end
    code, _ = calibrate(lambda c: QUARTER * (1 + 0.0025 * (c - 40.3)))
    assert code in (0, TOP)
    assert code != 40


def test_search_ends():
    assert calibrate(lambda c: QUARTER * 1.5 * (1 - 0.001 * c))[0] == TOP
    assert calibrate(lambda c: QUARTER * 0.6 * (1 - 0.005 * c))[0] == 0


def test_rc_factor_sweep_error():
    worst = 0.0
    for rc_factor in np.linspace(0.78, 1.27, 981):
        law = bank_law(rc_factor)
        code, _ = calibrate(law)
        worst = max(worst, abs(law(code) / QUARTER - 1))
    print(f'worst resonance error over RC factor 0.78 to 1.27: {100 * worst:.3f}%')
    assert worst <= 0.0045


def test_landing_margin_either_end():
    assert landing_margin(3) == 3
    assert landing_margin(TOP - 3) == 3
    assert landing_margin(10) == 10
    assert landing_margin(TOP - 20) == 20
    with pytest.raises(ValueError):
        landing_margin(127)
