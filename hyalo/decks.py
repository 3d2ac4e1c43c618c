"""Plain decks of bench/ at the sign-off corner, each run in its own folder, and the figures that they print.

A deck's first line is its title. The corner's header and netlist are included after it, $ROOT
becomes the project's root, and the parameters given replace the defaults of the deck's own
.param lines, so that every parameter set from here has a default in its deck.
"""
import os
import re
from pathlib import Path

from hyalo import ngspice
from hyalo.measure import MeasurementError

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class Corner:
    def __init__(self):
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "PDK_ROOT"):
            if not os.environ.get(key):
                raise MeasurementError(f"{key} is not set")
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        self.root = Path.cwd()


def value_text(value):
    if isinstance(value, str):
        return value
    return f"{value:.6g}"


def set_parameters(text, parameters):
    """The deck with each parameter's default on its .param line replaced; an undeclared one fails."""
    lines = text.splitlines()
    for name, value in parameters.items():
        pattern = re.compile(rf"(?<=\s){re.escape(name)}\s*=\s*[^\s{{}}]+(?=\s|$)")
        places = [index for index, line in enumerate(lines)
                  if line.lower().startswith(".param") and pattern.search(line)]
        if len(places) != 1:
            raise MeasurementError(f"the deck declares .param {name} with a plain default {len(places)} times, not once")
        index = places[0]
        lines[index] = pattern.sub(f"{name}={value_text(value)}", lines[index], count=1)
    return "\n".join(lines) + "\n"


def deck_text(corner, deck, parameters=None):
    """bench/deck with the corner in front, $ROOT filled in and the parameters set."""
    title, _, body = (corner.root / "bench" / deck).read_text().partition("\n")
    body = set_parameters(body.replace("$ROOT", str(corner.root)), parameters or {})
    return "\n".join([title, f".include {corner.header}", f".include {corner.netlist}", body])


def simulate(corner, name, deck, parameters=None, outputs=()):
    """Run bench/deck with these parameters in its own folder name; return the folder and the log."""
    folder = corner.folder / name
    log = ngspice.run(folder, "run.sp", deck_text(corner, deck, parameters), outputs, label=deck)
    return folder, log


def log_figures(path, lenient=False):
    """Every 'name = number' line of a log file; a line that reads so but holds no number fails, unless lenient."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                if not lenient:
                    raise MeasurementError(f"{path}: unparsed figure line: {line.strip()}") from None
    return found


def figures(log, names):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise MeasurementError(f"unparsed figure line: {line.strip()}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"log lacks {missing}")
    return found
