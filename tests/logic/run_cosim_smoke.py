#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "tests/logic/cosim_smoke.sp"
LOGIC = ROOT / "bench/band_select_logic.sp"
LIBRARY = ROOT / "build/logic/band_select_cosim.so"
SOURCES = [ROOT / "rtl/band_select.sv", ROOT / "rtl/band_select_cosim.sv"]

# name, divided clock frequency, target word, expected band
# neither word reads the same with its bits reversed, unlike the calibrate bench's 165
CASES = [
    ("band7", 535e6, 163, 7),
    ("band0", 480e6, 160, 0),
]

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
TROUBLE = re.compile(r"error|failed|cannot open|not found|timestep too small|aborted", re.I)
TIMEOUT = 600


def with_root(text):
    return re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), text)


def prepare(folder, div_freq, target, pdk):
    folder.mkdir(parents=True, exist_ok=True)
    models = f"{pdk}/ihp-sg13g2/libs.tech/ngspice"

    init = ["set num_threads=1"] + [f"osdi {models}/osdi/{one}" for one in OSDI]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")

    (folder / "band_select_logic.sp").write_text(with_root(LOGIC.read_text()))

    lines = with_root(DECK.read_text()).split("\n")
    body = "\n".join(lines[1:])
    body = body.replace(f".include {LOGIC}", ".include band_select_logic.sp")
    body = re.sub(r"(?m)^\.param div_freq=.*$", f".param div_freq={div_freq:g}", body)
    body = re.sub(r"(?m)^\.param target_word=.*$", f".param target_word={target}", body)
    header = [
        lines[0],
        f".lib {models}/models/cornerMOSlv.lib mos_tt",
        f".lib {models}/models/cornerCAP.lib cap_typ",
        f".include {pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        ".param vdd=1.2",
        ".options method=gear reltol=1e-4",
    ]
    (folder / "run.sp").write_text("\n".join(header) + "\n" + body)


def judge(expected, log, returncode):
    problems = []
    if returncode is None:
        problems.append(f"ngspice still running after {TIMEOUT} s")
    elif returncode != 0:
        problems.append(f"ngspice exit {returncode}")
    problems += [line.strip() for line in log.split("\n") if TROUBLE.search(line)]

    figures = {}
    for line in log.split("\n"):
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                problems.append(f"unparsed figure: {line.strip()}")

    checks = [
        ("done_edges", lambda v: abs(v - 36) < 0.5),
        ("done_cycles", lambda v: v < 39),
        ("hold_edges", lambda v: abs(v - 3) < 0.5),
        ("band", lambda v: v == expected),
        ("high_before_en", lambda v: v == 0),
        ("hold_search", lambda v: v > 0.6),
        ("div_en_search", lambda v: v > 0.6),
        ("hold_end", lambda v: v < 0.6),
        ("div_en_end", lambda v: v < 0.6),
    ]
    for figure, good in checks:
        if figure not in figures:
            problems.append(f"{figure} missing")
        elif not good(figures[figure]):
            problems.append(f"{figure} = {figures[figure]:g}")
    return figures, problems


def main():
    if len(sys.argv) != 2:
        print(f"usage: {sys.argv[0]} FOLDER")
        return 2
    runs = Path(sys.argv[1]).resolve()
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        print("FAIL: PDK_ROOT is not set")
        return 1
    if not LIBRARY.exists():
        print(f"FAIL: {LIBRARY} is missing; build it first")
        return 1
    stale = [str(one) for one in SOURCES if one.stat().st_mtime > LIBRARY.stat().st_mtime]
    if stale:
        print(f"FAIL: {LIBRARY} is older than {', '.join(stale)}")
        return 1

    failed = 0
    for name, div_freq, target, expected in CASES:
        folder = runs / name
        prepare(folder, div_freq, target, pdk)
        with open(folder / "run.log", "w") as log:
            try:
                returncode = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                            stderr=subprocess.STDOUT, timeout=TIMEOUT).returncode
            except subprocess.TimeoutExpired:
                returncode = None
        figures, problems = judge(expected, (folder / "run.log").read_text(errors="replace"), returncode)
        shown = " ".join(f"{key}={figures[key]:.4g}" for key in ("band", "done_edges", "done_cycles", "hold_edges")
                         if key in figures)
        verdict = "FAIL" if problems else "PASS"
        print(f"{verdict} {name}: {shown} ({folder})")
        for problem in problems:
            print(f"    {problem}")
        failed += bool(problems)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
