Crossings of the ranges
=======================

Each block's shortest bench, the settle bench and the model bench were run once outside
CI (``make crossings``, which uses ``tools/crossings.toml``) at four crossings of the
specification's ranges that the three sign-off corners leave out. The figures come from
the schematic, and the phase noise from the model bench on the schematic. Every figure
below meets the limit of its row in the sign-off configuration. The calibrate bench was
not run at these crossings.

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
     - 107
     - 160
     - 67
     - 201
   * - least swing (V, differential peak)
     - 0.80
     - 0.89
     - 0.87
     - 0.82
   * - lowest and highest frequency (MHz)
     - 1937 to 2437
     - 1813 to 2328
     - 1966 to 2472
     - 1792 to 2297
   * - least band overlap (MHz)
     - 117
     - 114
     - 109
     - 118
   * - largest drift within a tank window (MHz)
     - 0.14
     - 0.23
     - 0.09
     - 0.21
   * - loop gain, least over the bands
     - 2.98
     - 3.42
     - 3.41
     - 2.95
   * - tail noise reduction (dB)
     - 9.3
     - 9.6
     - 9.9
     - 8.8
   * - enable to full LO swing (ns)
     - 13.6
     - 21.4
     - 25.8
     - 14.1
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
     - 0.12
     - 0.07
     - 0.16
     - 0.13
   * - phase noise at 1 MHz, model (dBc/Hz)
     - -113.8
     - -113.2
     - -113.1
     - -114.0
   * - divider ratio
     - 4.000
     - 4.000
     - 4.000
     - 4.000

The least tail margin while oscillating (67 mV) and the slowest start-up (25.8 ns) are
both at slow transistors with fast passives, where the lower rppd value of the replica's
resistor puts the common source lowest (0.26 V). The highest frequency comes closest to
its limit at fast transistors with slow passives (2297 MHz against at least 2280 MHz),
where the MIM capacitors are largest. The phase noise is within 1.1 to 2.0 dB of
-112 dBc/Hz at every crossing; the tail's own noise through the pushing is the largest
term at each of them.
