import numpy as np
import pytest

from jeqcrit.measure import MeasureError, cross, cross_cubic, edge, integral

VDD = 1.8
PS = 1e-12


def ramp(start, stop, rising):
    time = np.linspace(0, 1000 * PS, 1001)
    share = np.clip((time - start) / (stop - start), 0, 1)
    return time, VDD * (share if rising else 1 - share)


def glitch():
    time = np.array([0, 100, 200, 300, 400, 500, 600, 700]) * PS
    wave = np.array([0, 0, VDD, VDD, 0, 0, VDD, VDD])
    return time, wave


def piecewise(rising):
    time = np.array([0, 100, 200, 300, 500, 1000]) * PS
    wave = np.array([0, 0, 1.0, 1.5, 1.8, 1.8])
    return time, (wave if rising else VDD - wave)


def test_ramp_crossings():
    time, wave = ramp(100 * PS, 300 * PS, rising=True)
    assert cross(time, wave, 0.9, rising=True) == pytest.approx(200 * PS)

    time, wave = ramp(100 * PS, 300 * PS, rising=False)
    assert cross(time, wave, 0.9, rising=False) == pytest.approx(200 * PS)


def test_glitch_first_and_last():
    time, wave = glitch()

    assert cross(time, wave, 0.9, rising=True, which="first") == pytest.approx(150 * PS)
    assert cross(time, wave, 0.9, rising=True, which="last") == pytest.approx(550 * PS)
    assert cross(time, wave, 0.9, rising=False) == pytest.approx(350 * PS)
    assert cross(time, wave, 0.9, rising=True, after=200 * PS) == pytest.approx(550 * PS)


def test_ramp_delay():
    # input mid at 150 ps, output mid at 280 ps
    time, wave_in = ramp(100 * PS, 200 * PS, rising=True)
    time, wave_out = ramp(180 * PS, 380 * PS, rising=False)

    delay = cross(time, wave_out, VDD / 2, rising=False) - cross(time, wave_in, VDD / 2, rising=True)
    assert delay == pytest.approx(130 * PS)


def test_edge_rising():
    time, wave = piecewise(rising=True)
    result = edge(time, wave, VDD, rising=True)

    # 20 % at 136 ps, 50 % at 190 ps, 80 % at 288 ps, 90 % at 380 ps
    assert result["mid"] == pytest.approx(190 * PS)
    assert result["slew"] == pytest.approx(152 * PS)
    assert result["window_start"] == pytest.approx(136 * PS)
    assert result["window"] == pytest.approx(244 * PS)


def test_edge_falling():
    time, wave = piecewise(rising=False)
    result = edge(time, wave, VDD, rising=False)

    # 80 % at 136 ps, 50 % at 190 ps, 20 % at 288 ps, 10 % at 380 ps
    assert result["mid"] == pytest.approx(190 * PS)
    assert result["slew"] == pytest.approx(152 * PS)
    assert result["window_start"] == pytest.approx(136 * PS)
    assert result["window"] == pytest.approx(244 * PS)


def test_edge_last_of_glitch():
    time, wave = glitch()
    assert edge(time, wave, VDD, rising=True, which="last")["mid"] == pytest.approx(550 * PS)


def test_no_crossing():
    time = np.linspace(0, 1000 * PS, 101)
    flat = np.zeros_like(time)

    with pytest.raises(MeasureError):
        cross(time, flat, 0.9, rising=True)
    with pytest.raises(MeasureError):
        edge(time, flat, VDD, rising=True)

    time, wave = ramp(100 * PS, 300 * PS, rising=True)
    with pytest.raises(MeasureError):
        cross(time, wave, 0.9, rising=False)


def nan_wave():
    time, wave = ramp(100 * PS, 300 * PS, rising=True)
    wave[500] = np.nan
    return time, wave


def nan_time():
    time, wave = ramp(100 * PS, 300 * PS, rising=True)
    time[500] = np.nan
    return time, wave


def unequal():
    time, wave = ramp(100 * PS, 300 * PS, rising=True)
    return time, wave[:-1]


def single():
    return np.array([0.0]), np.array([0.0])


@pytest.mark.parametrize("garbled", [
    nan_wave,
    unequal,
    single,
    nan_time,
])
def test_garbled_cross(garbled):
    time, wave = garbled()
    with pytest.raises(MeasureError):
        cross(time, wave, 0.9, rising=True)


@pytest.mark.parametrize("garbled", [
    single,
    nan_wave,
    unequal,
])
def test_garbled_integral(garbled):
    time, wave = garbled()
    with pytest.raises(MeasureError):
        integral(time, wave)


def test_integral_double_exponential():
    current = 1e-3
    time = np.arange(4001) * 0.5 * PS
    wave = current * (np.exp(-time / (50 * PS)) - np.exp(-time / (5 * PS)))

    # charge is I0 * (50 ps - 5 ps)
    assert integral(time, wave) == pytest.approx(current * 45 * PS, rel=0.01)


def test_cubic_crossing_beats_a_straight_line_on_coarse_steps():
    # an RC edge from 40 ps with a 30 ps time constant, sampled every 7 ps
    time = np.arange(0.0, 300e-12, 7e-12)
    true = 40e-12 + 30e-12 * np.log(2)
    wave = np.where(time > 40e-12, 1.8 * (1 - np.exp(-(time - 40e-12) / 30e-12)), 0.0)

    linear = cross(time, wave, 0.9, rising=True)
    cubic = cross_cubic(time, wave, 0.9, rising=True)

    assert abs(cubic - true) < 0.1 * abs(linear - true)
    assert abs(cubic - true) < 0.02e-12


def test_cubic_crossing_takes_the_last_of_a_glitch():
    time = np.linspace(0.0, 300e-12, 301)
    wave = np.interp(time, [0, 50e-12, 100e-12, 150e-12, 200e-12, 300e-12], [0, 1.8, 1.8, 0.2, 1.8, 1.8])

    assert cross_cubic(time, wave, 0.9, rising=True, which="last") == pytest.approx(
        150e-12 + 0.7 / 1.6 * 50e-12, abs=1e-15)


def test_cubic_crossing_without_a_crossing_fails():
    time = np.linspace(0.0, 1e-9, 50)

    with pytest.raises(MeasureError):
        cross_cubic(time, np.zeros(50), 0.9, rising=True)
