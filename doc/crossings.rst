Crossings of the ranges
=======================

Each block's shortest bench, the settle bench and the model bench were run once outside CI
(``make crossings``, which uses ``tools/crossings.toml``) at four crossings of the
specification's ranges that the three sign-off corners leave out, on the tree of 80857d8
(KLU in every deck without .noise, the model bench with the supply steps, 10 ps steps in the
startup and settle runs). The op, startup, tailnoise, loopgain, tank, settle and model
benches ran on the extracted core (``build/extracted/core_merged.spice``) with the other
blocks as schematics. The lostab, holdsettle and blocks benches hold no part of the core or
of the bias. Every figure below meets the limit of its row in the sign-off configuration.
The model bench stopped at ff, 1.26 V, 85 C with slow passives, so that crossing has no
phase-noise or pushing figure (see below). The calibrate bench was not run at these
crossings.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 1.14 V, 85 C, passives bcs
     - ss, 1.26 V, -20 C, passives wcs
     - ss, 1.14 V, -20 C, passives bcs
     - ff, 1.26 V, 85 C, passives wcs
   * - tail margin at the operating point (mV)
     - 133
     - 188
     - 104
     - 225
   * - tail margin while oscillating (mV)
     - 105
     - 158
     - 65
     - 200
   * - least swing (V, differential peak)
     - 0.80
     - 0.89
     - 0.87
     - 0.82
   * - lowest and highest frequency (MHz)
     - 1955 to 2451
     - 1824 to 2329
     - 1979 to 2477
     - 1807 to 2306
   * - least band overlap (MHz)
     - 117
     - 112
     - 108
     - 116
   * - largest drift within a tank window (MHz)
     - 0.15
     - 0.23
     - 0.10
     - 0.22
   * - loop gain, least over the bands
     - 3.00
     - 3.44
     - 3.44
     - 2.97
   * - tail noise reduction (dB)
     - 10.0
     - 10.4
     - 10.6
     - 9.8
   * - enable to full LO swing (ns)
     - 13.5
     - 21.5
     - 25.9
     - 14.0
   * - LO inverter bias loop phase margin (deg)
     - 82
     - 78
     - 78
     - 87
   * - vtune settling with 100 pF (ns)
     - 10
     - 34
     - 83
     - 7
   * - frequency error when the first window opens (MHz)
     - 0.14
     - 0.06
     - 0.21
     - 0.15
   * - phase noise at 1 MHz, model (dBc/Hz)
     - -114.7
     - -114.0
     - -114.6
     - stopped
   * - pushing by vdd at 1 MHz, largest (MHz/V)
     - 24.7
     - 19.4
     - 16.9
     - stopped
   * - model frequency error at vcal, worst band (%)
     - 0.025
     - 0.065
     - 0.129
     - stopped
   * - vvar below vdd in run mode (mV)
     - 1.7
     - 0.4
     - 0.2
     - 2.7
   * - divider ratio
     - 4.000
     - 4.000
     - 4.000
     - 4.000

The least tail margin while oscillating (65 mV) and the slowest start-up (25.8 ns) are
both at slow transistors with fast passives, where the lower rppd value of the replica's
resistor puts the common source lowest. The band edges come closest to their
limits at the two crossings of transistors against passives: the lowest frequency is
1979 MHz (at most 2000 MHz) at slow transistors with fast passives, where the MIM
capacitors are smallest, and the highest is 2306 MHz (at least 2280 MHz) at fast
transistors with slow passives, where they are largest. The first run on the extracted
core gave 1990.5 MHz at the first of these, and the fixed capacitor was enlarged
(``doc/notes.rst``). The phase noise is within 2.0 to 2.7 dB of -112 dBc/Hz at the three crossings that gave
it, and the tail's own noise through the pushing is the largest term at each of them. The
pushing by vdd was largest at fast transistors with slow passives in the run before the
supply steps moved into the model bench (26.8 MHz/V in band 1 at 2140 MHz, on the tree of
ea22097); the model bench now stops there before its steps.

At ff, 1.26 V, 85 C with slow passives the model bench stopped in its characterisation: a
driven run of the core without its coil (1033 mV, vtune 0.6 V, 2.14 GHz, fundamental
alone) moved 2.41 fF between its two windows, against the bench's own bound of 2.0 fF. The
same run on the design before the supply change, with the same header, moved 2.31 fF, so
the driven run's settling at the largest swing sets it, not vvar. On the tree of 80857d8 the
same run moved 2.41 fF again. The case stays open in ``signoff/pending``.

Quadrature divider
------------------

The quad and quad_range benches ran once at the four crossings (``make crossings``) on the
tree of b0e3b98, which adds the quadrature divider and the LO drivers' park device, and the
quad_low_top and calibrate_quad benches on the tree of 4340c7b, whose divider is the same. The
lostab and blocks benches ran again there, since the park device sits on each LO driver's gate.
Every figure meets the limit of its row in the sign-off configuration, except the power in
quad mode at ff, 1.26 V, 85 C with slow passives (6.80 mW), whose row, like the
specification's power, holds at the typical corner alone. The divider's input
stays on the tank with quad low (16 to 18 fF a side), which lowers every band by about 4 to
5 MHz, so the frequencies of the first table, from the tree before it, read that much high
now; the closest, the highest frequency at slow transistors with fast passives, keeps about
20 MHz above its limit. These benches were not run again at the crossings.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 1.14 V, 85 C, passives bcs
     - ss, 1.26 V, -20 C, passives wcs
     - ss, 1.14 V, -20 C, passives bcs
     - ff, 1.26 V, 85 C, passives wcs
   * - quadrature error (deg)
     - 0.006
     - 0.020
     - 0.007
     - 0.018
   * - duty cycle of the four outputs at 2.14 GHz (%)
     - 50.11
     - 50.35
     - 49.83
     - 50.41 to 50.42
   * - least swing into the mixer load (V)
     - 1.17
     - 1.32
     - 1.19
     - 1.29
   * - block's vdd current, quad high (mA)
     - 1.99
     - 1.79
     - 1.55
     - 2.33
   * - block's vdd current, quad low (uA)
     - 0.56
     - 0.42
     - 0.18
     - 0.85
   * - tank's step when quad changes (MHz)
     - 1.60
     - 1.72
     - 1.41
     - 1.98
   * - divides with I leading Q at 1.8, 2.0, 2.25 and 2.5 GHz
     - yes
     - yes
     - yes
     - yes
   * - top with quad tied low against the whole top: tank (MHz), supply current (uA)
     - 0.039, 0.23
     - 0.057, 0.001
     - 0.035, 0.000
     - 0.062, 0.26
   * - calibrates in quad mode, chosen band (calibrate_quad)
     - yes, 4
     - yes, 1
     - yes, 5
     - yes, 1
   * - spares below and above 2.14 GHz in quad mode (MHz)
     - 77.6, 87.5
     - 82.7, 117.8
     - 88.5, 59.8
     - 108.0, 95.7
   * - power after done in quad mode (mW)
     - 5.61
     - 5.79
     - 4.78
     - 6.80
   * - LO inverter bias loop phase margin (deg)
     - 82
     - 78
     - 78
     - 87
   * - lo_p duty cycle (%)
     - 50.7
     - 49.7
     - 50.6
     - 50.7

Power-up and calibration
------------------------

One calibration of the whole IP from a cold supply was run at the slow corner
(``make powerup-calibrate``, ``bench/calibrate_powerup.sp``) on the tree of ea22097, before
the run-time changes: vdd and iref rise over 100 ns
and en rises at 2.1 us, 2 us after vdd has settled, so every bias filter has only the time
that the ports allow. The trials counted 159 (band 4), 166 (band 2) and 162 (band 3), the
same counts as the calibrate bench from a settled bias at that corner, and band 2 was
chosen, with 94.7 MHz of spare below 2.14 GHz and 69.1 MHz above it. done rose 1.372 us
after en.

Pushing from a step against a sine
----------------------------------

The supply step, then in the pushing bench, was checked against a sine of 20 mV at 1 MHz on
vdd at two points (``make pushing-sine``, on the tree of ea22097). The sine's response is fitted over two periods, from
0.5 us after it starts.

.. list-table::
   :header-rows: 1

   * - Point
     - step: in phase, in quadrature, magnitude (MHz/V)
     - sine: in phase, in quadrature, magnitude (MHz/V)
   * - tt, band 3, vtune 0.46 V (2111.7 MHz)
     - -7.8, -12.2, 14.5
     - -6.7, -11.5, 13.3
   * - fast, band 4, vtune 0.56 V (2138 MHz)
     - -29.1, -8.7, 30.4
     - -26.3, -7.0, 27.2

The step reads 9 to 12 % above the sine. Part of the difference is the filters' slow ramp
after the step, which the step leaves out and which adds about 1 MHz/V in quadrature of
the other sign. The tt point ran with the 4 um bypass, which is off in run mode.
