"""Frequency and amplitude of HYALO from block simulations: harmonic balance of its tank.

The oscillator settles where the tank takes no current at the fundamental:

    Y_coil(f) + Y_core(v, A, f, V3) + Y_bank(b, f) = 0                            (1)

Its imaginary part gives the frequency f and its real part the amplitude A, the peak of the
differential fundamental, in band b at vtune v. Each admittance comes from a run at the corner:

Y_coil(f)     .ac of the tank coil alone, with its loss and its own capacitance.
Y_bank(b, f)  .ac of the analog top without its coil, at its operating point, with each bit set
              alone, less band 0: each bit's units on less off, with their wiring in the
              extracted core. The bits add within about 1 fF.
Y_core        the analog top without its coil, in band 0, driven across the tank by a sine of
              peak A at f with its common mode left free. The fundamental of the drive's current
              over that of its voltage is G + j 2 pi f C: the varactors' C-V under the swing, the
              pairs' capacitance and negative conductance under the swing, the fixed capacitors,
              the buffer's input and the wiring.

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
"""
import cmath
import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import fsolve

from hyalo.decks import bit_levels, fixture, simulate
from hyalo.measure import MeasurementError, phasor, read_wrdata

BANDS = range(8)
TUNES = (0.2, 0.6, 1.0)
CHARACTERISED_TUNE = 0.6

# the drive: at the carrier, at three amplitudes (fractions of vdd) that bracket every band's
# swing at the three corners, 0.69 to 0.80 vdd
F_DRIVE = 2.14e9
# a second frequency at the middle amplitude gives each quantity's slope in f
F_SECOND = 2.30e9
SWINGS = (0.66, 0.74, 0.82)
STOP = 80e-9
STEPS_PER_PERIOD = 64
# the core settles in the first 40 ns, mostly the varactor gates' 17 ns; the two windows must agree
WINDOWS = ((40e-9, 60e-9), (60e-9, 80e-9))
MAX_DRIFT_FF = 2.0
MAX_DRIFT_MS = 0.05

# .ac grid, up to three times the highest band
AC_START = 1.5e9
AC_STOP = 8e9
AC_POINTS = 131

# a solved swing may lie this far outside the driven ones, in fractions of vdd
SWING_MARGIN = 0.03

DRIVE_COLUMNS = ["v(xdut.tank_p)", "v(xdut.tank_n)", "i(vdrive_p)", "i(vdrive_n)"]


def coil_deck(corner):
    return "\n".join([
        "tank coil alone",
        f".include {corner.header}",
        f".include {corner.netlist}",
        "xcoil p n 0 tank_coil",
        "* 1 Gohm gives the coil's nodes a dc path",
        "rground p 0 1g",
        "idrive n p dc 0 ac 1",
        ".control",
        f"ac lin {AC_POINTS} {AC_START:.6g} {AC_STOP:.6g}",
        "let admittance = 1 / (v(p) - v(n))",
        "let conductance = real(admittance)",
        "let susceptance = imag(admittance)",
        "set wr_singlescale", "set wr_vecnames",
        "wrdata coil.txt conductance susceptance",
        ".endc", ".end"]) + "\n"


BANK_CODES = (0, 1, 2, 4)


def small_signal_deck(corner):
    """The top without its coil at its operating point, band 0 and each bit alone."""
    lines = ["itest xdut.tank_n xdut.tank_p dc 0 ac 1", ".control", "set wr_singlescale", "set wr_vecnames"]
    for code in BANK_CODES:
        lines += [f"alter vband{bit} dc = {level:.6g}" for bit, level in enumerate(bit_levels(code, corner.vdd))]
        lines += ["op", f"ac lin {AC_POINTS} {AC_START:.6g} {AC_STOP:.6g}",
                  "let admittance = 1 / (v(xdut.tank_p) - v(xdut.tank_n))",
                  "let conductance = real(admittance)",
                  "let susceptance = imag(admittance)",
                  f"wrdata code{code}.txt conductance susceptance"]
    lines += [".endc", ".end"]
    return fixture(corner, False, f"{CHARACTERISED_TUNE:.6g}", bit_levels(0, corner.vdd), "\n".join(lines), coil=False)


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


def drive_deck(corner, tune, swing, f, third):
    """The top without its coil, band 0, driven across the tank; third is the complex V3 against a cosine fundamental."""
    step = 1 / f / STEPS_PER_PERIOD
    # sin(... phase) with the phase in degrees; a cosine is the sine at 90
    phase = math.degrees(cmath.phase(third)) + 90 if third else 90
    extra = "\n".join([
        "* drive across the tank with its common mode free: the fundamental in series with the third harmonic",
        f"vdrive_p xdut.tank_p third_p dc 0 sin(0 {swing / 2:.6g} {f:.6g} 0 0 90)",
        f"vdrive_n xdut.tank_n third_n dc 0 sin(0 {-swing / 2:.6g} {f:.6g} 0 0 90)",
        f"vthird_p third_p common_mode dc 0 sin(0 {abs(third) / 2:.6g} {3 * f:.6g} 0 0 {phase:.6g})",
        f"vthird_n third_n common_mode dc 0 sin(0 {-abs(third) / 2:.6g} {3 * f:.6g} 0 0 {phase:.6g})",
        ".control",
        "save " + " ".join(DRIVE_COLUMNS),
        f"tran {step:.6g} {STOP:.6g} 0 {step:.6g}",
        "set wr_singlescale", "set wr_vecnames",
        "wrdata drive.txt " + " ".join(DRIVE_COLUMNS),
        ".endc", ".end"])
    return fixture(corner, False, f"{tune:.6g}", bit_levels(0, corner.vdd), extra, coil=False)


def drive(corner, name, tune, swing, f, third=0j):
    """Admittance at the fundamental f and the current at 3 f, referred to the fundamental's phase."""
    folder, _ = simulate(corner, name, drive_deck(corner, tune, swing, f, third), ["drive.txt"])
    data = read_wrdata(folder / "drive.txt", DRIVE_COLUMNS)
    time = data["time"]
    voltage = data["v(xdut.tank_p)"] - data["v(xdut.tank_n)"]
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

    def __init__(self, coil, bank, points, vdd):
        self.coil = coil
        self.bank_bits = bank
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

    def admittance(self, band, tune, swing, f):
        """Left side of (1)."""
        q = lambda name: self.quantity(name, tune, swing, f)
        # the core's change with V3 is taken as linear, along the driven V3
        share = (self.third_harmonic(band, tune, swing, f) / q("v3")).real
        capacitance = q("c_alone") + share * q("c_third")
        conductance = q("g_alone") + share * q("g_third")
        return self.coil(f) + conductance + 2j * math.pi * f * capacitance + self.bank(band, f)

    def solve(self, band, tune):
        """Frequency in MHz and swing in V where (1) holds."""
        def balance(x):
            total = self.admittance(band, tune, x[1], x[0] * 1e9)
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

    def solve_all(self):
        """{(band, vtune): (MHz, V)} for every band at every vtune."""
        return {(band, tune): self.solve(band, tune) for band in BANDS for tune in TUNES}

    def unit_capacitance_ff(self, bit):
        """One unit of a bit, on less off, at F_DRIVE."""
        units = 1 << bit
        return (self.bank_bits[1 << bit].capacitance(F_DRIVE) - self.bank_bits[0].capacitance(F_DRIVE)) / units * 1e15


def characterise(corner, threads=2):
    """Run every block simulation of (1) at this corner and return the model."""
    folder, _ = simulate(corner, "freq_coil", coil_deck(corner), ["coil.txt"])
    coil = Admittance(*read_admittance(folder / "coil.txt"))
    folder, _ = simulate(corner, "freq_small_signal", small_signal_deck(corner), [f"code{code}.txt" for code in BANK_CODES])
    bank = {code: Admittance(*read_admittance(folder / f"code{code}.txt")) for code in BANK_CODES}
    core = bank[0]

    swings = [fraction * corner.vdd for fraction in SWINGS]
    points = [(CHARACTERISED_TUNE, swing, F_DRIVE) for swing in swings]
    points += [(tune, swings[1], F_DRIVE) for tune in TUNES if tune != CHARACTERISED_TUNE]
    points += [(CHARACTERISED_TUNE, swings[1], F_SECOND)]

    def both(point):
        tune, swing, f = point
        label = f"freq_drive_{int(round(tune * 10)):02d}_{int(round(swing * 1000))}mv_{int(round(f / 1e6))}mhz"
        alone = drive(corner, label + "_alone", tune, swing, f)
        # first guess of V3: the core's small-signal admittance at 3 f with the coil
        third = -alone["third_current"] / (coil(3 * f) + core(3 * f))
        return alone, drive(corner, label + "_third", tune, swing, f, third)

    with ThreadPoolExecutor(threads) as pool:
        runs = dict(zip(points, pool.map(both, points)))
    return Model(coil, bank, runs, corner.vdd)
