import math
from pathlib import Path

import numpy as np
import pytest

from hyalo.measure import (MeasurementError, amplitude, count_edges, crossings, first_time_above, frequency, phasor,
                           print_figure, read_wrdata, worst)

CASES = Path(__file__).parent / "cases"
STEP = 5e-12
F_LO = 2.14e9


def sine(frequency_hz, peak, stop, offset=0.0, noise=0.0, seed=1):
    time = np.arange(0.0, stop, STEP)
    wave = offset + peak * np.sin(2 * np.pi * frequency_hz * time)
    wave += noise * np.random.default_rng(seed).standard_normal(len(time))
    return time, wave


def square(period, high_fraction, stop, phase=0.0, transition=50e-12, low=0.0, high=1.2):
    """Trapezoid wave whose rising edges are centred on phase + k * period."""
    starts = phase + period * np.arange(-1, int(stop / period) + 2)
    corners, levels = [], []
    for start in starts:
        fall = start + high_fraction * period
        corners += [start - transition / 2, start + transition / 2, fall - transition / 2, fall + transition / 2]
        levels += [low, high, high, low]
    time = np.arange(0.0, stop, STEP)
    return time, np.interp(time, corners, levels)


def write_wrdata(path, columns, names=None):
    """Write columns the way ngspice's wrdata does."""
    lines = []
    if names:
        lines.append(" " + " ".join(f"{name:<15}" for name in names) + " ")
    for row in zip(*columns):
        lines.append("".join(f" {value: .8e}" for value in row) + " ")
    path.write_text("\n".join(lines) + "\n")
    return path


# reading ngspice output

def test_real_pairs_with_names():
    data = read_wrdata(CASES / "rc_pairs_names.txt")
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["time"][-1] == pytest.approx(2e-9)
    assert data["v(a)"][-1] == pytest.approx(1.0)
    # ramp of 1 ns into an RC of 1 ns, then held for 1 ns
    assert data["v(b)"][-1] == pytest.approx(1 - (1 - math.exp(-1)) * math.exp(-1), abs=1e-3)


def test_real_single_scale_plain():
    pairs = read_wrdata(CASES / "rc_pairs_names.txt", ["v(a)", "v(b)"])
    single = read_wrdata(CASES / "rc_single_plain.txt", ["v(a)", "v(b)"])
    for name in ("time", "v(a)", "v(b)"):
        assert np.array_equal(single[name], pairs[name])


@pytest.mark.parametrize("layout", ["pairs", "single"])
@pytest.mark.parametrize("with_names", [True, False])
def test_layouts(tmp_path, layout, with_names):
    time = np.linspace(0, 1e-9, 11)
    first, second = np.sin(time * 1e9), -time * 1e9
    if layout == "pairs":
        columns, header = [time, first, time, second], ["time", "v(out)", "time", "v(in)"]
    else:
        columns, header = [time, first, second], ["time", "v(out)", "v(in)"]
    path = write_wrdata(tmp_path / "out.txt", columns, header if with_names else None)
    data = read_wrdata(path, ["v(out)", "v(in)"])
    assert np.allclose(data["time"], time)
    assert np.allclose(data["v(out)"], first)
    assert np.allclose(data["v(in)"], second)
    if with_names:
        assert list(read_wrdata(path)) == ["time", "v(out)", "v(in)"]


def test_single_vector(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    path = write_wrdata(tmp_path / "out.txt", [time, 2 * time])
    assert np.allclose(read_wrdata(path, ["v(x)"])["v(x)"], 2 * time)


# broken files

def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="missing.txt"):
        read_wrdata(tmp_path / "missing.txt", ["v(a)"])


@pytest.mark.parametrize("text", ["", "\n  \n", " time  v(a) \n"])
def test_empty_file(tmp_path, text):
    path = tmp_path / "empty.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match="empty.txt"):
        read_wrdata(path, ["v(a)"])


@pytest.mark.parametrize("bad_row, message", [
    (" 2.0e-12  oops  2.0e-12  1.0 ", "not numeric"),
    (" 2.0e-12  0.5  2.0e-12 ", "columns"),
    (" 2.0e-12  nan  2.0e-12  1.0 ", "NaN"),
    (" 0.5e-12  0.5  0.5e-12  1.0 ", "backwards"),
])
def test_garbled_rows(tmp_path, bad_row, message):
    path = tmp_path / "garbled.txt"
    path.write_text(" 0.0 0.0 0.0 0.0 \n 1.0e-12 0.1 1.0e-12 0.2 \n" + bad_row + "\n 3.0e-12 0.3 3.0e-12 0.4 \n")
    with pytest.raises(MeasurementError, match=message) as caught:
        read_wrdata(path, ["v(a)", "v(b)"])
    assert "garbled.txt" in str(caught.value)


def test_column_count_mismatch(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    path = write_wrdata(tmp_path / "out.txt", [time, time, time, time, time])
    with pytest.raises(MeasurementError, match="do not fit"):
        read_wrdata(path, ["v(a)", "v(b)"])


def test_pairs_with_differing_scales(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    path = write_wrdata(tmp_path / "out.txt", [time, time, 2 * time, time])
    with pytest.raises(MeasurementError, match="scale column"):
        read_wrdata(path, ["v(a)", "v(b)"])


def test_names_differ_from_name_line(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    path = write_wrdata(tmp_path / "out.txt", [time, time, time], ["time", "v(a)", "v(b)"])
    with pytest.raises(MeasurementError, match="expected"):
        read_wrdata(path, ["v(a)", "v(c)"])


def test_no_names_anywhere(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    path = write_wrdata(tmp_path / "out.txt", [time, time, time])
    with pytest.raises(MeasurementError, match="name the columns"):
        read_wrdata(path)


# crossings

def test_edges_of_skewed_square():
    period = 1e-9
    time, wave = square(period, 0.25, 10e-9, phase=0.2e-9)
    rising = crossings(time, wave, 0.6, "rising")
    falling = crossings(time, wave, 0.6, "falling")
    assert np.allclose(rising, 0.2e-9 + period * np.arange(10), atol=1e-13)
    assert np.allclose(falling, 0.45e-9 + period * np.arange(10), atol=1e-13)


def test_interpolated_crossing():
    assert crossings([0.0, 1.0, 2.0], [-1.0, 1.0, 3.0], 0.0) == pytest.approx([0.5])
    assert crossings([0.0, 1.0, 2.0], [-1.0, 1.0, 3.0], 2.0) == pytest.approx([1.5])
    assert len(crossings([0.0, 1.0, 2.0], [-1.0, 1.0, 3.0], 0.0, "falling")) == 0


def test_bad_edge_name():
    with pytest.raises(ValueError):
        crossings([0.0, 1.0], [0.0, 1.0], 0.0, "both")


# frequency and amplitude

def test_frequency_of_noisy_sine():
    time, wave = sine(F_LO, 0.6, 40e-9, noise=2e-3)
    assert frequency(time, wave, 2e-9, 38e-9) == pytest.approx(F_LO, rel=1e-4)


def test_frequency_at_offset_level():
    time, wave = sine(F_LO, 0.6, 20e-9, offset=1.2, noise=2e-3)
    assert frequency(time, wave, 1e-9, 19e-9, level=1.2) == pytest.approx(F_LO, rel=1e-4)


def test_frequency_level_outside_swing():
    time, wave = sine(F_LO, 0.6, 20e-9, offset=1.2)
    with pytest.raises(MeasurementError, match="periods"):
        frequency(time, wave, 1e-9, 19e-9, level=-1.2)


def test_frequency_needs_four_periods():
    time, wave = sine(F_LO, 0.6, 20e-9)
    with pytest.raises(MeasurementError, match="periods"):
        frequency(time, wave, 1e-9, 1e-9 + 3.5 / F_LO)


def test_frequency_on_truncated_waveform():
    time, wave = sine(F_LO, 0.6, 20e-9)
    with pytest.raises(MeasurementError, match="outside the data"):
        frequency(time, wave, 10e-9, 30e-9)


def test_amplitude_of_noisy_sine():
    time, wave = sine(F_LO, 0.6, 20e-9, noise=2e-3)
    assert amplitude(time, wave, 1e-9, 19e-9) == pytest.approx(0.6, rel=0.02)


def test_amplitude_with_offset_and_inverted():
    time, wave = sine(F_LO, 0.35, 20e-9, offset=1.2)
    assert amplitude(time, wave, 1e-9, 19e-9) == pytest.approx(0.35, rel=0.01)
    assert amplitude(time, 2.4 - wave, 1e-9, 19e-9) == pytest.approx(0.35, rel=0.01)


def test_amplitude_failures():
    time, wave = sine(F_LO, 0.6, 20e-9)
    with pytest.raises(MeasurementError, match="outside the data"):
        amplitude(time, wave, 15e-9, 25e-9)
    with pytest.raises(MeasurementError, match="cycles"):
        amplitude(time, wave, 1e-9, 1e-9 + 2.5 / F_LO)


# edge counts

def test_phasor_of_a_fundamental_and_its_third_harmonic():
    time = np.arange(0.0, 20e-9, STEP)
    wave = 0.45 * np.cos(2 * np.pi * F_LO * time + 0.3) + 0.02 * np.cos(6 * np.pi * F_LO * time - 1.1) + 0.6
    # linear resampling of 5 ps steps reads a 2.14 GHz sine about 0.04 % low
    assert phasor(time, wave, F_LO, 2e-9, 18e-9) == pytest.approx(0.45 * np.exp(0.3j), abs=5e-4)
    assert phasor(time, wave, 3 * F_LO, 2e-9, 18e-9) == pytest.approx(0.02 * np.exp(-1.1j), abs=5e-4)


def test_phasor_needs_four_periods():
    time, wave = sine(F_LO, 0.4, 5e-9)
    with pytest.raises(MeasurementError, match="periods"):
        phasor(time, wave, F_LO, 1e-9, 1e-9 + 3.5 / F_LO)


def test_phasor_on_truncated_waveform():
    time, wave = sine(F_LO, 0.4, 5e-9)
    with pytest.raises(MeasurementError):
        phasor(time, wave, F_LO, 1e-9, 8e-9)


def test_count_edges_in_windows():
    # 307.7 ns is 164.62 periods of 535 MHz, and the edges sit half a period in
    period = 1 / 535e6
    time, wave = square(period, 0.5, 1e-6, phase=period / 2)
    windows = [(0.0, 307.7e-9), (307.7e-9, 615.4e-9), (615.4e-9, 923.1e-9), (101e-9, 111e-9)]
    assert count_edges(time, wave, windows, 0.6) == [165, 164, 165, 5]


def test_count_edges_window_beyond_data():
    time, wave = square(1 / 535e6, 0.5, 1e-6)
    with pytest.raises(MeasurementError, match="outside the data"):
        count_edges(time, wave, [(0.0, 307.7e-9), (923.1e-9, 1230.8e-9)], 0.6)


# start-up

def growing(offset=0.0):
    time = np.arange(0.0, 30e-9, STEP)
    envelope = np.minimum(1e-3 * np.exp(time / 2e-9), 0.6)
    return time, offset + envelope * np.sin(2 * np.pi * F_LO * time)


@pytest.mark.parametrize("offset", [0.0, 1.2])
def test_start_up_time(offset):
    time, wave = growing(offset)
    # envelope 1 mV * exp(t / 2 ns) reaches 0.3 V at 2 ns * ln(300)
    assert first_time_above(time, wave, 0.3, 0.0) == pytest.approx(2e-9 * math.log(300), abs=50e-12)
    assert first_time_above(time, wave, 0.15, 0.0) == pytest.approx(2e-9 * math.log(150), abs=50e-12)


def test_start_up_never_reached():
    time, wave = growing()
    with pytest.raises(MeasurementError, match="never reaches"):
        first_time_above(time, wave, 0.7, 0.0)


def test_start_up_after_data():
    time, wave = growing()
    with pytest.raises(MeasurementError, match="outside the data"):
        first_time_above(time, wave, 0.3, 40e-9)


# worst and figures

@pytest.mark.parametrize("values", [{"tt": 2.15e9, "ss": 2.09e9, "ff": 2.22e9}, {"ff": 2.22e9, "ss": 2.09e9, "tt": 2.15e9}])
def test_worst(values):
    assert worst(values, "min") == ("ss", 2.09e9)
    assert worst(values, "max") == ("ff", 2.22e9)


def test_worst_negative_values():
    values = {"cold": -3.0, "hot": -1.0}
    assert worst(values, "min") == ("cold", -3.0)
    assert worst(dict(reversed(values.items())), "max") == ("hot", -1.0)


def test_worst_failures():
    with pytest.raises(MeasurementError):
        worst({}, "min")
    with pytest.raises(MeasurementError, match="hot"):
        worst({"cold": 1.0, "hot": float("nan")}, "max")
    with pytest.raises(ValueError):
        worst({"cold": 1.0}, "mean")


def test_print_figure(capsys):
    print_figure("f_osc", 2140000000.0)
    print_figure("amp_v", 0.123456789)
    print_figure("edges", 165)
    assert capsys.readouterr().out == "f_osc = 2.14e+09\namp_v = 0.123457\nedges = 165\n"


@pytest.mark.parametrize("name, value", [("f_osc", float("nan")), ("f_osc", float("inf")), ("f osc", 1.0),
                                         ("f_osc", "fast")])
def test_print_figure_refuses(capsys, name, value):
    with pytest.raises(MeasurementError):
        print_figure(name, value)
    assert capsys.readouterr().out == ""
