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

The figures come from ``.ci/run`` on a clean clone of commit ec60bbd (exit 0 in 45 min,
SIGNOFF PASS on ``signoff/hyalo.toml`` and on ``signoff/core.toml``), and the table is
generated from those runs by ``tools/datasheet_tables.py``. The last three rows are those
of ``signoff/core.toml``, which also holds the core's DRC and LVS. Its loop_gain row
simulates Magic's netlist of the core as it is written, and own_lu_b and own_wide_space
count the drawn layout's violations of the project's latch-up and wide-line spacing
checks.

.. include:: results.rst

Every row is met. The stretch row phase_noise_stretch (-118 dBc/Hz) is missed at every
corner, by 4.3 dB at worst (-113.7 dBc/Hz at slow). It gates nothing. The tail device's own
noise through the frequency's pushing by the tail current is the largest term at every
corner (-115.4 dBc/Hz at slow), and ``doc/notes.rst`` records the changes that were tried.

Tuning
------

.. image:: plots/tuning.png

Frequency against vtune in each band at the three corners, from the model bench's
settled transients of the transistors (markers) and from the model (dashed). The grey
band is the receive band. Run: the CI run of ec60bbd, model bench at
each corner. The model's frequency at 0.6 V is within 0.10 % of the transistors in every
band at every corner, and within 0.03 % at 0.2 V and at 1.0 V in band 3 at tt.

Phase noise
-----------

.. image:: plots/phase_noise.png

Phase noise against offset at each corner, in the worst band that the search can choose
there, with its terms (model, an estimate from .noise). The tank term is Leeson's, with
the noise factor built from the pair's thermal noise at the operating point and the
tail's noise at twice the carrier. Each other term is the FM of one node: its .noise
density at the offset times the frequency's sensitivity to it. ngspice has no periodic
noise analysis, so of the noise that the switching pair folds onto the carrier only the
tail's near twice the carrier is modelled. Run: the CI run of ec60bbd, model bench.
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
     - -120.2
     - -120.9
     - -119.5
   * - pair's gate bias
     - -126.0
     - -125.2
     - -127.2
   * - tail gate
     - -129.4
     - -131.7
     - -127.8
   * - total
     - -113.8
     - -113.7
     - -114.4

Calibration
-----------

.. image:: plots/calibration.png

One calibration from enable at tt, with vtune starting at 1.0 V (transistors with the
logic, the calibrate bench). Band 4 counts 162, below the target, band 2 counts 169 and
band 3 counts 166, so band 3 is chosen. After done the bench steps vtune to 0.2 V and back to 1.0 V to
read the chosen band's spare. Run: the CI run of ec60bbd, calibrate bench at tt.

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
     - 4: 165, 6: 159, 5: 163
   * - chosen band
     - 3
     - 2
     - 4
   * - frequency at vcal
     - 2153.2 MHz
     - 2160.3 MHz
     - 2150.4 MHz
   * - spare below and above 2.14 GHz
     - 108.4, 76.3 MHz
     - 99.8, 69.6 MHz
     - 105.0, 89.0 MHz
   * - enable to done
     - 1.385 us
     - 1.385 us
     - 1.385 us
   * - model's search on its own bands: band, spares
     - 3: 109.5, 77.7 MHz
     - 2: 102.2, 68.1 MHz
     - 4: 104.3, 91.1 MHz

The model's search chooses the same band as the transistors at each corner, and its
spares lie within 2.4 MHz of theirs.

Calibration record
------------------

.. image:: plots/calibration_record.png

The model's search over the supply range at each process corner, and over the kit's
mismatch at five fixed seeds at tt and 1.2 V (``make record``). Each point runs the
model's block simulations at its corner, solves every band at vtune 0.2, 0.6 and 1.0 V,
and runs the logic's search on the bands' frequencies at vcal, counting each as
f / 13 MHz rounded down. Run: ``make record`` on the tree of commit ec60bbd (model). Every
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

   * - Model figure (model bench, CI run of ec60bbd)
     - tt
     - slow
     - fast
   * - frequency error at 0.6 V, worst band (row model_agreement)
     - 0.044 % (band 0)
     - 0.085 % (band 0)
     - 0.096 % (band 0)
   * - swing error at 0.6 V, worst band
     - 0.43 %
     - 0.21 %
     - 0.69 %
   * - band 3 at 0.6 V: model, transistors
     - 2153.4, 2153.7 MHz
     - 2109.2, 2109.8 MHz
     - 2194.8, 2193.9 MHz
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
     - 44,668 um2
     - the CI run of ec60bbd, ``signoff/core.toml``, figure core.area_um2
   * - wiring capacitance, all nets
     - 768 fF
     - the same run, figure core.wiring_fF (Magic, capacitance only)
   * - DRC, LVS
     - zero DRC errors, LVS match
     - the same run
