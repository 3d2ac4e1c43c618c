"""Frequency and amplitude of HYALO from block simulations: harmonic balance of its tank.

The oscillator settles where the tank takes no current at the fundamental:

    Y_coil(f) + Y_core(v, A, f, V3) + Y_bank(b, f) = 0                            (1)

Its imaginary part gives the frequency f and its real part the amplitude A, the peak of the
differential fundamental, in band b at vtune v. Each admittance comes from a run at the corner:

Y_coil(f)     .ac of the tank coil alone, with its loss and its own capacitance
              (bench/model_coil.sp).
Y_bank(b, f)  .ac of the analog top without its coil (circuit/hyalo_open.sp), at its operating
              point, with each bit set alone, less band 0: each bit's units on less off, with
              their wiring in the extracted core. The bits add within about 1 fF
              (bench/model_bank.sp).
Y_core        the analog top without its coil, in band 0, driven across the tank by a sine of
              peak A at f with its common mode left free (bench/model_drive.sp). The
              fundamental of the drive's current over that of its voltage is G + j 2 pi f C: the
              varactors' C-V under the swing, the pairs' capacitance and negative conductance
              under the swing, the fixed capacitors, the buffer's input and the wiring.

The third harmonic. Under a pure sine the core draws I3 at 3 f, and a real tank turns it into a
third harmonic V3 of 3 to 8 % of A, which moves C by up to tens of fF near the top of the swing.
Each point is driven twice, with the fundamental alone and then with a first guess of V3 added.
The two give the core's admittance at 3 f under the swing, y33 = dI3 / dV3, and the change of C
and G along V3, taken as linear. The tank of band b then holds

    V3 = -I3 / (y33 + Y_coil(3 f) + Y_bank(b, 3 f))                               (2)

and C = C_alone + (V3 / V3_driven) C_third, the real part of the ratio, and likewise G.

Each quantity of a point (C_alone, G_alone, C_third, G_third, I3, y33, V3_driven) is a quadratic in
A through three amplitudes at 0.6 V and F_DRIVE; at 0.2 and 1.0 V it is shifted by the difference
at the middle amplitude, and in f it follows the slope between F_DRIVE and F_SECOND there.

Quad mode. The drives hold quad low. The quadrature divider alone, driven across the tank at the
middle amplitude and F_DRIVE, running and then stopped (bench/model_quad.sp), gives the admittance
Y_quad that it adds across the tank when it runs, taken as constant over bands, vtunes and swings,
and added to (1) for the bands in quad mode.
"""
import cmath
import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import fsolve

from hyalo.decks import simulate
from hyalo.design import BANDS, CARRIER_MHZ, TUNES, VCAL
from hyalo.measure import MeasurementError, phasor, read_wrdata

CHARACTERISED_TUNE = VCAL

# the drive: at the carrier, at three amplitudes (fractions of vdd) that bracket every band's
# swing at the three corners, 0.69 to 0.80 vdd
F_DRIVE = CARRIER_MHZ * 1e6
# a second frequency at the middle amplitude gives each quantity's slope in f
F_SECOND = 2.30e9
SWINGS = (0.66, 0.74, 0.82)
STOP = 80e-9
# the core settles in the first 40 ns, mostly the varactor gates' 17 ns; the two windows must agree
WINDOWS = ((40e-9, 60e-9), (60e-9, 80e-9))
MAX_DRIFT_FF = 2.0
MAX_DRIFT_MS = 0.05

# a solved swing may lie this far outside the driven ones, in fractions of vdd
SWING_MARGIN = 0.03

DRIVE_COLUMNS = ["v(tank_p)", "v(tank_n)", "i(vdrive_p)", "i(vdrive_n)"]

# bench/model_quad.sp: running until quad falls at 16 ns, stopped from 6 ns after it
QUAD_WINDOWS = ((6e-9, 16e-9), (22e-9, 28e-9))

# band 0 and each bit alone, as bench/model_bank.sp writes them
BANK_FILES = {0: "band0.txt", 1: "bit0.txt", 2: "bit1.txt", 4: "bit2.txt"}
BANK_CODES = tuple(BANK_FILES)


def read_admittance(path):
    data = read_wrdata(path, ["conductance", "susceptance"])
    return data["time"], data["conductance"] + 1j * data["susceptance"]


class Admittance:
    """A complex admittance tabulated against frequency, between its points by a cubic spline."""

    def __init__(self, frequencies, values):
        self.frequencies = np.asarray(frequencies)
        self.spline = CubicSpline(self.frequencies, np.asarray(values))

    def __call__(self, f):
        if not self.frequencies[0] <= f <= self.frequencies[-1]:
            raise MeasurementError(f"{f / 1e9:.3f} GHz lies outside the .ac runs")
        return complex(self.spline(f))

    def capacitance(self, f):
        return self(f).imag / (2 * math.pi * f)


def drive(corner, name, tune, swing, f, third=0j):
    """Admittance at the fundamental f and the current at 3 f, referred to the fundamental's phase."""
    # the third harmonic's phase in degrees of a sine; a cosine is the sine at 90
    phase = math.degrees(cmath.phase(third)) + 90 if third else 90
    parameters = {"tune": tune, "swing": swing, "f": f, "third": abs(third), "phase": phase, "stop": STOP}
    folder, _ = simulate(corner, name, "model_drive.sp", parameters, ["drive.txt"])
    data = read_wrdata(folder / "drive.txt", DRIVE_COLUMNS)
    time = data["time"]
    voltage = data["v(tank_p)"] - data["v(tank_n)"]
    # a source's current flows from its + node through it, so the drive feeds -i into tank_p
    current = (data["i(vdrive_n)"] - data["i(vdrive_p)"]) / 2
    found = []
    for start, stop in WINDOWS:
        fundamental = phasor(time, voltage, f, start, stop)
        turn = abs(fundamental) / fundamental
        found.append((phasor(time, current, f, start, stop) / fundamental,
                      phasor(time, current, 3 * f, start, stop) * turn ** 3))
    (early, _), (late, third_current) = found
    omega = 2 * math.pi * f
    drift_ff = abs(late.imag - early.imag) / omega * 1e15
    drift_ms = abs(late.real - early.real) * 1e3
    if not (drift_ff <= MAX_DRIFT_FF and drift_ms <= MAX_DRIFT_MS):
        raise MeasurementError(f"{name}: the driven core still moves {drift_ff:.2f} fF and {drift_ms:.3f} mS between its windows")
    return {"admittance": late, "third_current": third_current, "third": third, "frequency": f}


def quad_load(corner, swing, f):
    """Admittance across the tank that the running quadrature divider adds at f, against it stopped."""
    folder, _ = simulate(corner, "freq_quad", "model_quad.sp", {"swing": swing, "f": f}, ["quad.txt"])
    data = read_wrdata(folder / "quad.txt", DRIVE_COLUMNS)
    time = data["time"]
    voltage = data["v(tank_p)"] - data["v(tank_n)"]
    current = (data["i(vdrive_n)"] - data["i(vdrive_p)"]) / 2
    running, stopped = (phasor(time, current, f, *window) / phasor(time, voltage, f, *window) for window in QUAD_WINDOWS)
    return running - stopped


def harmonic_quantities(alone, third):
    """What one drive point gives: the fundamental alone, and the change that the driven V3 makes."""
    omega = 2 * math.pi * alone["frequency"]
    return {
        "c_alone": alone["admittance"].imag / omega,
        "g_alone": alone["admittance"].real,
        "c_third": (third["admittance"].imag - alone["admittance"].imag) / omega,
        "g_third": third["admittance"].real - alone["admittance"].real,
        "i3": alone["third_current"],
        "y33": (third["third_current"] - alone["third_current"]) / third["third"],
        "v3": third["third"],
    }


class Model:
    """The tank's admittance (1) from the runs, and its solution in each band."""

    def __init__(self, coil, bank, points, vdd, quad_load):
        self.coil = coil
        self.bank_bits = bank
        self.quad_load = quad_load
        self.vdd = vdd
        self.swings = [fraction * vdd for fraction in SWINGS]
        middle = self.swings[1]
        base = {key: harmonic_quantities(*points[key]) for key in points}
        names = list(base[CHARACTERISED_TUNE, middle, F_DRIVE])
        # each quantity: a quadratic in A at 0.6 V and F_DRIVE, shifted for vtune and sloped in f
        # by the runs at the middle amplitude
        self.curves = {}
        for name in names:
            values = [base[CHARACTERISED_TUNE, swing, F_DRIVE][name] for swing in self.swings]
            curve = np.polyfit(self.swings, values, 2)
            at_middle = base[CHARACTERISED_TUNE, middle, F_DRIVE][name]
            slope = (base[CHARACTERISED_TUNE, middle, F_SECOND][name] - at_middle) / (F_SECOND - F_DRIVE)
            shifts = {tune: base[tune, middle, F_DRIVE][name] - at_middle for tune in TUNES}
            self.curves[name] = (curve, shifts, slope)

    def quantity(self, name, tune, swing, f):
        curve, shifts, slope = self.curves[name]
        return np.polyval(curve, swing) + shifts[tune] + slope * (f - F_DRIVE)

    def bank(self, band, f):
        return sum((self.bank_bits[1 << bit](f) - self.bank_bits[0](f) for bit in range(3) if (band >> bit) & 1), 0j)

    def third_harmonic(self, band, tune, swing, f):
        """V3 that the tank of band b holds, (2)."""
        q = lambda name: self.quantity(name, tune, swing, f)
        return -q("i3") / (q("y33") + self.coil(3 * f) + self.bank(band, 3 * f))

    def admittance(self, band, tune, swing, f, quad=False):
        """Left side of (1), in quad mode with the divider's load."""
        q = lambda name: self.quantity(name, tune, swing, f)
        # the core's change with V3 is taken as linear, along the driven V3
        share = (self.third_harmonic(band, tune, swing, f) / q("v3")).real
        capacitance = q("c_alone") + share * q("c_third")
        conductance = q("g_alone") + share * q("g_third")
        load = self.quad_load if quad else 0j
        return self.coil(f) + conductance + 2j * math.pi * f * capacitance + self.bank(band, f) + load

    def solve(self, band, tune, quad=False):
        """Frequency in MHz and swing in V where (1) holds."""
        def balance(x):
            total = self.admittance(band, tune, x[1], x[0] * 1e9, quad)
            return [total.imag * 1e3, total.real * 1e3]
        start = [F_DRIVE / 1e9, float(self.swings[1])]
        solution, _, status, message = fsolve(balance, start, full_output=True)
        residual = max(abs(value) for value in balance(solution))
        if status != 1 or residual > 1e-6:
            raise MeasurementError(f"band {band} at {tune} V: (1) has no solution ({message.strip()})")
        f_ghz, swing = solution
        margin = SWING_MARGIN * self.vdd
        if not self.swings[0] - margin <= swing <= self.swings[-1] + margin:
            raise MeasurementError(f"band {band} at {tune} V: swing {swing:.3f} V lies outside the driven "
                                   f"{self.swings[0]:.3f} to {self.swings[-1]:.3f} V")
        return f_ghz * 1e3, swing

    def solve_all(self, quad=False):
        """{(band, vtune): (MHz, V)} for every band at every vtune."""
        return {(band, tune): self.solve(band, tune, quad) for band in BANDS for tune in TUNES}

    def unit_capacitance_ff(self, bit):
        """One unit of a bit, on less off, at F_DRIVE."""
        units = 1 << bit
        return (self.bank_bits[1 << bit].capacitance(F_DRIVE) - self.bank_bits[0].capacitance(F_DRIVE)) / units * 1e15


def characterise(corner):
    """Run every block simulation of (1) at this corner and return the model.

    The drives start beside the coil and bank runs, and hyalo/ngspice.py holds the number of
    processes at once to the cores that it may use.
    """
    def coil_run():
        folder, _ = simulate(corner, "freq_coil", "model_coil.sp", outputs=["coil.txt"])
        return Admittance(*read_admittance(folder / "coil.txt"))

    def bank_run():
        folder, _ = simulate(corner, "freq_bank", "model_bank.sp", {"tune": CHARACTERISED_TUNE}, list(BANK_FILES.values()))
        return {code: Admittance(*read_admittance(folder / name)) for code, name in BANK_FILES.items()}

    swings = [fraction * corner.vdd for fraction in SWINGS]
    points = [(CHARACTERISED_TUNE, swing, F_DRIVE) for swing in swings]
    points += [(tune, swings[1], F_DRIVE) for tune in TUNES if tune != CHARACTERISED_TUNE]
    points += [(CHARACTERISED_TUNE, swings[1], F_SECOND)]

    with ThreadPoolExecutor(len(points) + 3) as pool:
        coil = pool.submit(coil_run)
        bank = pool.submit(bank_run)
        quad = pool.submit(quad_load, corner, swings[1], F_DRIVE)

        def both(point):
            tune, swing, f = point
            label = f"freq_drive_{int(round(tune * 10)):02d}_{int(round(swing * 1000))}mv_{int(round(f / 1e6))}mhz"
            alone = drive(corner, label + "_alone", tune, swing, f)
            # first guess of V3: the core's small-signal admittance at 3 f with the coil
            third = -alone["third_current"] / (coil.result()(3 * f) + bank.result()[0](3 * f))
            return alone, drive(corner, label + "_third", tune, swing, f, third)

        runs = dict(zip(points, pool.map(both, points)))
        return Model(coil.result(), bank.result(), runs, corner.vdd, quad.result())
