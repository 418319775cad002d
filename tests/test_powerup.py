import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import powerup  # noqa: E402

US = 1e-6


def ramp(points):
    """Piecewise-linear wave sampled every 1 us from (time_us, volts) corners."""
    times, values = [], []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        for step in range(int(t0), int(t1)):
            times.append(step * US)
            values.append(v0 + (v1 - v0) * (step - t0) / (t1 - t0))
    times.append(points[-1][0] * US)
    values.append(points[-1][1])
    return times, values


def test_rises_counts_each_upward_crossing():
    times, vref = ramp([(0, 0), (30, 0.5), (50, 0.05), (100, 0.6), (200, 0.6)])
    assert powerup.rises(times, vref, 0.6) == 2


def test_rises_once_for_a_clean_start():
    times, vref = ramp([(0, 0), (40, 0.6), (200, 0.6)])
    assert powerup.rises(times, vref, 0.6) == 1


def test_rises_ignores_downward_crossings():
    times, vref = ramp([(0, 0.6), (40, 0.0), (200, 0.0)])
    assert powerup.rises(times, vref, 0.6) == 0


def test_settle_time_from_vbat_ready():
    # VBAT reaches 2.2 V at 10 us; VREF enters the 6 mV band at 60 us
    times, vbat = ramp([(0, 0), (10, 2.2), (20, 3.3), (300, 3.3)])
    _, vref = ramp([(0, 0), (60, 0.6), (300, 0.6)])
    assert powerup.settle_time(times, vbat, vref, 0.6) == pytest.approx(50 * US, abs=1.5 * US)


def test_settle_time_counts_the_last_exit():
    # in the band at 40 us, out again at 100 us (a dip), back for good at 150 us
    times, vbat = ramp([(0, 2.2), (300, 2.2)])
    _, vref = ramp([(0, 0), (40, 0.6), (100, 0.6), (120, 0.3), (150, 0.6), (300, 0.6)])
    settle = powerup.settle_time(times, vbat, vref, 0.6)
    assert 145 * US < settle <= 151 * US


def test_settle_time_zero_when_already_there():
    times, vbat = ramp([(0, 0), (10, 2.2), (300, 2.2)])
    _, vref = ramp([(0, 0.6), (300, 0.6)])
    assert powerup.settle_time(times, vbat, vref, 0.6) == 0.0


def test_settle_time_unsettled_exceeds_the_run():
    times, vbat = ramp([(0, 0), (10, 2.2), (300, 2.2)])
    _, vref = ramp([(0, 0), (300, 0.5)])
    assert powerup.settle_time(times, vbat, vref, 0.6) > 290 * US


def test_settle_time_band_is_both_sides():
    times, vbat = ramp([(0, 2.2), (300, 2.2)])
    for sign in (+1, -1):
        _, vref = ramp([(0, 0.6 + sign * 0.007), (300, 0.6 + sign * 0.007)])
        assert powerup.settle_time(times, vbat, vref, 0.6) > 300 * US
        _, vref = ramp([(0, 0.6 + sign * 0.005), (300, 0.6 + sign * 0.005)])
        assert powerup.settle_time(times, vbat, vref, 0.6) == 0.0


def test_settle_time_vbat_never_ready_fails():
    times, vbat = ramp([(0, 0), (300, 2.0)])
    _, vref = ramp([(0, 0.6), (300, 0.6)])
    with pytest.raises(powerup.PowerupError):
        powerup.settle_time(times, vbat, vref, 0.6)


@pytest.mark.parametrize("order", [("vref", "vbe", "vptat"), ("vptat", "vbe", "vref")])
def test_peak_picks_the_highest_node_in_any_order(order):
    times, high = ramp([(0, 0), (10, 3.4), (20, 0.6), (100, 0.6)])
    _, low = ramp([(0, 0), (100, 0.7)])
    waves = {order[0]: high, order[1]: low, order[2]: low}
    assert powerup.peak(waves, order) == (pytest.approx(3.4), order[0])
    waves = {order[0]: low, order[1]: low, order[2]: high}
    assert powerup.peak(waves, order) == (pytest.approx(3.4), order[2])


def test_figures_of_one_run():
    times, vbat = ramp([(0, 0), (10, 2.2), (300, 2.2)])
    _, vref = ramp([(0, 0), (30, 0.5), (50, 0.05), (100, 0.6), (300, 0.6)])
    _, vbe = ramp([(0, 0), (100, 0.64), (300, 0.64)])
    found, node = powerup.figures({"vbat": vbat, "vref": vref, "vbe": vbe, "vptat": vbe}, times, 0.6)
    found = dict(found)
    assert found["rises"] == 2
    assert found["settle_us"] == pytest.approx(90, abs=1.5)
    assert found["peak_v"] == pytest.approx(0.64)
    assert node in ("vbe", "vptat")


@pytest.mark.parametrize("change", ["missing", "short", "nan", "backwards", "length"])
def test_garbled_input_fails(change):
    times, vbat = ramp([(0, 0), (10, 2.2), (300, 2.2)])
    _, vref = ramp([(0, 0), (100, 0.6), (300, 0.6)])
    waves = {"vbat": vbat, "vref": vref, "vbe": list(vref), "vptat": list(vref)}
    if change == "missing":
        del waves["vptat"]
    elif change == "short":
        times, waves = times[:1], {k: v[:1] for k, v in waves.items()}
    elif change == "nan":
        waves["vref"][5] = math.nan
    elif change == "backwards":
        times = list(times)
        times[3], times[4] = times[4], times[3]
    elif change == "length":
        waves["vbat"] = vbat[:-1]
    with pytest.raises(powerup.PowerupError):
        powerup.figures(waves, times, 0.6)


def test_running_value_must_be_positive():
    times, vref = ramp([(0, 0), (100, 0.6)])
    with pytest.raises(powerup.PowerupError):
        powerup.rises(times, vref, 0.0)
