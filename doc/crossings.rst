Crossings of the ranges
=======================

Each block's shortest bench was run once outside CI (``make crossings``, which uses
``tools/crossings.toml``) at four crossings of the specification's ranges that the
three sign-off corners leave out. The figures come from the schematic. Every figure
below meets the limit of its row in the sign-off configuration. The calibrate bench
was not run at these crossings.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 1.14 V, 85 C, passives bcs
     - ss, 1.26 V, -20 C, passives wcs
     - ss, 1.14 V, -20 C, passives bcs
     - ff, 1.26 V, 85 C, passives wcs
   * - tail margin at the operating point (mV)
     - 120
     - 153
     - 77
     - 209
   * - tail margin while oscillating (mV)
     - 80
     - 128
     - 39
     - 174
   * - least swing (V, differential peak)
     - 0.83
     - 0.81
     - 0.77
     - 0.83
   * - lowest and highest frequency (MHz)
     - 1935 to 2485
     - 1813 to 2382
     - 1970 to 2523
     - 1786 to 2351
   * - least band overlap (MHz)
     - 159
     - 172
     - 154
     - 169
   * - loop gain, least over the bands
     - 3.07
     - 3.51
     - 3.55
     - 3.01
   * - tail noise reduction (dB)
     - 9.2
     - 10.1
     - 10.4
     - 9.4
   * - enable to full LO swing (ns)
     - 10.0
     - 15.9
     - 49.7
     - 11.3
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
   * - divider ratio
     - 4.000
     - 4.000
     - 4.000
     - 4.000

The slowest start-up (49.7 ns) and the least tail margin (39 mV) are both at slow
transistors with fast passives. There the lower rppd value of the pair's gate bias
replica puts the common source lowest (0.23 V).
