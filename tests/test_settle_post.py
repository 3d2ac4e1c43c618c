import numpy as np
import pytest

from hyalo import settle_post
from hyalo.measure import MeasurementError
from test_posts import VDD, ramp, run, run_module, written, write_wrdata, zero_column

EN_RISE = 10e-9
SETTLED_MHZ = 2140.0


def write_start(folder, start, offset_mhz, stop=410e-9):
    """A tank offset by offset_mhz until 20 ns after the window opens, settled after."""
    opens = EN_RISE + 50e-12 + settle_post.OPENS_AFTER
    time = written(np.concatenate([np.arange(0.0, stop, 20e-12), [EN_RISE, EN_RISE + 100e-12]]))
    megahertz = np.where(time < opens + 20e-9, SETTLED_MHZ + offset_mhz, SETTLED_MHZ)
    phase = 2 * np.pi * 1e6 * np.concatenate([[0.0], np.cumsum(megahertz[:-1] * np.diff(time))])
    columns = {
        "v(xdut.tank_p)": 0.6 + 0.4 * np.sin(phase),
        "v(xdut.tank_n)": 0.6 - 0.4 * np.sin(phase),
        "v(vtune)": np.full_like(time, 0.6),
        "v(en)": ramp(time, EN_RISE, 100e-12, 0.0, VDD),
        "v(xdut.xopen.vgn)": np.full_like(time, 0.91),
        "v(xdut.xopen.tail_gate)": np.full_like(time, 0.44),
        "v(xdut.xopen.xcore.gate_v1)": np.full_like(time, 1.2),
        "v(xdut.xopen.xcore.gate_n1)": np.full_like(time, 0.91),
    }
    write_wrdata(folder / f"settle_{start}", time, columns)


@pytest.mark.parametrize("high, low", [(2.0, -0.7), (0.7, -2.0)])
def test_error_at_the_opening(tmp_path, monkeypatch, capsys, high, low):
    write_start(tmp_path, "1.0", high)
    write_start(tmp_path, "0.2", low)
    output, found = run(settle_post, tmp_path, monkeypatch, capsys)
    assert found["settle_error_mhz"] == pytest.approx(2.0, abs=0.02)
    assert found["settled_drift_mhz"] == pytest.approx(0.0, abs=0.02)
    assert ("from 1.0 V" if high == 2.0 else "from 0.2 V") in output.split("largest error")[1].splitlines()[0]


def test_settled_tank_reads_no_error(tmp_path, monkeypatch, capsys):
    write_start(tmp_path, "1.0", 0.0)
    write_start(tmp_path, "0.2", 0.0)
    _, found = run(settle_post, tmp_path, monkeypatch, capsys)
    assert found["settle_error_mhz"] == pytest.approx(0.0, abs=0.02)


def test_missing_start_fails(tmp_path, monkeypatch, capsys):
    write_start(tmp_path, "1.0", 1.0)
    with pytest.raises(MeasurementError, match="no such file"):
        run(settle_post, tmp_path, monkeypatch, capsys)
    result = run_module("settle_post", tmp_path)
    assert result.returncode == 1 and result.stderr.startswith("settle: ")


def test_run_stopped_before_settling_fails(tmp_path, monkeypatch, capsys):
    write_start(tmp_path, "1.0", 1.0, stop=300e-9)
    write_start(tmp_path, "0.2", 1.0)
    with pytest.raises(MeasurementError, match="outside the data"):
        run(settle_post, tmp_path, monkeypatch, capsys)


def test_en_never_rising_fails(tmp_path, monkeypatch, capsys):
    write_start(tmp_path, "1.0", 1.0)
    write_start(tmp_path, "0.2", 1.0)
    zero_column(tmp_path / "settle_0.2", "v(en)")
    with pytest.raises(MeasurementError, match="en never rises"):
        run(settle_post, tmp_path, monkeypatch, capsys)
