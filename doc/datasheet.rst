HYALO datasheet
===============

HYALO is a self-calibrating LC VCO for the receive LO of a WCDMA-band radio (2.11 to
2.17 GHz) on IHP SG13G2 at 1.2 V. A complementary cross-coupled pair drives a lumped 3 nH
coil, tuned by an accumulation-mode varactor pair on vtune and by a 3-bit binary bank of
cap_cmim capacitors with sg13_lv switches. The NMOS tail carries a 3.4 nH coil in its
source, which resonates with the source node near twice the carrier, so the tail's channel
noise is blocked where it would become phase noise, at no DC headroom. A CML buffer and
AC-coupled self-biased inverters drive the rail-to-rail LO outputs, and a TSPC
divide-by-4 feeds the band-select logic.

At enable the logic holds vtune at vcal (0.6 V), counts the divided LO in windows of eight
26 MHz reference cycles, and sets the bank's bits from the msb down, keeping each bit whose
count reaches the target word. It raises done 36 reference cycles after en and releases
vtune to the PLL's loop filter. The drawn core (pair, varactors, bank with its switches,
tail device and their capacitors) is extracted for capacitance and simulated with the
lumped coils attached; every other block is simulated as its schematic.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V
   * - en
     - input
     - A rising edge starts calibration. A low level resets the logic and stops the
       pair, tail, buffer and divider. en may rise 2 us after vdd and iref, when the bias
       filters have charged.
   * - iref
     - input
     - 50 uA reference current sourced into the pin
   * - vtune
     - input
     - tuning voltage from the PLL's loop filter, 0.2 to 1.0 V, at most 100 pF on the pin.
       Frequency rises with vtune.
   * - vcal
     - input
     - 0.6 V reference, tied to vtune during calibration
   * - ref_clk
     - input
     - 26 MHz reference clock
   * - target[7:0]
     - input
     - target count word, 165 for 2.14 GHz. One count is 13 MHz.
   * - lo_p, lo_n
     - output
     - rail-to-rail LO at the carrier, each driving two 8 um mixer switch gates and 20 fF
   * - done
     - output
     - calibration finished
   * - band[2:0]
     - output
     - chosen band, 0 the highest in frequency

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Sign-off corners
   * - supply
     - 1.14 to 1.26 V
     - tt 1.2 V, slow 1.14 V, fast 1.26 V
   * - temperature
     - -20 to 85 C
     - tt 27 C, slow -20 C, fast 85 C
   * - process
     - the kit's corners
     - tt; slow: ss with resistors, capacitors and HBT wcs; fast: ff with bcs
   * - mismatch
     - the kit's mismatch models
     - three fixed seeds at tt in CI, five in the calibration record
   * - reference clock
     - 26 MHz
     -
   * - reference current
     - 50 uA
     -

Results
-------

Every row of the specification and of the project is below, with its worst figure at
each corner and its source in parentheses. "transistors" means the extracted core with
the lumped coils and every other block as its schematic. "with the logic" adds the
band-select RTL in d_cosim. "model" is the Python model of ``hyalo/``, built from block
simulations that it runs at the same corner. Rows of the logic, its flow and its reset
test have no analog corner and are listed under tt; the flow's slacks are those of the
slow library (setup) and the fast library (hold), with a 5 % derate.

The figures come from ``.ci/run`` on a clean clone of commit ea22097 (exit 0 in 43 min,
SIGNOFF PASS on ``signoff/hyalo.toml`` and on ``signoff/core.toml``), and the table is
generated from those runs by ``tools/datasheet_tables.py``. The last three rows are those
of ``signoff/core.toml``, which also holds the core's DRC and LVS. Its loop_gain row
simulates Magic's netlist of the core as it is written, and own_lu_b and own_wide_space
count the drawn layout's violations of the project's latch-up and wide-line spacing
checks.

.. include:: results.rst

Every row is met. The stretch row phase_noise_stretch (-118 dBc/Hz) is missed at every
corner, by 3.9 dB at worst (-114.1 dBc/Hz at slow). It gates nothing. The tail device's own
noise through the frequency's pushing by the tail current is the largest term at every
corner (-115.4 dBc/Hz at slow), and ``doc/notes.rst`` records the changes that were tried.

Tuning
------

.. image:: plots/tuning.png

Frequency against vtune in each band at the three corners, from the model bench's
settled transients of the transistors (markers) and from the model (dashed). The grey
band is the receive band. Run: the CI run of ea22097, model bench at
each corner. The model's frequency at 0.6 V is within 0.10 % of the transistors in every
band at every corner, and within 0.03 % at 0.2 V and at 1.0 V in band 3 at tt.

Phase noise
-----------

.. image:: plots/phase_noise.png

Phase noise against offset at each corner, in the worst band that the search can choose
there, with its terms (model, an estimate from .noise). The tank term is Leeson's, with
the noise factor built from the pair's thermal noise at the operating point and the
tail's noise at twice the carrier. Each other term is the FM of one node: its .noise
density at the offset times the frequency's sensitivity to it, and the supply's term is
10 nV/rtHz of white noise on vdd through the pushing at the same point. ngspice has no
periodic noise analysis, so of the noise that the switching pair folds onto the carrier
only the tail's near twice the carrier is modelled. Run: the CI run of ea22097, model bench.
The flicker noise of the tail device, the pair's gate bias and the tail gate makes their
terms rise faster than 1/fm^2 below 1 MHz, and at 100 kHz they lie within 3 dB of each
other (tt). The red marker is the specification's limit at 1 MHz.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Term at 1 MHz (dBc/Hz)
     - tt, band 3
     - slow, band 2
     - fast, band 4
   * - tank and pair (Leeson, with noise factor F)
     - -125.8 (Q 8.7, F 2.27)
     - -126.3 (Q 8.6, F 2.29)
     - -125.1 (Q 8.7, F 2.28)
   * - tail device's own noise, through the tail current
     - -115.9
     - -115.4
     - -117.5
   * - varactor gates
     - -122.9
     - -123.6
     - -121.9
   * - pair's gate bias
     - -126.0
     - -125.2
     - -127.2
   * - tail gate
     - -129.4
     - -131.7
     - -127.8
   * - supply, 10 nV/rtHz on vdd
     - -140.1 (14.0 MHz/V)
     - -137.8 (18.3 MHz/V)
     - -133.4 (30.3 MHz/V)
   * - total
     - -114.3
     - -114.1
     - -115.0

Supply
------

The varactor gates are biased from vvar, which the bias holds at vdd through 2 Mohm and
filters with 25 pF, and which a pmos ties to vdd while done is low. At DC vvar is vdd, so
the tuning curve and the calibration follow vdd as before. Above the filter's corner (about
2 kHz) the varactors' coupling capacitors to the tank, whose common mode follows vdd, put a
quarter of vdd's variation on vvar, and that share cancels most of the pushing through the
tank's common mode. The phase noise is given for 10 nV/rtHz of white noise on vdd, and the
model adds it through the pushing at its phase-noise point.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Supply figure (pushing bench, transistors)
     - tt, band 3
     - slow, band 2
     - fast, band 4
   * - pushing by vdd at 1 MHz, at 2110, 2140 and 2170 MHz (MHz/V)
     - 14.5, 13.9, 10.4
     - 17.9, 18.2, 26.8
     - 26.3, 30.4, 27.5
   * - vvar's share of vdd at 1 MHz
     - 0.249 to 0.254
     - 0.252 to 0.256
     - 0.244 to 0.251
   * - vvar's share of vtune at 100 kHz
     - 0.046 to 0.063
     - 0.039 to 0.050
     - 0.057 to 0.083
   * - supply term at 1 MHz for 10 nV/rtHz (model, dBc/Hz)
     - -140.1
     - -137.8
     - -133.4

The pushing is the magnitude of the response at 1 MHz, from a 40 mV step of vdd in run
mode: the change between settled frequencies before and after the step in phase, and in
quadrature the phase that the oscillator loses while the varactor gates settle through
2.5 kohm. A 1 MHz sine of 20 mV on vdd gave 13.3 and 27.2 MHz/V at two of these points,
9 to 12 % below the step (``doc/crossings.rst``). Run: the CI run named under Results,
pushing and model benches.

vtune reaches vvar through the varactors, so above the filter's corner the tuning gain is
lower than at DC by vvar's share of vtune, 4 to 8 %, and the last part of each vtune step
settles over about 75 us as vvar returns to vdd through 2 Mohm with about 37 pF. A PLL whose bandwidth lies well above the
corner tracks it as a slow disturbance. In run mode the varactor gates' leakage holds vvar
a few millivolts below vdd (row vvar_dc), worst at fast, which moves the frequency by at
most about 1.5 MHz after done.

Calibration
-----------

.. image:: plots/calibration.png

One calibration from enable at tt, with vtune starting at 1.0 V (transistors with the
logic, the calibrate bench). Band 4 counts 162, below the target, band 2 counts 169 and
band 3 counts 166, so band 3 is chosen. After done the bench steps vtune to 0.2 V and back to 1.0 V to
read the chosen band's spare, within 100 ns of each step, so the spares carry vvar's share
of the step (the tuning gain's step, under Supply) and read a few MHz short of the settled
values. Run: the CI run of ea22097, calibrate bench at tt.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Calibration (transistors with the logic)
     - tt
     - slow
     - fast
   * - trials: band and count
     - 4: 162, 2: 169, 3: 166
     - 4: 159, 2: 166, 3: 162
     - 4: 165, 6: 159, 5: 162
   * - chosen band
     - 3
     - 2
     - 4
   * - frequency at vcal
     - 2153.1 MHz
     - 2160.2 MHz
     - 2150.3 MHz
   * - spare below and above 2.14 GHz
     - 102.1, 75.3 MHz
     - 94.7, 69.1 MHz
     - 98.3, 87.0 MHz
   * - enable to done
     - 1.385 us
     - 1.385 us
     - 1.385 us
   * - model's search on its own bands: band, spares
     - 3: 109.5, 77.7 MHz
     - 2: 102.2, 68.1 MHz
     - 4: 104.4, 91.1 MHz

The model's search chooses the same band as the transistors at each corner. Its spares
come from settled frequencies. Below the carrier they lie 6.1 to 7.5 MHz above the
transistors', which are read soon after the step to 0.2 V, and above it they lie within
4.1 MHz of them.

Calibration record
------------------

.. image:: plots/calibration_record.png

The model's search over the supply range at each process corner, and over the kit's
mismatch at five fixed seeds at tt and 1.2 V (``make record``). Each point runs the
model's block simulations at its corner, solves every band at vtune 0.2, 0.6 and 1.0 V,
and runs the logic's search on the bands' frequencies at vcal, counting each as
f / 13 MHz rounded down. Run: ``make record`` on the tree of commit ec60bbd (model), before
the varactor gates moved from vdd to vvar, which is vdd at DC, so the record's supply
points are unchanged by it in principle; the record was not run again. Every
point is met. The least spare is 67.9 MHz above the carrier (slow process at 1.20 V) and
80.3 MHz below it (fast process at 1.14 V). The frequency at vtune 1.0 V barely moves with
the supply, since the varactor gates sit at vdd, while the frequency at 0.2 V falls by
about 25 MHz from 1.14 to 1.26 V. At 1.26 V the search therefore picks band 2 at tt and
band 1 at slow, one band higher in frequency than at 1.20 V. The five mismatch seeds
choose band 3, as the nominal point does, with 100.3 to 110.0 MHz below and 76.8 to
88.2 MHz above.

.. include:: calibration_record.rst

Model
-----

The model (``hyalo/model.py`` and ``hyalo/frequency.py``, the ``model`` bench) predicts
each band's frequency and swing at vtune 0.2, 0.6 and 1.0 V by harmonic balance of the
tank. At its corner it runs an .ac of the tank coil, an .ac of the bank in place with each
bit set alone, and twelve driven transients of the analog top with its coil taken out:
three amplitudes at 0.6 V and 2.14 GHz, the middle one also at 0.2 V, at 1.0 V and at
2.30 GHz, each driven with the fundamental alone and then with the third harmonic that the
tank would hold. The oscillation is where the tank takes no fundamental current, and its
third harmonic is the voltage at which the core's current at 3 f flows into the coil, the
bank and the core's own admittance under the swing. The same bench runs three transients of the whole
analog top through the eight bands, one for each vtune, and compares the model with their
settled frequencies and fundamental swings.

The fixed capacitors, the wiring of the extracted core, the buffer's input, the
varactors' C-V under the swing and the pairs' capacitance and conductance under the swing
are all taken by the driven runs, and the bank unit's on less off capacitance by the .ac.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Model figure (model bench, CI run of ea22097)
     - tt
     - slow
     - fast
   * - frequency error at 0.6 V, worst band (row model_agreement)
     - 0.045 % (band 0)
     - 0.084 % (band 0)
     - 0.095 % (band 0)
   * - swing error at 0.6 V, worst band
     - 0.43 %
     - 0.21 %
     - 0.69 %
   * - band 3 at 0.6 V: model, transistors
     - 2153.3, 2153.7 MHz
     - 2109.2, 2109.8 MHz
     - 2194.8, 2193.8 MHz
   * - swing in band 3 at 0.6 V (fundamental peak, differential): model, transistors
     - 0.890, 0.893 V
     - 0.878, 0.880 V
     - 0.889, 0.894 V
   * - core in band 0 at 0.6 V, at the middle swing and 2.14 GHz, fundamental alone
     - 1522.6 fF
     - 1569.4 fF
     - 1491.5 fF
   * - the same at 0.2 V and at 1.0 V
     - 1751.8, 1418.4 fF
     - 1797.7, 1489.6 fF
     - 1704.9, 1364.1 fF
   * - bank unit, on less off (bit 0)
     - 82.4 fF
     - 91.2 fF
     - 73.5 fF
   * - tank coil's Q at 2.14 GHz
     - 15.06
     - 15.06
     - 15.06

The model is 0.04 to 0.10 % apart from the transistors in every band, and its swing
0.1 to 0.7 % below theirs. Without the third harmonic, a model of the same runs was 0.6 %
off in band 0 at tt (``doc/notes.rst``).

Layout
------

.. image:: plots/core_layout.png

The core as drawn by ``layout/core.py`` from the kit's PCells (``make layout``). The pmos
pair sits at the top in one vdd well, each device as two halves placed a b b a about the
differential axis with a shorted dummy at each end, and the nmos pair below it follows the
same pattern between two columns of substrate ties. The tail device lies under the pair's
common source, with its gate, source and common-source capacitors below it. The seven bank
units are stacked along the axis (bits 2, 1, 2, 0, 2, 1, 2), the varactors and their
coupling capacitors sit on either side, mirrored, and the tank nets run on two TopMetal1
buses either side of the bank. The coils stay lumped models outside the core.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Source
   * - area (bounding box)
     - 44,911 um2
     - the CI run of ea22097, ``signoff/core.toml``, figure core.area_um2
   * - wiring capacitance, all nets
     - 782 fF
     - the same run, figure core.wiring_fF (Magic, capacitance only)
   * - DRC, LVS
     - zero DRC errors, LVS match
     - the same run
