"""Figures of the quad bench: quadrature error, duty cycle, swing, current, the stopped block,
and the tank's frequency step from the block's input capacitance."""
import math
import os
import sys
from pathlib import Path

import numpy as np

from hyalo.design import CARRIER_MHZ
from hyalo.measure import MeasurementError, phasor, print_figure, read_wrdata
from hyalo.quadrature import quadrature

# times of bench/quad.sp: running until quad falls at 20 ns, stopped from 6 ns after it
RUN_WINDOW = (6e-9, 20e-9)
STOP_WINDOW = (26e-9, 30e-9)
INPUT_FREQUENCY = CARRIER_MHZ * 1e6

# the tank coil's 3 nH resonates at 2.14 GHz with 1.84 pF across the tank, its own included
TANK_INDUCTANCE = 3e-9
OUTPUTS = ("lo_i_p", "lo_i_n", "lo_q_p", "lo_q_n")
COLUMNS = [f"v({name})" for name in OUTPUTS] + ["v(tank_p)", "v(tank_n)", "i(vtp)", "i(vtn)", "i(vquad_supply)"]


def input_capacitance(data, window):
    """Mean capacitance that each tank side sees into the block at the carrier, from the source currents."""
    time = data["time"]
    values = []
    for side in ("p", "n"):
        voltage = phasor(time, data[f"v(tank_{side})"], INPUT_FREQUENCY, *window)
        # the source's current leaves its positive node into the tank side
        current = -phasor(time, data[f"i(vt{side})"], INPUT_FREQUENCY, *window)
        values.append((current / voltage).imag / (2 * math.pi * INPUT_FREQUENCY))
    return float(np.mean(values))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    data = read_wrdata(folder / "quad.txt", COLUMNS)
    time = data["time"]
    outputs = {name: data[f"v({name})"] for name in OUTPUTS}

    found = quadrature(time, outputs, vdd, *RUN_WINDOW)
    middle = sum(RUN_WINDOW) / 2
    first = quadrature(time, outputs, vdd, RUN_WINDOW[0], middle)
    second = quadrature(time, outputs, vdd, middle, RUN_WINDOW[1])
    print(f"q after i {found['q_after_i']:.3f} degrees, duty "
          + ", ".join(f"{name} {value:.2f} %" for name, value in found["duty"].items())
          + ", swing " + ", ".join(f"{name} {value:.3f} V" for name, value in found["swing"].items()))
    print_figure("divided_mhz", found["frequency"] / 1e6)
    print_figure("ratio", INPUT_FREQUENCY / found["frequency"])
    print_figure("in_order", int(found["in_order"]))
    print_figure("q_after_i_deg", found["q_after_i"])
    print_figure("quad_error_deg", abs(found["error"]))
    print_figure("quad_drift_deg", abs(second["error"] - first["error"]))
    print_figure("duty_min_pct", min(found["duty"].values()))
    print_figure("duty_max_pct", max(found["duty"].values()))
    print_figure("swing_min_v", min(found["swing"].values()))

    inside = (time >= RUN_WINDOW[0]) & (time <= RUN_WINDOW[1])
    span = time[inside][-1] - time[inside][0]
    print_figure("current_ma", -np.trapezoid(data["i(vquad_supply)"][inside], time[inside]) / span * 1e3)

    # stopped
    stopped = (time >= STOP_WINDOW[0]) & (time <= STOP_WINDOW[1])
    if not np.count_nonzero(stopped) > 2:
        raise MeasurementError("the record ends before the stopped window")
    span = time[stopped][-1] - time[stopped][0]
    print_figure("stopped_current_ua", -np.trapezoid(data["i(vquad_supply)"][stopped], time[stopped]) / span * 1e6)
    print_figure("stopped_output_max_v", max(float(np.max(outputs[name][stopped])) for name in OUTPUTS))

    # the tank's step between the modes, from the input capacitance of each side in series
    running = input_capacitance(data, RUN_WINDOW)
    idle = input_capacitance(data, STOP_WINDOW)
    tank = 1 / ((2 * math.pi * INPUT_FREQUENCY) ** 2 * TANK_INDUCTANCE)
    step = -CARRIER_MHZ * (running - idle) / 2 / (2 * tank)
    print_figure("input_running_ff", running * 1e15)
    print_figure("input_stopped_ff", idle * 1e15)
    print_figure("step_mhz", step)
    print_figure("step_abs_mhz", abs(step))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"quad: {error}")
