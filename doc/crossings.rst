Crossings of the ranges
=======================

Each block's shortest bench, the settle bench and the model bench were run once outside
CI (``make crossings``, which uses ``tools/crossings.toml``) at four crossings of the
specification's ranges that the three sign-off corners leave out. The op, startup,
tailnoise, loopgain, tank, settle and model benches ran on the extracted core
(``build/extracted/core_merged.spice``) with the other blocks as schematics, and the
phase noise comes from the model bench on that netlist. The lostab, holdsettle and
blocks benches hold no part of the core, so their figures below are from the earlier run
of the same schematics. Every figure meets the limit of its row in the sign-off
configuration. The calibrate bench was not run at these crossings.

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
     - 0.14
     - 0.21
     - 0.09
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
     - 21.4
     - 25.8
     - 13.9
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
     - 0.13
     - 0.10
     - 0.18
     - 0.15
   * - phase noise at 1 MHz, model (dBc/Hz)
     - -114.1
     - -113.6
     - -114.3
     - -113.5
   * - divider ratio
     - 4.000
     - 4.000
     - 4.000
     - 4.000

The least tail margin while oscillating (65 mV) and the slowest start-up (25.8 ns) are
both at slow transistors with fast passives, where the lower rppd value of the replica's
resistor puts the common source lowest (0.26 V). The band edges come closest to their
limits at the two crossings of transistors against passives: the lowest frequency is
1979 MHz (at most 2000 MHz) at slow transistors with fast passives, where the MIM
capacitors are smallest, and the highest is 2306 MHz (at least 2280 MHz) at fast
transistors with slow passives, where they are largest. The first run on the extracted
core gave 1990.5 MHz at the first of these, and the fixed capacitor was enlarged
(``doc/notes.rst``). The phase noise is within 1.5 to 2.3 dB of -112 dBc/Hz at every
crossing, and the tail's own noise through the pushing is the largest term at each of
them.
