"""The datasheet's plots from a sign-off run of signoff/hyalo.toml.

usage: datasheet_plots.py SIGNOFF_DIR PLOT_DIR
SIGNOFF_DIR is the run's folder (build/signoff/hyalo); the plots are written as PNG to PLOT_DIR.
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from hyalo.calibrate_post import COLUMNS as CALIBRATE_COLUMNS  # noqa: E402
from hyalo.decks import log_figures  # noqa: E402
from hyalo.quad_post import COLUMNS as QUAD_COLUMNS, OUTPUTS, RUN_WINDOW  # noqa: E402
from hyalo.measure import MeasurementError, crossings, read_wrdata  # noqa: E402

CORNERS = ("tt", "slow", "fast")
TUNES = ("02", "06", "10")
TERMS = ("tank", "tail_device", "tail_gate", "pair_gates", "varactor_gates", "supply")
VDD = {"tt": 1.2, "slow": 1.14, "fast": 1.26}


def read_figures(log):
    try:
        return log_figures(log)
    except MeasurementError as error:
        raise SystemExit(str(error)) from None


def tuning(run, path):
    figure, axes = plt.subplots(1, 3, figsize=(8.0, 3.4), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        measured = read_figures(run / "spec" / "tank" / corner / "post.log")
        found = read_figures(run / "spec" / "model" / corner / "command.log")
        tunes = [int(tune) / 10 for tune in TUNES]
        for band in range(8):
            line, = axis.plot(tunes, [measured[f"f_band{band}_{tune}_mhz"] for tune in TUNES], "o-", markersize=3,
                              label=f"band {band}")
            axis.plot(tunes, [found[f"f_model_band{band}_{tune}_mhz"] for tune in TUNES], "--", color=line.get_color(),
                      linewidth=0.8)
        axis.axhspan(2110, 2170, color="grey", alpha=0.15)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vtune (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("frequency (MHz)")
    axes[0].plot([], [], "k-o", markersize=3, label="transistors")
    axes[0].plot([], [], "k--", linewidth=0.8, label="model")
    figure.legend(*axes[0].get_legend_handles_labels(), fontsize=7, loc="lower center", ncol=10, frameon=False)
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    figure.savefig(path, dpi=100)


def phase_noise(run, path):
    figure, axes = plt.subplots(1, 3, figsize=(8.0, 3.0), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        found = read_figures(run / "spec" / "model" / corner / "command.log")
        points = range(5)
        offsets = [found[f"spectrum_{index}_offset_hz"] for index in points]
        for term in TERMS:
            axis.semilogx(offsets, [found[f"spectrum_{index}_{term}_dbc"] for index in points], "--", linewidth=0.9,
                          label=term.replace("_", " "))
        axis.semilogx(offsets, [found[f"spectrum_{index}_total_dbc"] for index in points], "k-o", markersize=3, label="total")
        axis.plot([1e6], [-112], "rv", markersize=6)
        axis.set_title(f"{corner}, band {found['pn_band']:.0f}", fontsize=9)
        axis.set_xlabel("offset (Hz)")
        axis.grid(alpha=0.3, which="both")
    axes[0].set_ylabel("L (dBc/Hz)")
    axes[0].set_ylim(-170, -70)
    axes[0].legend(fontsize=6, loc="lower left")
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def calibration(run, path, corner="tt"):
    data = read_wrdata(run / "spec" / "calibrate" / corner / "calibrate.txt", CALIBRATE_COLUMNS)
    time = data["time"]
    vdd = VDD[corner]
    enabled = crossings(time, data["v(en)"], vdd / 2)[0]
    band = sum((data[f"v(band{bit})"] > vdd / 2).astype(int) << bit for bit in range(3))
    edges = crossings(time, data["v(lo_p)"], vdd / 2)
    # frequency over 20 periods of the lo, placed at their middle
    periods = 20
    middles = (edges[periods:] + edges[:-periods]) / 2
    mhz = periods / (edges[periods:] - edges[:-periods]) / 1e6
    step = max(1, len(middles) // 4000)
    figure, axes = plt.subplots(3, 1, figsize=(6.0, 5.0), sharex=True)
    axes[0].plot((time - enabled) * 1e6, band, drawstyle="steps-post")
    axes[0].set_ylabel("band")
    axes[1].plot((time - enabled) * 1e6, data["v(vtune)"])
    axes[1].set_ylabel("vtune (V)")
    axes[2].plot((middles[::step] - enabled) * 1e6, mhz[::step])
    axes[2].axhline(2140, color="grey", linewidth=0.8)
    axes[2].set_ylim(1900, 2500)
    axes[2].set_ylabel("lo (MHz)")
    axes[2].set_xlabel(f"time from en ({corner}, us)")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def quadrature(run, path, corner="tt"):
    data = read_wrdata(run / "spec" / "quad" / corner / "quad.txt", QUAD_COLUMNS)
    time = data["time"]
    # the last three output periods of the settled window
    stop = RUN_WINDOW[1]
    inside = (time >= stop - 3 / 1.07e9) & (time <= stop)
    figure, axes = plt.subplots(2, 1, figsize=(6.0, 3.6), sharex=True)
    for axis, pair in zip(axes, (OUTPUTS[:2], OUTPUTS[2:])):
        for name in pair:
            axis.plot(time[inside] * 1e9, data[f"v({name})"][inside], label=name)
        axis.set_ylabel("V")
        axis.legend(fontsize=7, loc="upper right")
        axis.grid(alpha=0.3)
    axes[1].set_xlabel(f"time ({corner}, ns)")
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def main():
    run, plots = Path(sys.argv[1]), Path(sys.argv[2])
    plots.mkdir(parents=True, exist_ok=True)
    tuning(run, plots / "tuning.png")
    phase_noise(run, plots / "phase_noise.png")
    calibration(run, plots / "calibration.png")
    quadrature(run, plots / "quadrature.png")


if __name__ == "__main__":
    main()
