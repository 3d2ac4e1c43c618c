import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hyalo import calibrate_post, startup_post, tank_post
from hyalo.measure import MeasurementError

ROOT = Path(__file__).parents[1]
VDD = 1.2
STEP = 5e-12
TUNES = (0.2, 0.6, 1.0)


def written(time):
    """Times as they read back from the file, sorted and without repeats."""
    return np.unique([float(f"{value:.8e}") for value in time])


def write_wrdata(path, time, columns):
    """Write a scale and named columns the way wrdata does with wr_singlescale and wr_vecnames."""
    lines = [" " + " ".join(f"{name:<15}" for name in ["time", *columns])]
    for row in np.column_stack([time, *columns.values()]):
        lines.append("".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def zero_column(path, name):
    """Set one column of a written wrdata file to zero throughout."""
    lines = path.read_text().splitlines()
    column = lines[0].split().index(name)
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = "0.00000000e+00"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            found[match[1]] = float(match[2])
    return found


def run(module, folder, monkeypatch, capsys, arguments=None):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    module.main(*([] if arguments is None else [arguments]))
    output = capsys.readouterr().out
    return output, figures(output)


def run_module(name, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD), OPENBLAS_NUM_THREADS="1")
    return subprocess.run([sys.executable, "-m", f"hyalo.{name}"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def ramp(time, start, width, low, high):
    return low + (high - low) * np.clip((time - start) / width, 0.0, 1.0)


# tank

VDSAT = 0.18
DIP = (5, 0.6)
DIP_DEPTH = 0.162
RIPPLE = 4.4e9


def tank_frequencies(shifts):
    """MHz per (band, tune); band + 1 lies 40 MHz below band, so neighbours overlap by 15 MHz unshifted."""
    return {(band, tune): 2290.0 - 40 * band - shifts.get(band, 0) + rise
            for band in range(8) for tune, rise in zip(TUNES, (0.0, 30.0, 55.0))}


def tank_swings():
    swings = {(band, tune): 0.95 + 0.01 * band - 0.02 * index for band in range(8) for index, tune in enumerate(TUNES)}
    swings[2, 1.0] = 0.74
    return swings


def tank_log(folder, operating=True, vdsat="1.800000e-01"):
    lines = ["Circuit: tank: eight bands at vtune 0.2, 0.6 and 1.0 V, one transient per vtune",
             "Doing analysis at TEMP = 27.000000"]
    if operating:
        lines += [f"tail_vdsat_op = {vdsat}", "tail_vds_op = 3.500000e-01", "tail_copy_error_pct = 1.835090e-06"]
    lines += ["buffer_tail_margin_mv = 1.234000e+02"] + ["No. of Data Rows : 80401"] * 3
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def tank_switches():
    """Time from which each band drives the bank."""
    return [0.0] + [tank_post.window(band)[0] - tank_post.SETTLE for band in range(1, 8)]


def tank_phase(time, steps):
    """Phase in cycles of a piecewise-constant frequency given as sorted (from, Hz) steps, continuous at each step."""
    starts = np.array([start for start, _ in steps])
    hertz = np.array([value for _, value in steps])
    cycles = np.concatenate([[0.0], np.cumsum(np.diff(starts) * hertz[:-1])])
    index = np.searchsorted(starts, time, side="right") - 1
    return cycles[index] + hertz[index] * (time - starts[index])


def write_tank_file(folder, tune, shifts, drifts, tune_error=None, stop=None):
    """One vtune's run, sampled finely only around the windows.

    A drift (band, tune): MHz steps the band's frequency from f - MHz/2 to
    f + MHz/2 at the middle of its window.
    """
    megahertz = tank_frequencies(shifts)
    swings = tank_swings()
    switches = tank_switches()
    windows = [tank_post.window(band) for band in range(8)]
    end = windows[-1][1] + tank_post.GUARD

    # dip at a zero of the ripple, on a sample of its own
    dip_time = math.ceil((windows[DIP[0]][0] + 2e-9) * RIPPLE) / RIPPLE

    pieces = [np.arange(0.0, end + 1e-12, 1e-9), [dip_time]]
    pieces += [np.arange(start - 0.3e-9, close + 0.1e-9, STEP) for start, close in windows]
    time = written(np.concatenate(pieces))
    time = time[time <= end]
    if stop is not None:
        time = time[time <= stop]

    steps = []
    for band, switch in enumerate(switches):
        hertz = megahertz[band, tune] * 1e6
        drift = drifts.get((band, tune), 0.0) * 1e6
        if drift:
            start, close = windows[band]
            steps += [(switch, hertz - drift / 2), (0.5 * (start + close), hertz + drift / 2)]
        else:
            steps.append((switch, hertz))
    phase = 2 * np.pi * tank_phase(time, steps)

    band = np.searchsorted(switches, time, side="right") - 1
    index = TUNES.index(tune)
    swing = np.array([swings[key, tune] for key in range(8)])[band]
    vtune = np.full_like(time, tune)
    if tune_error and tune_error[1] == tune:
        vtune = np.where(band == tune_error[0], tune + tune_error[2], vtune)
    drain_source = 0.32 + 0.004 * (3 * band + index) + 0.03 * (1 - np.cos(2 * np.pi * RIPPLE * time))
    if tune == DIP[1]:
        drain_source -= np.where(band == DIP[0], DIP_DEPTH * np.clip(1 - abs(time - dip_time) / 50e-12, 0, 1), 0)
    tail_source = np.full_like(time, 0.05)
    columns = {
        "v(xdut.tank_p)": 0.9 + swing / 2 * np.sin(phase),
        "v(xdut.tank_n)": 0.9 - swing / 2 * np.sin(phase),
        "v(xdut.xopen.xcore.common)": tail_source + drain_source,
        "v(xdut.xopen.tail_source)": tail_source,
        "v(vtune)": vtune,
    }
    return write_wrdata(folder / f"tank_{tune}.txt", time, columns)


def write_tank(folder, shifts, drifts=None, tune_error=None, stop=None):
    for tune in TUNES:
        write_tank_file(folder, tune, shifts, drifts or {}, tune_error, stop if tune == 1.0 else None)
    tank_log(folder)
    return folder


def tank_copy(source, folder, log=True):
    """Links to another folder's runs, for tests that change one file."""
    for tune in TUNES:
        (folder / f"tank_{tune}.txt").symlink_to(source / f"tank_{tune}.txt")
    if log:
        (folder / "run.log").symlink_to(source / "run.log")
    return folder


@pytest.fixture(scope="module")
def tank_nominal(tmp_path_factory):
    return write_tank(tmp_path_factory.mktemp("tank"), {4: 5, 6: 2})


def test_tank_figures(tank_nominal, monkeypatch, capsys):
    output, found = run(tank_post, tank_nominal, monkeypatch, capsys)
    assert found["cover_low_mhz"] == pytest.approx(2010.0, abs=0.02)
    assert found["cover_high_mhz"] == pytest.approx(2345.0, abs=0.02)
    assert found["overlap_mhz"] == pytest.approx(10.0, abs=0.02)
    assert "least overlap at bands 3/4" in output.splitlines()
    for band in range(8):
        assert found[f"upper_half_mhz_band{band}"] == pytest.approx(25.0, abs=0.02)
        assert found[f"lower_half_mhz_band{band}"] == pytest.approx(30.0, abs=0.02)
    assert found["swing_v"] == pytest.approx(0.74, rel=2e-3)
    assert "least swing at band 2 at 1.0 V" in output.splitlines()
    margin = 1000 * (0.32 + 0.004 * (3 * DIP[0] + TUNES.index(DIP[1])) - DIP_DEPTH - VDSAT)
    assert found["tail_margin_mv"] == pytest.approx(margin, abs=0.01)
    assert "least tail margin at band 5 at 0.6 V" in output.splitlines()
    assert found["drift_mhz"] == pytest.approx(0.0, abs=0.005)


def test_tank_overlap_other_pair(tmp_path, monkeypatch, capsys):
    # bands 3/4 now overlap by 13 MHz and bands 5/6 by 9 MHz
    output, found = run(tank_post, write_tank(tmp_path, {4: 2, 6: 6}), monkeypatch, capsys)
    assert found["overlap_mhz"] == pytest.approx(9.0, abs=0.02)
    assert "least overlap at bands 5/6" in output.splitlines()


@pytest.mark.parametrize("drifts, label", [({(2, 0.2): 0.8, (6, 1.0): -0.3}, "band 2 at 0.2 V"),
                                           ({(2, 0.2): 0.3, (6, 1.0): -0.8}, "band 6 at 1.0 V")])
def test_tank_drift(tmp_path, monkeypatch, capsys, drifts, label):
    output, found = run(tank_post, write_tank(tmp_path, {4: 5, 6: 2}, drifts), monkeypatch, capsys)
    assert found["drift_mhz"] == pytest.approx(0.8, abs=0.005)
    assert f"largest drift at {label}" in output.splitlines()

    # the window's frequency lies between its halves'
    assert found["cover_low_mhz"] == pytest.approx(2010.0, abs=0.05)
    assert found["overlap_mhz"] == pytest.approx(10.0, abs=0.05)


def test_tank_by_module(tank_nominal):
    result = run_module("tank_post", tank_nominal)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["overlap_mhz"] == pytest.approx(10.0, abs=0.02)
    assert figures(result.stdout)["drift_mhz"] == pytest.approx(0.0, abs=0.005)


def test_tank_tune_off_level(tmp_path, monkeypatch, capsys):
    write_tank(tmp_path, {4: 5, 6: 2}, tune_error=(4, 0.6, 0.03))
    with pytest.raises(MeasurementError, match=r"band 4: vtune is 0\.630 V, not 0\.6 V"):
        run(tank_post, tmp_path, monkeypatch, capsys)
    result = run_module("tank_post", tmp_path)
    assert result.returncode == 1
    assert result.stderr.strip() == "tank: band 4: vtune is 0.630 V, not 0.6 V, in its window"


@pytest.mark.parametrize("stop", [tank_post.window(5)[1] + 5e-9, tank_post.window(6)[0] + 5e-9])
def test_tank_stopped_early(tmp_path, monkeypatch, capsys, stop):
    # in a settling gap and in a window
    write_tank(tmp_path, {4: 5, 6: 2}, stop=stop)
    with pytest.raises(MeasurementError, match="outside the data|vtune is nan"):
        run(tank_post, tmp_path, monkeypatch, capsys)


def test_tank_cut_mid_line(tank_nominal, tmp_path, monkeypatch, capsys):
    tank_copy(tank_nominal, tmp_path)
    (tmp_path / "tank_0.6.txt").unlink()
    text = (tank_nominal / "tank_0.6.txt").read_text()
    (tmp_path / "tank_0.6.txt").write_text(text[:text.index("\n", len(text) // 2) + 30])
    with pytest.raises(MeasurementError, match="tank_0.6.txt: line .* columns, expected 6"):
        run(tank_post, tmp_path, monkeypatch, capsys)


def test_tank_garbled(tank_nominal, tmp_path, monkeypatch, capsys):
    tank_copy(tank_nominal, tmp_path)
    (tmp_path / "tank_1.0.txt").unlink()
    lines = (tank_nominal / "tank_1.0.txt").read_text().splitlines()
    lines[1000] = lines[1000].replace("e-", "x-", 1)
    (tmp_path / "tank_1.0.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="tank_1.0.txt: line 1001 is not numeric"):
        run(tank_post, tmp_path, monkeypatch, capsys)
    result = run_module("tank_post", tmp_path)
    assert result.returncode == 1
    assert result.stderr.startswith("tank: ") and "line 1001 is not numeric" in result.stderr


def test_tank_wrong_columns(tank_nominal, tmp_path, monkeypatch, capsys):
    tank_copy(tank_nominal, tmp_path)
    (tmp_path / "tank_0.2.txt").unlink()
    text = (tank_nominal / "tank_0.2.txt").read_text()
    (tmp_path / "tank_0.2.txt").write_text(text.replace("v(vtune)", "v(vcal)  ", 1))
    with pytest.raises(MeasurementError, match="tank_0.2.txt: columns are"):
        run(tank_post, tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("tune", TUNES)
def test_tank_file_missing(tank_nominal, tmp_path, monkeypatch, capsys, tune):
    tank_copy(tank_nominal, tmp_path)
    (tmp_path / f"tank_{tune}.txt").unlink()
    with pytest.raises(MeasurementError, match=f"tank_{tune}.txt: no such file"):
        run(tank_post, tmp_path, monkeypatch, capsys)
    result = run_module("tank_post", tmp_path)
    assert result.returncode == 1
    assert result.stderr.startswith("tank: ") and f"tank_{tune}.txt: no such file" in result.stderr


def test_tank_file_empty(tank_nominal, tmp_path, monkeypatch, capsys):
    tank_copy(tank_nominal, tmp_path)
    (tmp_path / "tank_0.6.txt").unlink()
    (tmp_path / "tank_0.6.txt").write_text("")
    with pytest.raises(MeasurementError, match="tank_0.6.txt: empty file"):
        run(tank_post, tmp_path, monkeypatch, capsys)


def test_tank_log_without_operating_point(tank_nominal, tmp_path, monkeypatch, capsys):
    tank_copy(tank_nominal, tmp_path, log=False)
    tank_log(tmp_path, operating=False)
    with pytest.raises(MeasurementError, match="operating point"):
        run(tank_post, tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("vdsat, message", [("1.8e-01x", "is not a number: 1.8e-01x"), ("nan", "is nan")])
def test_tank_log_garbled_operating_point(tank_nominal, tmp_path, monkeypatch, capsys, vdsat, message):
    tank_copy(tank_nominal, tmp_path, log=False)
    tank_log(tmp_path, vdsat=vdsat)
    with pytest.raises(MeasurementError, match=f"tail_vdsat_op {message}"):
        run(tank_post, tmp_path, monkeypatch, capsys)
    result = run_module("tank_post", tmp_path)
    assert result.returncode == 1
    assert result.stderr.strip() == f"tank: run.log: tail_vdsat_op {message}"


def test_tank_log_missing(tank_nominal, tmp_path, monkeypatch, capsys):
    tank_copy(tank_nominal, tmp_path, log=False)
    with pytest.raises(MeasurementError, match="run.log is missing"):
        run(tank_post, tmp_path, monkeypatch, capsys)


# calibrate

EN_RISE = 10e-9
DONE_RISE = 1.4e-6
# the deck's reference pulse, and the band pins 0.4 ns behind its edges
REFERENCE_PERIOD = 38.46e-9
REFERENCE_RISE = 100e-12
BAND_DELAY = 0.4e-9
# msb kept, bit 1 cleared, bit 0 kept
BAND_CODES = [4, 6, 5]
# divided clock in each trial's window, MHz
DIVIDED = [535.0, 522.0, 527.5]
DIVIDER_LEAD = 3e-9


def square_corners(segments, transition=30e-12, shift=0.0):
    """Corners of a rail-to-rail trapezoid wave, whole periods per (start, stop, MHz) segment, its
    edges late by shift periods; a shifted wave leaves its segment's last period out."""
    corners, levels = [0.0], [0.0]
    for start, stop, megahertz in segments:
        period = 1e-6 / megahertz
        for k in range(int((stop - start) / period) - (1 if shift else 0)):
            edge = start + (k + shift) * period
            corners += [edge - transition / 2, edge + transition / 2,
                        edge + period / 2 - transition / 2, edge + period / 2 + transition / 2]
            levels += [0.0, VDD, VDD, 0.0]
    return np.array(corners), np.array(levels)


def reference_edges(delay):
    """Times at which the reference's edges cross the logic's level, from the first after en, for a pulse
    delayed by delay."""
    start = delay + calibrate_post.LOGIC_LEVEL * REFERENCE_RISE
    first = math.floor((EN_RISE + 50e-12 - start) / REFERENCE_PERIOD) + 1
    return start + (first + np.arange(40)) * REFERENCE_PERIOD


def logic_window(edges, trial):
    """The logic's window, from edge 7 + 10 n to edge 15 + 10 n after en."""
    return edges[6 + 10 * trial], edges[14 + 10 * trial]


def divider_edges(start, megahertz, stop):
    period = 1e-6 / megahertz
    return start + np.arange(int((stop - start) / period)) * period


def divider_start(window, megahertz, anchor=None):
    """First edge of a trial's divided clock, DIVIDER_LEAD before its window or in step with anchor."""
    start = window[0] - DIVIDER_LEAD
    if anchor is None:
        return start
    period = 1e-6 / megahertz
    return anchor - math.ceil((anchor - start) / period) * period


QUAD_SHIFTS = {"lo_i_p": 0.0, "lo_i_n": 0.5, "lo_q_p": 0.25, "lo_q_n": 0.75}


def write_calibrate(folder, low, high, calibrated=2141.5, done=True, delay=0.0, reference_delay=None,
                    anchors=None, msb_edge=6, quad=False, parked=True, q_leads=False):
    """A calibrate record moved by delay, and its deck's reference moved by reference_delay (by default
    the same); anchors puts a divider edge of a trial at a given time. quad: the quadrature outputs
    run at half the carrier after done (Q leading I with q_leads), and lo_p parks at done unless
    parked is False; without quad they rest low unless parked is False."""
    if reference_delay is None:
        reference_delay = delay
    edges = reference_edges(reference_delay - delay)
    anchors = anchors or {}
    after = [(DONE_RISE, 1.455e-6, calibrated), (1.455e-6, 1.525e-6, low), (1.525e-6, 1.59e-6, high)]
    lo_corners, lo_levels = square_corners([(EN_RISE + 1e-9, DONE_RISE, 2300.0)] + ([] if quad and parked else after))
    quad_waves = {}
    for name, shift in QUAD_SHIFTS.items():
        if q_leads:
            shift = {"lo_q_p": 0.75, "lo_q_n": 0.25}.get(name, shift)
        running = quad or not parked
        quad_waves[name] = square_corners([(start, stop, mhz / 2) for start, stop, mhz in after] if running else [],
                                          shift=shift)
    segments = []
    for trial, megahertz in enumerate(DIVIDED):
        window = logic_window(edges, trial)
        segments.append((divider_start(window, megahertz, anchors.get(trial)), window[1] + DIVIDER_LEAD, megahertz))
    div_corners, div_levels = square_corners(segments)
    tune_corners = [0.0, 1.45e-6, 1.455e-6, 1.52e-6, 1.525e-6, 1.59e-6]
    tune_levels = [0.6, 0.6, 0.2, 0.2, 1.0, 1.0]
    band_steps = [(edges[msb_edge - 1 + 10 * trial] + BAND_DELAY, code) for trial, code in enumerate(BAND_CODES)]
    step_times = [EN_RISE, DONE_RISE, DONE_RISE + 10e-9] + [when for when, _ in band_steps]
    steps = np.concatenate([[when, when + 100e-12] for when in step_times])
    time = written(np.concatenate([np.arange(0.0, 1.59e-6 + 1e-12, 1e-9), lo_corners, div_corners, tune_corners, steps]
                                  + [corners for corners, _ in quad_waves.values()]))

    columns = {
        "v(lo_p)": np.interp(time, lo_corners, lo_levels),
        "v(done)": ramp(time, DONE_RISE, 100e-12, 0.0, VDD if done else 0.0),
        "v(en)": ramp(time, EN_RISE, 100e-12, 0.0, VDD),
        "v(vtune)": np.interp(time, tune_corners, tune_levels),
    }
    band = np.zeros_like(time, dtype=int)
    for when, code in band_steps:
        band = np.where(time >= when + 50e-12, code, band)
    for bit in range(3):
        columns[f"v(band{bit})"] = VDD * ((band >> bit) & 1)
    columns["i(vdd)"] = ramp(time, DONE_RISE + 10e-9, 100e-12, -3.5e-3, -3.0e-3)
    columns["v(xlogic.div_clk_cell)"] = np.interp(time, div_corners, div_levels)
    if quad or not parked:
        for name, (corners, levels) in quad_waves.items():
            columns[f"v({name})"] = np.interp(time, corners, levels)
    write_wrdata(folder / "calibrate.txt", time + delay, columns)
    (folder / "run.sp").write_text("calibrate\n"
                                   f"vref ref_src 0 pulse 0 {{vdd}} {reference_delay * 1e9:.6f}n 100p 100p 19.13n 38.46n\n"
                                   "rref ref_src ref_clk 50\n")
    return folder


def test_calibrate_figures(tmp_path, monkeypatch, capsys):
    _, found = run(calibrate_post, write_calibrate(tmp_path, 2068.0, 2226.5), monkeypatch, capsys)
    assert found["cal_time_us"] == pytest.approx(1.39, abs=1e-5)
    assert found["band"] == 5
    assert found["f_cal_mhz"] == pytest.approx(2141.5, abs=0.01)
    assert found["vtune_cal_v"] == pytest.approx(0.6, abs=1e-6)
    assert found["power_mw"] == pytest.approx(3.6, rel=1e-3)
    assert found["lo_swing_v"] == pytest.approx(VDD, abs=1e-6)
    assert found["f_low_mhz"] == pytest.approx(2068.0, abs=0.01)
    assert found["f_high_mhz"] == pytest.approx(2226.5, abs=0.01)
    assert found["spare_low_mhz"] == pytest.approx(72.0, abs=0.01)
    assert found["spare_high_mhz"] == pytest.approx(86.5, abs=0.01)
    assert found["cal_power_mw"] == pytest.approx(4.2, rel=1e-3)
    assert found["lo_ok"] == 1


def test_calibrate_quad_mode(tmp_path, monkeypatch, capsys):
    _, found = run(calibrate_post, write_calibrate(tmp_path, 2068.0, 2226.5, quad=True), monkeypatch, capsys, ["quad"])
    assert found["f_cal_mhz"] == pytest.approx(2141.5, abs=0.01)
    assert found["f_low_mhz"] == pytest.approx(2068.0, abs=0.01)
    assert found["f_high_mhz"] == pytest.approx(2226.5, abs=0.01)
    assert found["quad_swing_v"] == pytest.approx(VDD, abs=1e-6)
    assert found["quad_in_order"] == 1
    assert found["lo_swing_v"] == 0
    assert found["lo_ok"] == 1


@pytest.mark.parametrize("case", [{"q_leads": True}, {"parked": False}])
def test_calibrate_quad_mode_fails(tmp_path, monkeypatch, capsys, case):
    _, found = run(calibrate_post, write_calibrate(tmp_path, 2068.0, 2226.5, quad=True, **case), monkeypatch, capsys,
                   ["quad"])
    assert found["lo_ok"] == 0


def test_calibrate_quad_record_in_the_plain_mode_fails(tmp_path, monkeypatch, capsys):
    # the quad bench's record has four more columns than the plain post reads
    with pytest.raises(calibrate_post.MeasurementError):
        run(calibrate_post, write_calibrate(tmp_path, 2068.0, 2226.5, quad=True), monkeypatch, capsys)


@pytest.mark.parametrize("arguments", [["2"], ["quad", "quad"]])
def test_calibrate_arguments_garbled(tmp_path, monkeypatch, capsys, arguments):
    with pytest.raises(calibrate_post.MeasurementError):
        run(calibrate_post, write_calibrate(tmp_path, 2068.0, 2226.5), monkeypatch, capsys, arguments)


# the same record 2.09 us later, as after a power-up wait, with the reference moved along and left in place
@pytest.mark.parametrize("reference_delay", [2.09e-6, 0.0])
def test_calibrate_windows_follow_en(tmp_path, monkeypatch, capsys, reference_delay):
    folder = write_calibrate(tmp_path, 2068.0, 2226.5, delay=2.09e-6, reference_delay=reference_delay)
    _, found = run(calibrate_post, folder, monkeypatch, capsys)
    assert found["cal_time_us"] == pytest.approx(1.39, abs=1e-5)
    assert found["band"] == 5
    assert found["f_cal_mhz"] == pytest.approx(2141.5, abs=0.01)
    assert found["power_mw"] == pytest.approx(3.6, rel=1e-3)
    assert found["f_low_mhz"] == pytest.approx(2068.0, abs=0.01)
    assert found["f_high_mhz"] == pytest.approx(2226.5, abs=0.01)
    assert [found[f"trial{trial}_band"] for trial in (1, 2, 3)] == [4, 6, 5]
    assert [found[f"trial{trial}_count"] for trial in (1, 2, 3)] == [165, 161, 162]


def test_calibrate_trials(tmp_path, monkeypatch, capsys):
    _, found = run(calibrate_post, write_calibrate(tmp_path, 2068.0, 2226.5), monkeypatch, capsys)
    assert [found[f"trial{trial}_band"] for trial in (1, 2, 3)] == [4, 6, 5]
    edges = reference_edges(0.0)
    # en at 10.05 ns, so the first edge is the reference's second and the first window opens at its eighth
    assert logic_window(edges, 0)[0] == pytest.approx(75e-12 + 7 * REFERENCE_PERIOD)
    for trial, megahertz in enumerate(DIVIDED):
        opens, closes = logic_window(edges, trial)
        divided = divider_edges(opens - DIVIDER_LEAD, megahertz, closes + DIVIDER_LEAD)
        expected = np.count_nonzero((divided >= opens) & (divided < closes))
        assert found[f"trial{trial + 1}_count"] == expected
        assert abs(expected - megahertz * 1e6 * 8 * REFERENCE_PERIOD) < 1


def msb_window(trial):
    """The window that the msb's crossing plus whole periods of 26 MHz would give."""
    msb = reference_edges(0.0)[5] + BAND_DELAY + 50e-12
    opens = msb + (1 + 10 * trial) / 26e6
    return opens, opens + 8 / 26e6


# a divider edge 34 ps before the msb's window opens, inside the logic's, or 34 ps before it
# closes, after the logic's has closed
@pytest.mark.parametrize("end", [0, 1])
def test_calibrate_windows_at_reference_edges(tmp_path, monkeypatch, capsys, end):
    trial, megahertz = 1, DIVIDED[1]
    anchor = msb_window(trial)[end] - 34e-12
    _, found = run(calibrate_post, write_calibrate(tmp_path, 2068.0, 2226.5, anchors={trial: anchor}), monkeypatch, capsys)

    logic = logic_window(reference_edges(0.0), trial)
    divided = divider_edges(divider_start(logic, megahertz, anchor), megahertz, logic[1] + DIVIDER_LEAD)
    by_logic = np.count_nonzero((divided >= logic[0]) & (divided < logic[1]))
    by_msb = np.count_nonzero((divided >= msb_window(trial)[0]) & (divided < msb_window(trial)[1]))
    assert by_msb == by_logic + (1 if end else -1)
    assert found[f"trial{trial + 1}_count"] == by_logic


def test_calibrate_msb_out_of_step(tmp_path, monkeypatch, capsys):
    write_calibrate(tmp_path, 2068.0, 2226.5, msb_edge=7)
    with pytest.raises(MeasurementError, match="not in the reference cycle after edge 6"):
        run(calibrate_post, tmp_path, monkeypatch, capsys)


def test_calibrate_no_msb(tmp_path, monkeypatch, capsys):
    write_calibrate(tmp_path, 2068.0, 2226.5)
    zero_column(tmp_path / "calibrate.txt", "v(band2)")
    with pytest.raises(MeasurementError, match="msb is never set"):
        run(calibrate_post, tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("deck, message", [
    (None, "run.sp: no such file"),
    ("calibrate\nvref ref_src 0 dc 0\n", "no pulse source vref"),
    ("calibrate\nvref ref_src 0 pulse 0 {vdd} 10n 100p\n", "has 4 values, not 7"),
    ("calibrate\nvref ref_src 0 pulse 0 {vdd} {delay} 100p 100p 19.13n 38.46n\n", "'{delay}' is not a number"),
])
def test_calibrate_reference_unreadable(tmp_path, monkeypatch, capsys, deck, message):
    write_calibrate(tmp_path, 2068.0, 2226.5)
    if deck is None:
        (tmp_path / "run.sp").unlink()
    else:
        (tmp_path / "run.sp").write_text(deck)
    with pytest.raises(MeasurementError, match=message):
        run(calibrate_post, tmp_path, monkeypatch, capsys)


def test_calibrate_high_end_short(tmp_path, monkeypatch, capsys):
    _, found = run(calibrate_post, write_calibrate(tmp_path, 2068.0, 2121.0), monkeypatch, capsys)
    assert found["spare_high_mhz"] == pytest.approx(-19.0, abs=0.01)
    assert found["lo_ok"] == 0


def test_calibrate_done_never_rises(tmp_path, monkeypatch, capsys):
    write_calibrate(tmp_path, 2068.0, 2226.5, done=False)
    with pytest.raises(MeasurementError, match="done never rises"):
        run(calibrate_post, tmp_path, monkeypatch, capsys)


def test_calibrate_missing_file(tmp_path, monkeypatch, capsys):
    with pytest.raises(MeasurementError, match="no such file"):
        run(calibrate_post, tmp_path, monkeypatch, capsys)
    result = run_module("calibrate_post", tmp_path)
    assert result.returncode == 1
    assert result.stderr.startswith("calibrate: ") and "calibrate.txt: no such file" in result.stderr


# startup

START_EN = 20e-9
START_GROWTH = 4e-9


def write_startup(folder, peak=VDD / 2, middle=60e-9, stop=100e-9):
    """Oscillation from en on, with logistic envelopes of known rise."""
    time = written(np.arange(0.0, stop, STEP))
    envelope = 1 / (1 + np.exp(-(time - middle) / START_GROWTH)) * (time > START_EN + 1e-9)
    phase = 2 * np.pi * 2e9 * time
    columns = {
        "v(lo_p)": VDD / 2 + peak * envelope * np.sin(phase),
        "v(en)": ramp(time, START_EN, 100e-12, 0.0, VDD),
        "v(xdut.tank_p)": 0.9 + 0.4 * envelope * np.sin(phase - 0.3),
        "v(xdut.tank_n)": 0.9 - 0.4 * envelope * np.sin(phase - 0.3),
    }
    write_wrdata(folder / "startup.txt", time, columns)
    return folder


def test_startup_time(tmp_path, monkeypatch, capsys):
    _, found = run(startup_post, write_startup(tmp_path), monkeypatch, capsys)
    enabled = START_EN + 50e-12

    # lo at 0.9 of its final half swing, tank differential at 0.25 of its 0.8
    full = 60e-9 + START_GROWTH * math.log(9)
    tank = 60e-9 - START_GROWTH * math.log(0.8 / 0.25 - 1)
    assert found["start_ns"] == pytest.approx((full - enabled) * 1e9, abs=0.02)
    assert found["tank_start_ns"] == pytest.approx((tank - enabled) * 1e9, abs=0.02)


def test_startup_by_module(tmp_path):
    result = run_module("startup_post", write_startup(tmp_path, middle=50e-9))
    assert result.returncode == 0, result.stderr
    full = 50e-9 + START_GROWTH * math.log(9)
    assert figures(result.stdout)["start_ns"] == pytest.approx((full - START_EN - 50e-12) * 1e9, abs=0.02)


def test_startup_short_of_full_swing(tmp_path, monkeypatch, capsys):
    write_startup(tmp_path, peak=0.5)
    with pytest.raises(MeasurementError, match="never reaches 0.54"):
        run(startup_post, tmp_path, monkeypatch, capsys)
