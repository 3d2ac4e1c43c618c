"""Decks of the model bench: the sign-off corner, one ngspice run in its own folder, and the analog top's fixture."""
import os
import re
import subprocess
from pathlib import Path

from hyalo.measure import MeasurementError

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
TROUBLE = re.compile(r"error|timestep too small|singular matrix|cannot|aborted|not found|no such", re.I)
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
        self.pdk = os.environ["PDK_ROOT"]
        self.root = Path.cwd()


def simulate(corner, name, text, outputs=()):
    """Run one deck in its own folder; return its log. Any error or missing output fails."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    models = f"{corner.pdk}/ihp-sg13g2/libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck"]
                                                 + [f"osdi {models}/{one}" for one in OSDI]) + "\n")
    (folder / "run.sp").write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    trouble = [line.strip() for line in log.splitlines() if TROUBLE.search(line) and "warning" not in line.lower()]
    if result.returncode or trouble:
        raise MeasurementError(f"{name}: ngspice exit {result.returncode}: {'; '.join(trouble[:3])}")
    for output in outputs:
        if not (folder / output).is_file():
            raise MeasurementError(f"{name}: ngspice wrote no {output}")
    return folder, log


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


def open_top(corner):
    """The analog top as circuit/hyalo.sp draws it, with its tank coil taken out, as subcircuit hyalo_open."""
    lines = (corner.root / "circuit/hyalo.sp").read_text().splitlines()
    coil = [line for line in lines if line.split()[:1] == ["xtank"]]
    if len(coil) != 1:
        raise MeasurementError(f"circuit/hyalo.sp has {len(coil)} tank coil lines, expected one")
    text = "\n".join(line for line in lines if line not in coil)
    for old, new in ((".subckt hyalo ", ".subckt hyalo_open "), (".ends hyalo", ".ends hyalo_open")):
        if text.count(old) != 1:
            raise MeasurementError(f"circuit/hyalo.sp lacks a single '{old.strip()}'")
        text = text.replace(old, new)
    return text


def fixture(corner, done, tune, bands, extra="", coil=True, supply="{vdd}"):
    """The analog top with its bench around it; tune, bands[k] and supply are source values or pwl().

    done is a bool, or a source value or pwl() for a change of mode within the run.

    Without its coil the top is hyalo_open, for a drive across the tank.
    """
    top = f".include {corner.root}/circuit/hyalo.sp" if coil else open_top(corner)
    lines = [
        "hyalo model fixture",
        f".include {corner.header}",
        f".include {corner.netlist}",
        top,
        f".include {corner.pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        f".include {corner.root}/bench/lo_load.sp",
        f".include {corner.root}/bench/tank_noise.sp",
        f"vdd vdd 0 {supply}",
        "iref vdd iref 50u",
        "ven en_src 0 {vdd}",
        "ren en_src en 1k",
        f"vdone done 0 {done if isinstance(done, str) else corner.vdd if done else 0}",
        "vhold hold 0 0",
        "vdiv_en div_en 0 0",
        "vcal_src vcal_s 0 0.6",
        "rcal vcal_s vcal 20",
        "* loop filter output, 20 ohm and 20 pF",
        f"vtune_src vtune_s 0 {tune}",
        "rtune vtune_s vtune 20",
        "ctune vtune 0 20p",
    ]
    for bit in range(3):
        lines += [f"vband{bit} band{bit}_s 0 {bands[bit]}", f"xband{bit} band{bit} band{bit}_s vdd 0 sg13g2_buf_1"]
    lines += [
        "xdiv_load div_cell div_out vdd 0 sg13g2_buf_1",
        f"xdut vdd 0 en iref vtune vcal lo_p lo_n band0 band1 band2 hold div_en div_out done {'hyalo' if coil else 'hyalo_open'}",
        "xload lo_p lo_n 0 lo_load",
        extra,
    ]
    return "\n".join(lines) + "\n"


def bit_levels(band, vdd):
    return [vdd * ((band >> bit) & 1) for bit in range(3)]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"
