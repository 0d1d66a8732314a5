"""Driver waveform scaling"""

import numpy as np
import pytest

from gucap import deck, kit


@pytest.fixture(scope="module")
def waveform():
    return kit.header("R").waveform


def row(waveform, slew):
    return np.array(waveform.times[waveform.slews.index(slew)], float)


@pytest.mark.parametrize("slew, low, high", [(30.0, 20.0, 40.0), (7.5, 5.0, 10.0), (240.0, 160.0, 320.0), (200.0, 160.0, 320.0)])
def test_times_between_index_points(waveform, slew, low, high):
    share = (slew - low) / (high - low)
    expected = (1 - share) * row(waveform, low) + share * row(waveform, high)
    times = deck.waveform_times(waveform, slew)
    print(f"slew {slew:g} ps: last time {times[-1]:.6g} ps between rows {low:g} and {high:g} ps")
    assert np.allclose(times, expected, rtol=0, atol=1e-12)

    # scale the first row
    assert np.allclose(times, row(waveform, waveform.slews[0]) * slew / waveform.slews[0], rtol=0, atol=1e-9)


def test_times_on_index_points(waveform):
    for slew in waveform.slews:
        assert np.array_equal(deck.waveform_times(waveform, slew), row(waveform, slew))


@pytest.mark.parametrize("slew", [4.999, 320.001, 0.0, -10.0])
def test_slew_outside_index_fails(waveform, slew):
    with pytest.raises(deck.DeckError, match="outside the driver waveform's index"):
        deck.waveform_times(waveform, slew)


def crossing(points, level, rising):
    times = np.array([time for time, _ in points])
    levels = np.array([volts for _, volts in points])
    if not rising:
        times, levels = times[::-1], levels[::-1]
    return float(np.interp(level, levels, times))


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
@pytest.mark.parametrize("slew", [5.0, 30.0, 240.0, 320.0])
def test_edge_crossings_one_slew_apart(waveform, slew, rising):
    vdd, start = 0.7, 100.0
    points = deck.edge_points(waveform, slew, start, vdd, rising)
    assert points[0] == (start, 0.0 if rising else vdd)
    assert points[-1][1] == pytest.approx(vdd if rising else 0.0)
    low, high = crossing(points, 0.1 * vdd, rising), crossing(points, 0.9 * vdd, rising)
    apart = high - low if rising else low - high
    print(f"{'rise' if rising else 'fall'} at {slew:g} ps: 10% and 90% crossings {apart:.9g} ps apart")
    assert apart == pytest.approx(slew, abs=1e-9)
