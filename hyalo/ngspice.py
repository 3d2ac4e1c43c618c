"""ngspice in batch mode with the kit's OSDI models, one thread a run, for the benches and the tools alike."""
import os
import re
import subprocess
import threading
from pathlib import Path

from hyalo.measure import MeasurementError

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
TROUBLE = re.compile(r"error|failed|timestep too small|singular matrix|cannot|aborted|not found|no such", re.I)

# a run is one process on one thread; more than four at once gain little on these decks
MOST_PROCESSES = 4


class SimulationError(MeasurementError):
    """An ngspice run that failed or left out an output."""


def processes():
    """How many ngspice processes may run at once: the cores this process may use, at most MOST_PROCESSES."""
    return max(1, min(MOST_PROCESSES, len(os.sched_getaffinity(0))))


_slots = threading.BoundedSemaphore(processes())
_lock = threading.Lock()

# CPU seconds of every run, by label
cpu_seconds = {}


def spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is not set")
    models = Path(pdk, "ihp-sg13g2/libs.tech/ngspice/osdi")
    text = "\n".join(["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {models / name}" for name in OSDI]) + "\n"
    path = Path(folder, ".spiceinit")
    if path.is_file() and path.read_text() == text:
        return
    # runs that share a folder must never read a half-written file
    partial = path.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    partial.write_text(text)
    os.replace(partial, path)


def trouble(log):
    """Lines of an ngspice log that report an error, warnings aside."""
    return [line.strip() for line in log.splitlines() if TROUBLE.search(line) and "warning" not in line.lower()]


def check(name, log, returncode):
    found = trouble(log)
    if returncode or found:
        raise SimulationError(f"{name}: ngspice exit {returncode}: {'; '.join(found[:3])}")


def run(folder, deck, text, outputs=(), label=None):
    """Write text to folder/deck, run it and return its log (folder/deck with .log).

    A non-zero exit, an error line in the log or a missing output fails. The run's CPU time is
    added to cpu_seconds under label, by default the deck.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    path = folder / deck
    path.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    log_path = path.with_suffix(".log")
    name = f"{folder.name}/{deck}"

    with _slots, open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdin=subprocess.DEVNULL,
                                   stdout=log, stderr=subprocess.STDOUT)
        # wait4 gives this run's own CPU time, which the benches report
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    with _lock:
        cpu_seconds.setdefault(label or deck, []).append(usage.ru_utime + usage.ru_stime)

    text = log_path.read_text(errors="replace")
    check(name, text, process.returncode)
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise SimulationError(f"{name}: ngspice wrote no {', '.join(missing)}")
    return text
