Design review
=============

Each finding below is a case that failed in the plan when it was worked through
before design work started. Each serious one has a run that covers it. Rows named
in the last column are rows of ``signoff/hyalo.toml`` or of the locked limits that
it includes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A directly cross-coupled complementary pair needs both thresholds in series.
       At ss, 1.14 V, -20 C this leaves the tail in triode, and loop gain and swing fail.
     - serious
     - The nmos pair is cross-coupled through cap_cmim with its gates biased through
       rppd from a replica of one pair device over a resistor.
     - ``op`` bench at every corner (rows ``stack_tail_dc``, ``stack_pair_dc``);
       rows ``tail_saturation``, ``loop_gain``, ``swing``
   * - R2
     - With the varactor gates at the tank's common mode the device never accumulates,
       inverts at the top of the range and the frequency folds back.
     - serious
     - Varactor gates coupled through cap_cmim and biased at vdd through rppd, wells
       on vtune.
     - ``varactor`` bench, C-V under swing at every corner (row ``varactor_monotonic``);
       rows ``cover_low``, ``cover_high``, ``band_overlap``, ``cal_spare_low``,
       ``cal_spare_high``
   * - R3
     - The bias filter, grounded while en is low, charges from the 50 uA reference
       after enable, so full swing comes 100 to 190 ns after en.
     - serious
     - The filter stays charged while en is low. A switch after it passes the bias to
       the tail gate, which alone is grounded while en is low.
     - row ``startup`` at every corner, at -20 C and 85 C
   * - R4
     - A tail of L 0.5 um or more puts 1 to 1.5 pF on its source, which resonates with
       3.4 nH near the carrier, not near twice it.
     - serious
     - Tail L 0.3 um, W 150 um, about 0.41 pF on the source with the coil's own
       capacitance.
     - row ``tail_noise`` at every corner; the ``tailnoise`` bench prints the source
       node's resonance
   * - R5
     - A CML buffer DC-coupled to the tank's common mode is in triode at tt and off at
       ss.
     - serious
     - Buffer inputs coupled through cap_cmim and biased through rppd at 0.8 vdd, its
       tail switched from the filtered bias.
     - row ``buffer_tail_saturation`` from the ``tank`` bench; rows ``function``
   * - R6
     - A noise source that runs for the whole transient places a breakpoint at every
       step and slows the calibrate run.
     - minor
     - The seeded start-up noise is a PWL that ends 5 ns after enable.
     - calibrate CPU time, recorded in the README
   * - R7
     - The phase-noise budget was 3 dB optimistic.
     - minor
     - Budget corrected to -124 to -121 dBc/Hz.
     - row ``phase_noise`` (model, not built yet, listed as open)
   * - R8
     - Loop gain had little margin at ss, 1.14 V, 85 C.
     - minor
     - Pair widened to 64 um (nmos) and 150 um (pmos), nmos coupling 0.6 pF.
     - row ``loop_gain`` at both supplies and both temperature ends of every corner
   * - R9
     - The varactor's two halves of span are unequal, so the spare after calibration is
       asymmetric.
     - minor
     - Target word 165, chosen from the halves that the ``tank`` bench prints at every
       corner.
     - rows ``cal_spare_low``, ``cal_spare_high`` at every corner

Second review
-------------

A second reading of the plan found three more cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - The phase-noise model counts pair, tank and tail noise at twice the carrier but
       not the low-frequency noise of the varactor gate resistors and of the bias
       filter, which tunes the VCO directly (about -116 dBc/Hz from two 20 kohm
       resistors at 162 MHz/V).
     - serious
     - The model must add FM terms: .noise near 1 MHz on the varactor gates, the pair
       gates and the tail current, times the simulated sensitivity of frequency to
       each, at the steepest Vtune.
     - row ``phase_noise`` (model not built yet, listed as open)
   * - R11
     - The plan bounded no capacitance on vtune. A 1 nF loop filter left at 1.0 V does
       not settle through the hold switch before the first count window, so the MSB
       can be kept wrongly.
     - serious
     - vtune carries at most 100 pF. The hold switch settles it from 0.2 V and from
       1.0 V to within 5 mV in 83 ns at ss, 1.14 V, -20 C, inside the 154 ns before
       the first window. The calibrate bench starts from 1.0 V with 100 pF.
     - row ``vtune_settle`` at every corner; rows ``function``, ``cal_spare_low``,
       ``cal_spare_high``
   * - R12
     - No planned run holds the core's rows on the extracted layout, so a core that
       adds 50 fF beyond its wire estimates could ship short of its range.
     - serious
     - An analog configuration for the drawn core runs the tank, loopgain, tailnoise
       and model benches on its extracted netlist with the lumped coils.
     - open item ``core-layout``
