#!/usr/bin/env python3
"""Delays of sg13_lv inverters and TSPC divide-by-2 stages against width, generated in ngspice."""
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hyalo import ngspice  # noqa: E402
from hyalo.measure import MeasurementError, crossings, read_wrdata  # noqa: E402

WIDTHS_UM = [0.5, 1.0, 2.0, 4.0, 8.0]
PMOS_RATIO = 2.0
FINGER_UM = 2.0
LENGTH_UM = 0.13
CLOCK_DRIVER_UM = 4.0
DELAY_CLOCK_HZ = 1e9
TOGGLE_CLOCKS_HZ = [2e9, 3e9, 4e9, 5e9, 6e9, 7e9, 8e9]
TOGGLE_CYCLES = 24
CORNERS = {"tt": ("mos_tt", 27, 1.2), "slow": ("mos_ss", -20, 1.14), "fast": ("mos_ff", 85, 1.26)}


def fingers(width):
    return max(1, math.ceil(width / FINGER_UM - 1e-9))


def devices(wn):
    wp = PMOS_RATIO * wn
    n = f"w={wn}u l={LENGTH_UM}u ng={fingers(wn)}"
    p = f"w={wp}u l={LENGTH_UM}u ng={fingers(wp)}"
    return n, p


def subcircuits(wn):
    n, p = devices(wn)
    dn, dp = devices(CLOCK_DRIVER_UM)
    # tspc flip-flop with its inverted output fed back, so it toggles on each rising clock
    return f"""
.subckt inv a y vdd
xn y a 0 0 sg13_lv_nmos {n}
xp y a vdd vdd sg13_lv_pmos {p}
.ends
.subckt driver a y vdd
xn y a 0 0 sg13_lv_nmos {dn}
xp y a vdd vdd sg13_lv_pmos {dp}
.ends
.subckt tspc clk q vdd
xp1 p1 q vdd vdd sg13_lv_pmos {p}
xp2 s1 clk p1 vdd sg13_lv_pmos {p}
xn1 s1 q 0 0 sg13_lv_nmos {n}
xp3 s2 clk vdd vdd sg13_lv_pmos {p}
xn2 s2 s1 n2 0 sg13_lv_nmos {n}
xn3 n2 clk 0 0 sg13_lv_nmos {n}
xp4 q s2 vdd vdd sg13_lv_pmos {p}
xn4 q clk n4 0 sg13_lv_nmos {n}
xn5 n4 s2 0 0 sg13_lv_nmos {n}
.ends
"""


def header(corner, title):
    section, temp, vdd = CORNERS[corner]
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib")
    return f"""{title}
.lib {models} {section}
.temp {temp}
.option method=gear reltol=1e-4
vdd vdd 0 {vdd}
"""


def pulse(vdd, frequency):
    period = 1 / frequency
    edge = min(20e-12, period / 10)
    return f"pulse(0 {vdd} 100p {edge} {edge} {period / 2 - edge} {period})"


def inverter_deck(corner, wn, output):
    vdd = CORNERS[corner][2]
    return header(corner, "inverter delay") + subcircuits(wn) + f"""
vin src 0 {pulse(vdd, DELAY_CLOCK_HZ)}
x1 src a vdd inv
x2 a b vdd inv
x3 b c vdd inv
x4 c d vdd inv
x5 d e vdd inv
.control
save v(b) v(c)
tran 0.5p 5n
set wr_singlescale
set wr_vecnames
wrdata {output} v(b) v(c)
.endc
.end
"""


def tspc_deck(corner, wn, frequency, stop, output):
    vdd = CORNERS[corner][2]
    return header(corner, "tspc stage delay") + subcircuits(wn) + f"""
vin src 0 {pulse(vdd, frequency)}
x1 src a vdd driver
x2 a clk vdd driver
x3 clk q vdd tspc
x4 q r vdd tspc
x5 r s vdd inv
.control
save v(clk) v(q)
tran 0.5p {stop}
set wr_singlescale
set wr_vecnames
wrdata {output} v(clk) v(q)
.endc
.end
"""


def simulate(folder, name, text):
    ngspice.run(folder, f"{name}.sp", text, [f"{name}.txt"])
    return read_wrdata(folder / f"{name}.txt")


def edge_delays(time, source, target, vdd, source_edge, target_edge, start):
    """Mean delay to each target edge after start from the source edge just before it."""
    level = vdd / 2
    sources = crossings(time, source, level, source_edge)
    targets = crossings(time, target, level, target_edge)
    values = []
    for moment in targets[targets > start]:
        earlier = sources[sources < moment]
        if len(earlier):
            values.append(moment - earlier[-1])
    if len(values) < 3:
        sys.exit(f"only {len(values)} {target_edge} output edges follow a {source_edge} input edge")
    return float(np.mean(values))


def inverter_row(folder, corner, wn):
    vdd = CORNERS[corner][2]
    name = f"inv_{corner}_{wn}"
    data = simulate(folder, name, inverter_deck(corner, wn, f"{name}.txt"))
    time, source, target = data["time"], data["v(b)"], data["v(c)"]
    rise = edge_delays(time, source, target, vdd, "falling", "rising", 1e-9)
    fall = edge_delays(time, source, target, vdd, "rising", "falling", 1e-9)
    return rise, fall


def toggles(data, vdd):
    """True when q makes exactly one rising edge for every two rising clock edges."""
    time = data["time"]
    clock = crossings(time, data["v(clk)"], vdd / 2)
    output = crossings(time, data["v(q)"], vdd / 2)
    window = (clock[len(clock) // 3], clock[-1])
    clocks = np.count_nonzero((clock >= window[0]) & (clock < window[1]))
    outputs = np.count_nonzero((output >= window[0]) & (output < window[1]))
    return clocks >= 8 and abs(2 * outputs - clocks) <= 1


def tspc_row(folder, corner, wn):
    vdd = CORNERS[corner][2]
    name = f"tspc_{corner}_{wn}"
    data = simulate(folder, name, tspc_deck(corner, wn, DELAY_CLOCK_HZ, "12n", f"{name}.txt"))
    time, source, target = data["time"], data["v(clk)"], data["v(q)"]
    rise = edge_delays(time, source, target, vdd, "rising", "rising", 3e-9)
    fall = edge_delays(time, source, target, vdd, "rising", "falling", 3e-9)

    highest = 0.0
    for frequency in TOGGLE_CLOCKS_HZ:
        name = f"tspc_{corner}_{wn}_{frequency / 1e9:g}g"
        stop = f"{TOGGLE_CYCLES / frequency + 100e-12:.4g}"
        data = simulate(folder, name, tspc_deck(corner, wn, frequency, stop, f"{name}.txt"))
        if not toggles(data, vdd):
            break
        highest = frequency
    return rise, fall, highest


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/tables")
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["# inverters drive a like inverter; tspc stages clocked by a wn 4 um inverter drive a like stage's clock",
             f"# pmos width {PMOS_RATIO:g} x nmos, l {LENGTH_UM} um, fingers of at most {FINGER_UM:g} um",
             f"# toggle_max_ghz: highest of {', '.join(f'{f / 1e9:g}' for f in TOGGLE_CLOCKS_HZ)} GHz that divides by 2 (0: none)",
             "cell corner wn_um rise_ps fall_ps mean_ps toggle_max_ghz"]
    # one ngspice process a row, rows in parallel up to hyalo/ngspice.py's limit
    with ThreadPoolExecutor(ngspice.processes()) as pool:
        inverters = {(corner, wn): pool.submit(inverter_row, folder, corner, wn) for corner in CORNERS for wn in WIDTHS_UM}
        stages = {(corner, wn): pool.submit(tspc_row, folder, corner, wn) for corner in CORNERS for wn in WIDTHS_UM}
        for corner in CORNERS:
            for wn in WIDTHS_UM:
                rise, fall = inverters[corner, wn].result()
                lines.append(f"inv {corner} {wn:g} {rise * 1e12:.1f} {fall * 1e12:.1f} {(rise + fall) * 5e11:.1f} -")
            for wn in WIDTHS_UM:
                rise, fall, highest = stages[corner, wn].result()
                lines.append(f"tspc {corner} {wn:g} {rise * 1e12:.1f} {fall * 1e12:.1f} {(rise + fall) * 5e11:.1f} {highest / 1e9:g}")
    (folder / "delay.txt").write_text("\n".join(lines) + "\n")
    print(f"wrote {folder / 'delay.txt'} ({len(lines) - 4} rows)")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"delay_tables: {error}")
