import numpy as np
import pytest

from hyalo.measure import MeasurementError, read_wrdata
from hyalo.quadrature import duty_cycle, quadrature

VDD = 1.2
PERIOD = 1 / 1.07e9
EDGE = 30e-12


def square(time, delay, duty):
    """Rail-to-rail clock with linear edges, rising at delay and high for duty of the period."""
    phase = np.mod(time - delay, PERIOD)
    rise = np.clip(phase / EDGE + 0.5, 0, 1)
    fall = np.clip((phase - duty * PERIOD) / EDGE + 0.5, 0, 1)
    wrapped = np.clip((phase - PERIOD) / EDGE + 0.5, 0, 1)
    return VDD * (rise - fall + wrapped)


def grid(stop=20e-9):
    # uneven steps, as ngspice's
    steps = 2e-12 + 1.5e-12 * np.sin(np.arange(int(stop / 2e-12)) * 0.7) ** 2
    return np.concatenate([[0.0], np.cumsum(steps)])


def record(q_degrees=90.0, duties=(0.5, 0.5, 0.5, 0.5), i_delay=1e-9):
    time = grid()
    q_delay = i_delay + q_degrees / 360 * PERIOD
    outputs = {
        "lo_i_p": square(time, i_delay, duties[0]),
        "lo_i_n": square(time, i_delay + duties[0] * PERIOD, duties[1]),
        "lo_q_p": square(time, q_delay, duties[2]),
        "lo_q_n": square(time, q_delay + duties[2] * PERIOD, duties[3]),
    }
    return time, outputs


def measure(outputs, time):
    return quadrature(time, outputs, VDD, 3e-9, time[-1] - 1e-9)


def test_exact_quadrature():
    time, outputs = record()
    found = measure(outputs, time)
    assert found["frequency"] == pytest.approx(1.07e9, rel=1e-4)
    assert found["error"] == pytest.approx(0.0, abs=0.03)
    assert found["in_order"]
    for name in outputs:
        assert found["duty"][name] == pytest.approx(50.0, abs=0.05)
        assert found["swing"][name] == pytest.approx(VDD, abs=1e-3)


@pytest.mark.parametrize("error", [0.5, -0.5])
def test_known_error(error):
    time, outputs = record(90.0 + error)
    assert measure(outputs, time)["error"] == pytest.approx(error, abs=0.05)


def test_q_leading_i_is_out_of_order():
    time, outputs = record()
    swapped = {"lo_i_p": outputs["lo_q_p"], "lo_i_n": outputs["lo_q_n"],
               "lo_q_p": outputs["lo_i_p"], "lo_q_n": outputs["lo_i_n"]}
    found = measure(swapped, time)
    assert found["q_after_i"] == pytest.approx(270.0, abs=0.05)
    assert not found["in_order"]
    assert found["error"] == pytest.approx(180.0, abs=0.05)


def test_swapped_pair_is_out_of_order():
    time, outputs = record()
    outputs["lo_i_p"], outputs["lo_i_n"] = outputs["lo_i_n"], outputs["lo_i_p"]
    found = measure(outputs, time)
    assert not found["in_order"]
    assert found["q_after_i"] == pytest.approx(270.0, abs=0.05)


def test_unequal_duty_both_ways():
    time, outputs = record(duties=(0.47, 0.53, 0.52, 0.48))
    found = measure(outputs, time)
    assert found["duty"]["lo_i_p"] == pytest.approx(47.0, abs=0.05)
    assert found["duty"]["lo_i_n"] == pytest.approx(53.0, abs=0.05)
    assert found["duty"]["lo_q_p"] == pytest.approx(52.0, abs=0.05)
    assert found["duty"]["lo_q_n"] == pytest.approx(48.0, abs=0.05)


def test_phase_follows_the_fundamental_not_the_rising_edge():
    # I high for 46 % about the same middle: its fundamental has not moved
    time = grid()
    i_delay = 1e-9 + 0.02 * PERIOD
    q_delay = 1e-9 + 0.25 * PERIOD
    outputs = {
        "lo_i_p": square(time, i_delay, 0.46),
        "lo_i_n": square(time, i_delay + 0.46 * PERIOD, 0.54),
        "lo_q_p": square(time, q_delay, 0.5),
        "lo_q_n": square(time, q_delay + 0.5 * PERIOD, 0.5),
    }
    assert measure(outputs, time)["error"] == pytest.approx(0.0, abs=0.05)


def test_duty_reads_the_high_half():
    time = grid()
    value = square(time, 1e-9, 0.45)
    assert duty_cycle(time, value, VDD / 2, 3e-9, 18e-9) == pytest.approx(0.45, abs=5e-4)
    assert duty_cycle(time, VDD - value, VDD / 2, 3e-9, 18e-9) == pytest.approx(0.55, abs=5e-4)


def test_truncated_record_fails():
    time, outputs = record()
    keep = time < 4e-9
    short = {name: value[keep] for name, value in outputs.items()}
    with pytest.raises(MeasurementError):
        quadrature(time[keep], short, VDD, 3e-9, 19e-9)
    with pytest.raises(MeasurementError):
        quadrature(time[keep], short, VDD, 1e-9, 3.9e-9)


def test_missing_output_fails():
    time, outputs = record()
    del outputs["lo_q_n"]
    with pytest.raises(MeasurementError):
        measure(outputs, time)


def test_undivided_q_fails():
    time, outputs = record()
    outputs["lo_q_p"] = VDD * (np.sin(2 * np.pi * 2.14e9 * time) > 0)
    outputs["lo_q_n"] = VDD - outputs["lo_q_p"]
    with pytest.raises(MeasurementError):
        measure(outputs, time)


def test_flat_output_fails():
    time, outputs = record()
    outputs["lo_i_p"] = np.zeros_like(time)
    outputs["lo_i_n"] = np.zeros_like(time)
    with pytest.raises(MeasurementError):
        measure(outputs, time)


def test_garbled_record_fails(tmp_path):
    time, outputs = record()
    lines = ["time v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n)"]
    lines += [" ".join(f"{value:.6e}" for value in row)
              for row in zip(time, *(outputs[name] for name in ("lo_i_p", "lo_i_n", "lo_q_p", "lo_q_n")))]
    lines[400] = lines[400][:20]
    path = tmp_path / "quad.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["v(lo_i_p)", "v(lo_i_n)", "v(lo_q_p)", "v(lo_q_n)"])


def write_record(path, columns, time):
    lines = [" ".join(["time", *columns])]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(time, *columns.values())]
    path.write_text("\n".join(lines) + "\n")


def quad_bench_record(folder, running_ff, stopped_ff, q_degrees=90.0):
    """bench/quad.sp's record: the outputs until quad falls, the tank sides driven at 2.14 GHz into
    running_ff and then stopped_ff, and 1.8 mA then 0.2 uA from the block's supply."""
    from hyalo import quad_post
    time = np.arange(0, 30.002e-9, 2e-12)
    stop = quad_post.RUN_WINDOW[1]
    running = time < stop
    columns = {}
    for name, (delay, duty) in {"lo_i_p": (0.0, 0.5), "lo_i_n": (0.5, 0.5),
                                "lo_q_p": (q_degrees / 360, 0.5), "lo_q_n": (q_degrees / 360 + 0.5, 0.5)}.items():
        columns[f"v({name})"] = np.where(running, square(time, 1e-9 + delay * PERIOD, duty), 0.0)
    omega = 2 * np.pi * quad_post.INPUT_FREQUENCY
    capacitance = np.where(running, running_ff, stopped_ff) * 1e-15
    for side, sign in (("p", 1), ("n", -1)):
        columns[f"v(tank_{side})"] = 0.6 + sign * 0.375 * np.sin(omega * time)
    for side, sign in (("p", 1), ("n", -1)):
        # a source's current flows from its + node through it, so the tank side draws -i
        columns[f"i(vt{side})"] = -capacitance * sign * 0.375 * omega * np.cos(omega * time)
    columns["i(vquad_supply)"] = np.where(running, -1.8e-3, -0.2e-6)
    write_record(folder / "quad.txt", columns, time)
    return folder


def test_quad_bench_figures(tmp_path, monkeypatch, capsys):
    from hyalo import quad_post
    quad_bench_record(tmp_path, 22.0, 17.0, q_degrees=90.5)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    quad_post.main()
    found = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(found["quad_error_deg"]) == pytest.approx(0.5, abs=0.05)
    assert float(found["in_order"]) == 1
    assert float(found["current_ma"]) == pytest.approx(1.8, rel=1e-3)
    assert float(found["stopped_current_ua"]) == pytest.approx(0.2, rel=1e-3)
    assert float(found["input_running_ff"]) == pytest.approx(22.0, rel=1e-3)
    assert float(found["input_stopped_ff"]) == pytest.approx(17.0, rel=1e-3)
    # 5 fF a side is 2.5 fF across the tank's 1.84 pF
    assert float(found["step_mhz"]) == pytest.approx(-2140 * 2.5e-15 / (2 * 1.8436e-12), rel=2e-3)


def test_quad_range_counts_an_undivided_point(tmp_path, monkeypatch, capsys):
    from hyalo import quad_range_post
    time = np.arange(0, 13.002e-9, 2e-12)
    for text in quad_range_post.INPUTS:
        half = float(text) / 2
        period = 1 / half
        columns = {}
        for name, delay in {"lo_i_p": 0.0, "lo_i_n": 0.5, "lo_q_p": 0.25, "lo_q_n": 0.75}.items():
            phase = np.mod(time - delay * period, period) / period
            columns[f"v({name})"] = VDD * (phase < 0.5)
        if text == quad_range_post.INPUTS[-1]:
            # this point passes its input through undivided
            for name in columns:
                columns[name] = VDD * (np.mod(time * float(text), 1.0) < 0.5)
        write_record(tmp_path / f"quad_range_{text}.txt", columns, time)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    quad_range_post.main()
    found = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(found["ratio_1800"]) == pytest.approx(2.0, abs=1e-3)
    assert float(found["divides"]) == 0
