# ==============================================================================
# test_waveform.py    known answers for crossings and settling
# ==============================================================================

import numpy as np
import pytest

from measure.waveform import crossings, first_crossing, integral, settle_time, value_at, window_max

TIME = np.linspace(0, 10, 1001)
RAMP = np.clip(TIME - 2, 0, 3)          # 0 until 2, rises to 3 at 5


def test_rising_crossing_interpolates():
    assert crossings(TIME, RAMP, 1.5, "rise") == pytest.approx([3.5])
    assert crossings(TIME, RAMP, 1.5, "fall").size == 0


def test_falling_crossing_is_not_a_rising_one():
    falling = 3 - RAMP
    assert first_crossing(TIME, falling, 1.0, "fall", 0) == pytest.approx(4.0)
    assert first_crossing(TIME, falling, 1.0, "rise", 0) is None
    with pytest.raises(ValueError):
        crossings(TIME, falling, 1.0, "up")


def test_first_crossing_respects_window():
    square = ((TIME % 4) < 2).astype(float)
    assert first_crossing(TIME, square, 0.5, "rise", 3.0) == pytest.approx(3.995, abs=0.01)
    assert first_crossing(TIME, square, 0.5, "rise", 3.0, 3.9) is None


def test_settle_time_is_last_exit_of_band():
    # overshoot above the band, then back inside at 6.0
    value = np.interp(TIME, [0, 2, 4, 6, 10], [0, 3.3, 3.6, 3.3, 3.3])
    assert settle_time(TIME, value, 2.97, 3.4, 1.0, 9.0) == pytest.approx(5.333, abs=1e-3)
    assert settle_time(TIME, value, 2.97, np.inf, 1.0, 9.0) == pytest.approx(1.8, abs=1e-3)


def test_settle_time_never_left_and_never_reached():
    flat = np.full_like(TIME, 3.3)
    assert settle_time(TIME, flat, 2.97, np.inf, 1.0, 9.0) == 1.0
    assert settle_time(TIME, RAMP, 2.97, np.inf, 0.0, 4.0) is None
    with pytest.raises(ValueError):
        settle_time(TIME, RAMP, 0, 1, 5.0, 11.0)


def test_value_and_window_max():
    assert value_at(TIME, RAMP, 3.25) == pytest.approx(1.25)
    with pytest.raises(ValueError):
        value_at(TIME, RAMP, 12)
    assert window_max(TIME, RAMP, 0, 3.5) == pytest.approx(1.5)


def test_integral_of_a_pulse():
    pulse = ((TIME >= 1) & (TIME < 3)).astype(float) * 2.0
    assert integral(TIME, pulse, 0, 10) == pytest.approx(4.0, abs=0.02)
    assert integral(TIME, pulse, 2, 10) == pytest.approx(2.0, abs=0.02)
