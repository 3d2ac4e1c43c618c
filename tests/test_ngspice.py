import os
import stat
import threading
from concurrent.futures import ThreadPoolExecutor

import pytest

from hyalo import ngspice
from hyalo.measure import MeasurementError

GOOD_LOG = """Note: No compatibility mode selected!
Circuit: model point
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Using SPARSE 1.3 as Direct Linear Solver
Warning: v1: no DC value, transient time 0 value used
No. of Data Rows : 24001
Note: Simulation executed from .control section
"""


@pytest.mark.parametrize("line", [
    "Error: no such vector v(xdut.tail_gate)",
    " meas ac f_zero when susceptance=0 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-22: trouble with node \"tank_p\"",
    "Error: Could not find include file hyalo_open.sp",
    "Error on line 12 : xdut vdd 0 hyalo",
    "tran simulation(s) aborted",
])
def test_an_error_line_fails(line):
    with pytest.raises(ngspice.SimulationError, match="ngspice exit 0"):
        ngspice.check("point", GOOD_LOG + line + "\n", 0)


def test_warnings_and_notes_pass():
    ngspice.check("point", GOOD_LOG, 0)


def test_a_non_zero_exit_fails():
    with pytest.raises(ngspice.SimulationError, match="exit 1"):
        ngspice.check("point", GOOD_LOG, 1)


def test_a_simulation_error_is_a_measurement_error():
    assert issubclass(ngspice.SimulationError, MeasurementError)


def test_processes_stay_within_the_cores():
    assert 1 <= ngspice.processes() <= min(ngspice.MOST_PROCESSES, len(os.sched_getaffinity(0)))


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """A stand-in for ngspice on PATH that prints its deck's lines that start with 'print ' and writes 'out.txt'
    unless the deck says 'skip', then exits with the code after 'exit ', if any."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("""#!/bin/sh
deck=$2
sed -n 's/^print //p' "$deck"
grep -q '^skip' "$deck" || echo 1 > out.txt
code=$(sed -n 's/^exit //p' "$deck")
exit ${code:-0}
""")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return tmp_path / "run"


def test_run_returns_the_log_and_writes_spiceinit(fake_ngspice):
    log = ngspice.run(fake_ngspice, "run.sp", "title\nprint figure = 1\n", ["out.txt"], label="fake")
    assert "figure = 1" in log
    assert (fake_ngspice / "run.log").read_text() == log
    init = (fake_ngspice / ".spiceinit").read_text()
    assert "set num_threads=1" in init
    assert "ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi" in init
    assert ngspice.cpu_seconds["fake"]


def test_run_fails_on_a_missing_output(fake_ngspice):
    with pytest.raises(ngspice.SimulationError, match="wrote no out.txt"):
        ngspice.run(fake_ngspice, "run.sp", "title\nskip\n", ["out.txt"])


def test_run_removes_a_stale_output(fake_ngspice):
    ngspice.run(fake_ngspice, "run.sp", "title\n", ["out.txt"])
    with pytest.raises(ngspice.SimulationError, match="wrote no out.txt"):
        ngspice.run(fake_ngspice, "run.sp", "title\nskip\n", ["out.txt"])


def test_run_fails_on_an_error_line(fake_ngspice):
    with pytest.raises(ngspice.SimulationError, match="no such vector"):
        ngspice.run(fake_ngspice, "run.sp", "title\nprint Error: no such vector v(x)\n", ["out.txt"])


def test_run_fails_on_a_non_zero_exit(fake_ngspice):
    with pytest.raises(ngspice.SimulationError, match="exit 3"):
        ngspice.run(fake_ngspice, "run.sp", "title\nexit 3\n", ["out.txt"])


def test_run_needs_the_kit(fake_ngspice, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(ngspice.SimulationError, match="PDK_ROOT"):
        ngspice.run(fake_ngspice, "run.sp", "title\n", ["out.txt"])


def test_runs_at_once_stay_within_the_slots(tmp_path, monkeypatch, fake_ngspice):
    # each fake run records how many were running when it started
    counter = tmp_path / "running"
    counter.write_text("")
    script = tmp_path / "bin" / "ngspice"
    script.write_text(f"""#!/bin/sh
echo start >> {counter}
grep -c start {counter} > started
grep -c end {counter} > ended
sleep 0.2
echo end >> {counter}
echo 1 > out.txt
""")
    monkeypatch.setattr(ngspice, "_slots", threading.BoundedSemaphore(2))
    with ThreadPoolExecutor(6) as pool:
        list(pool.map(lambda index: ngspice.run(tmp_path / f"run{index}", "run.sp", "title\n", ["out.txt"]), range(6)))
    running = [int((tmp_path / f"run{index}" / "started").read_text()) - int((tmp_path / f"run{index}" / "ended").read_text())
               for index in range(6)]
    assert max(running) <= 2
