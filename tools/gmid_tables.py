#!/usr/bin/env python3
"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, generated in ngspice."""
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hyalo import ngspice  # noqa: E402
from hyalo.measure import MeasurementError  # noqa: E402

LENGTHS_UM = [0.13, 0.18, 0.25, 0.3, 0.5, 1.0]
WIDTH_UM = 10.0
VDS = 0.6
TARGETS = [6, 8, 10, 12, 15, 18]
CORNERS = {"tt": ("mos_tt", 27), "slow": ("mos_ss", -20), "fast": ("mos_ff", 85)}
PARAMETERS = ["ids", "gm", "gds", "cgg", "cgsol", "cgdol", "cjd", "vdss", "vth", "sid"]
NOISE_FREQUENCIES = (1e4, 1e6)


def deck(device, length, section, temp, output):
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib")
    sign = -1 if device == "pmos" else 1
    saves = " ".join(f"@n.x1.nsg13_lv_{device}[{name}]" for name in PARAMETERS)
    return f"""gm/id sweep
.lib {models} {section}
.temp {temp}
vd d 0 {sign * VDS}
vg g 0 0
x1 d g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length}u
.control
save {saves}
dc vg 0 {sign * 1.2} {sign * 0.005}
wrdata {output} {saves}
.endc
.end
"""


def noise_deck(device, section, temp, biases, output):
    """One device a length, each drain current turned into v(out) by a 1 ohm transresistance."""
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib")
    sign = -1 if device == "pmos" else 1
    low, high = NOISE_FREQUENCIES
    lines = ["gate-referred noise", f".lib {models} {section}", f".temp {temp}", f"vd d 0 {sign * VDS}"]
    for index, length in enumerate(biases):
        # ngspice skips a noise analysis whose input source has no ac value, and says nothing
        lines += [f"vg{index} g{index} 0 0 ac 1",
                  f"vsense{index} d d{index} 0",
                  f"hsense{index} out{index} 0 vsense{index} 1",
                  f"x{index} d{index} g{index} 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length}u"]
    lines += [".control", "set appendwrite"]

    # each noise run adds a spectrum plot and an integrated one, so run k's spectrum is noise(2k - 1)
    run = 0
    for index, length in enumerate(biases):
        for vgs in biases[length]:
            run += 1
            lines += [f"alter vg{index} dc = {sign * vgs:.6g}",
                      f"noise v(out{index}) vg{index} lin 2 {low:g} {high:g}",
                      f"setplot noise{2 * run - 1}",
                      f"wrdata {output} inoise_spectrum"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    ngspice.run(folder, f"{name}.sp", text, [f"{name}.txt"])
    return np.loadtxt(folder / f"{name}.txt", ndmin=2)


def sweep(folder, device, length, corner):
    section, temp = CORNERS[corner]
    name = f"{device}_{corner}_{length}"
    data = simulate(folder, name, deck(device, length, section, temp, f"{name}.txt"))
    if data.shape[1] != 2 * len(PARAMETERS):
        sys.exit(f"unexpected columns in {name}.txt")
    columns = {key: np.abs(data[:, 2 * index + 1]) for index, key in enumerate(PARAMETERS)}
    columns["vgs"] = np.abs(data[:, 0])
    return columns


def gate_noise(folder, device, corner, biases):
    """Gate-referred noise densities in V/sqrt(Hz), {length: [{frequency: density}, ...]} in the order of biases.

    ngspice's inoise is the drain noise current over its gain from the gate,
    which is gm at these frequencies.
    """
    section, temp = CORNERS[corner]
    name = f"{device}_{corner}_noise"
    data = simulate(folder, name, noise_deck(device, section, temp, biases, f"{name}.txt"))
    count = sum(len(values) for values in biases.values())
    expected = np.tile(NOISE_FREQUENCIES, count)
    if data.shape != (len(expected), 2) or not np.allclose(data[:, 0], expected):
        sys.exit(f"{name}.txt does not hold {count} noise runs at {NOISE_FREQUENCIES} Hz")
    densities = iter(data[:, 1].reshape(count, len(NOISE_FREQUENCIES)))
    return {length: [dict(zip(NOISE_FREQUENCIES, next(densities))) for _ in values] for length, values in biases.items()}


def summarise(columns):
    ids = columns["ids"]
    valid = ids > 1e-9
    gmid = columns["gm"][valid] / ids[valid]
    rows = []
    for target in TARGETS:
        # gm/id falls monotonically with vgs above weak inversion
        above = np.nonzero(gmid >= target)[0]
        if not len(above):
            continue
        index = np.nonzero(valid)[0][above[-1]]
        width = WIDTH_UM
        cgg = columns["cgg"][index] + columns["cgsol"][index] + columns["cgdol"][index]
        rows.append({
            "gmid": target,
            "vgs": columns["vgs"][index],
            "id_per_um_ua": ids[index] / width * 1e6,
            "vdsat": columns["vdss"][index],
            "vth": columns["vth"][index],
            "cgg_per_um_ff": cgg / width * 1e15,
            "cjd_per_um_ff": columns["cjd"][index] / width * 1e15,
            "ft_ghz": columns["gm"][index] / (2 * np.pi * cgg) * 1e-9,
            "gm_gds": columns["gm"][index] / columns["gds"][index],
            "gamma": columns["sid"][index] / (4 * 1.380649e-23 * 300 * columns["gm"][index]),
        })
    return rows


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/tables")
    folder.mkdir(parents=True, exist_ok=True)
    keys = ["gmid", "vgs", "id_per_um_ua", "vdsat", "vth", "cgg_per_um_ff", "cjd_per_um_ff", "ft_ghz", "gm_gds", "gamma",
            "vn_1mhz_nv_um", "vn_10khz_nv_um"]
    lines = ["device corner l_um " + " ".join(keys)]
    for device in ("nmos", "pmos"):
        for corner in CORNERS:
            tables = {length: summarise(sweep(folder, device, length, corner)) for length in LENGTHS_UM}
            biases = {length: [row["vgs"] for row in rows] for length, rows in tables.items()}
            noise = gate_noise(folder, device, corner, biases)
            for length, rows in tables.items():
                # scaled to 1 um2 of gate, so a device of area a has the density over sqrt(a)
                root_area = math.sqrt(WIDTH_UM * length)
                for row, densities in zip(rows, noise[length]):
                    row["vn_1mhz_nv_um"] = densities[1e6] * 1e9 * root_area
                    row["vn_10khz_nv_um"] = densities[1e4] * 1e9 * root_area
                    lines.append(f"lv_{device} {corner} {length} " + " ".join(f"{row[key]:.4g}" for key in keys))
    (folder / "gmid.txt").write_text("\n".join(lines) + "\n")
    print(f"wrote {folder / 'gmid.txt'} ({len(lines) - 1} rows)")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"gmid_tables: {error}")
