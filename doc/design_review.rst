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
     - row ``phase_noise`` (model bench at every corner)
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
     - row ``phase_noise``, whose model bench adds an FM term for each of these nodes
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
     - ``signoff/core.toml`` (DRC, LVS, extraction and the loop gain on the drawn core), and
       ``signoff/hyalo.toml``, which simulates the extracted core in every core bench

Review of the first landed circuit
----------------------------------

The landed schematic was read and simulated beyond its rows, and two more serious
cases were found.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - Low-frequency noise on the bias nodes frequency-modulates the tank. At tt, band 4,
       vtune 0.6 V, ``.noise`` at the operating point times the frequency's measured
       sensitivity gave about -97 dBc/Hz at 1 MHz: the pair's replica gate bias
       -99.7 dBc/Hz, the tail current through a 4 MHz filter -100.3 dBc/Hz and the
       20 kohm varactor gate resistors -109.6 dBc/Hz, against about -128 dBc/Hz for the
       tank and pair.
     - serious
     - Calibrate and run modes selected by done. The tail gate and the pair's gate bias
       are filtered at 4 kHz and 32 kHz in run mode (1 Mohm and 40 pF, 500 kohm and
       10 pF) and the filters are bypassed in calibrate mode. The enable moves to the pair's
       gates, so that no switch sits in series with the tail gate. The pair's gate resistors
       drop to 3 kohm and the varactor gate resistors to 2.5 kohm, the varactors shrink to
       200 um2 a side. The tail stays at L 0.3 um (R4).
     - ``model`` bench at every corner (row ``phase_noise``)
   * - R14
     - The frequency depends on the last 600 ns. The varactor gates (20 kohm, about 7.5 pF)
       settle with 150 ns, so band 4 at vtune 0.6 V read 2108 MHz after enable against
       2132.6 MHz settled, the tank bench's 12 ns segments read unsettled values, and in the
       calibrate run the MSB trial counted 165 for a band whose settled count is 164.
     - serious
     - The varactor gates settle with 16 ns through 2.5 kohm, and every filtered bias node
       is bypassed in calibrate mode. The tank and varactor benches run each vtune from its
       operating point and check their own settling, and the model's runs do the same.
     - ``settle`` bench (row ``settling``), rows ``tank_settled`` and
       ``varactor_settled``; the calibrate bench's trial counts

Review of the bias change
-------------------------

The change that repairs R13 and R14 was given, with the specification, to a reviewer who
had no part in it. The cases below were found and the change was fixed before it was
built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - Clamps on the pair's gates, tied to vgn through the gate resistors, pull vgn to about
       60 mV while en is low. vgn, driven by about 16 kohm in calibrate mode, then takes
       0.4 to 0.7 us to recover, so the MSB window counts with the pair nearly off.
     - serious
     - A pmos switch between the filtered vgn and the gate resistors opens while en is
       low, and the replica runs at 200 uA (about 2 kohm at vgn).
     - ``settle`` bench (row ``settling``); rows ``function``, ``cal_spare_low``,
       ``cal_spare_high``
   * - R16
     - A pmos bypass switch on each varactor gate (1 Mohm in run mode) conducts at the
       crests of the gate's swing above vdd. At ff the gate's mean falls by up to 75 mV over
       microseconds after done, which moves the frequency by up to 20 MHz after the search.
     - serious
     - No switch on the varactor gates. They are biased through a fixed 2.5 kohm, chosen
       from noise, tank loading and settling together, so the frequency is the same in both
       modes and the tuning gain has no slow doublet.
     - ``model`` bench (term ``pn_varactor_gates_dbc``); ``settle`` bench
   * - R17
     - Power-up followed quickly by en: the 40 pF tail filter charges from the 50 uA
       reference and vgn's filter from the replica, and neither holds its value within
       the first count window.
     - serious
     - en may rise 2 us after vdd and iref (stated in the README).
     - ``powerup`` bench (row ``bias_ready``)
   * - R18
     - A tail of L 0.5 um at W 150 um puts 0.42 pF on its source, which with 3.4 nH
       resonates near 4.1 GHz with no capacitor added.
     - minor
     - The tail stays at L 0.3 um. With the source capacitor retuned, L 0.5 um gave only
       5.8 to 6.4 dB of tail noise reduction, against 5 dB required.
     - row ``tail_noise``
   * - R19
     - The noise budget of the change was worked at tt, band 4 and vtune 0.6 V only.
     - minor
     - The model bench runs at every corner, in each band that the search can choose, at
       2.14 GHz and at the steepest tuning slope that the band uses.
     - row ``phase_noise``
   * - R20
     - The vcal source's impedance is not stated. vtune must settle through the hold switch
       and the vcal source into 100 pF.
     - minor
     - The README states the vcal source that the benches use and that the settling rows
       hold for: 20 ohm, bypassed by 1 nF.
     - rows ``vtune_settle`` and ``settling``
   * - R21
     - The new filter capacitors are large (50 pF of cap_cmim) and their area is not
       stated.
     - minor
     - The area of the bias block's capacitors is stated in the README.
     - README

Review of the specification as built
------------------------------------

The built design, with every row met on the extracted core, was read and simulated
beyond its rows. Two serious findings concern the supply and are repaired here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - The varactor gates were biased at vdd through 2.5 kohm, so vdd reached the tank at
       almost the full tuning slope. At tt, band 3, vtune 0.46 V (2110.6 MHz) a step of vdd
       moved the frequency by -268.6 MHz/V, and 8.7 nV/rtHz of supply noise at 1 MHz would
       bring the phase noise to -112 dBc/Hz.
     - serious
     - The gates' resistors go to a new node vvar, which the bias holds at vdd through
       2 Mohm and filters with 25 pF. Above the filter's corner the varactors' coupling
       capacitors put about a quarter of vdd's variation on vvar, which cancels most of
       the pushing through the tank's common mode.
     - the model bench's supply steps at every corner (rows ``supply_pushing``, ``pushing_settled``);
       the model's supply term in ``phase_noise``
   * - R23
     - A filtered varactor bias that charges only through its resistor after power-up
       would count the first trials 52 to 85 MHz high when en rises 2 us after vdd.
     - serious
     - A pmos ties vvar to vdd while done is low, on the quiet side of the 2.5 kohm gate
       resistors, so no switch sits on the varactor gates themselves (R16).
     - ``powerup`` bench (row ``bias_ready``, which now holds vvar); one calibration from a
       cold supply with en 2 us after vdd at the slow corner (``make powerup-calibrate``,
       outside CI, recorded in ``doc/crossings.rst``)

Review of the supply change
---------------------------

The change that repairs R22 and R23 was given, with the specification, to a reviewer who
had no part in it. The reviewer read the circuit and ran step, .ac and .noise runs of the
analog top (extracted core, other blocks as schematics) at tt, slow and fast. The first
form of the change had 6 pF from vvar to vdd beside 14 pF to vss, meant as a fraction of
0.3. The findings below were fixed before the change was signed off.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R33
     - The varactors' coupling capacitors (2 x 4.6 pF) join the divider and their tank side
       follows vdd, so vvar carried 0.43 to 0.47 of vdd at 1 MHz rather than 0.3. The pushing
       was -78.9 MHz/V at tt (band 3, 2112 MHz) and -91.3 MHz/V at fast (band 4, 2103 MHz),
       against 60.
     - serious
     - The capacitor to vdd is removed and vvar has 25 pF to vss alone. The coupling
       capacitors now set the fraction, 0.24 to 0.26 at 1 MHz.
     - row ``supply_pushing``; the model bench prints vvar's share of vdd at each step's point
   * - R34
     - No fixed fraction reaches the plan's 30 MHz/V at every corner. With vvar held, the
       pushing through the common mode is +33 to +83 MHz/V and the varactors' sensitivity to
       vvar -182 to -315 MHz/V over tt, slow and fast in the receive band. The row holds for
       fractions from 0.12 to 0.33, and the best, 0.25, leaves about 35 MHz/V.
     - minor
     - The fraction is set near 0.25 and the budget is the row's 60 MHz/V. The stretch row
       needs a cut of the common-mode path, which is left open.
     - row ``supply_pushing``
   * - R35
     - vtune now reaches vvar through the varactors. At tt, band 3, vtune 0.46 V the
       varactors see 7 % less of a vtune change above about 10 kHz than at DC, and the last
       7 % of each step settles over about 60 us.
     - minor
     - The README and datasheet state the tuning gain's step with its corner. A PLL whose
       bandwidth lies well above the filter's corner tracks it as a slow disturbance.
     - the model bench prints vvar's share of vtune at 100 kHz at each step's point
   * - R36
     - The bias_ready row checks vvar with done low, when the bypass ties it to vdd. In run
       mode at fast and 85 C the varactor gates' leakage holds vvar 2.7 to 4.7 mV below vdd,
       0.9 to 1.5 MHz, and no row covers it.
     - minor
     - The op bench prints vvar's drop below vdd in run mode at vtune 0.6 and 0.2 V.
     - row ``vvar_dc`` (at most 10 mV)
   * - R37
     - The README still showed the varactor gates at vdd and the old capacitor area.
     - minor
     - Updated.
     - reading

The reviewer found these sound: the charge injected when done rises (at most 1 mV, 0.3
MHz), vvar's noise (the varactor gates' common mode falls from 4.63 to 3.25 nV/rtHz at 1 MHz
at the operating point, and the 2 Mohm adds about 0.5 nV/rtHz), the step method (runs
without a step read -0.1 to +1.4 MHz/V with windows drifting up to 0.03 MHz), the other
biases tied to vdd (the buffer's input divider, the bank's inverters and pull resistors and
the LO drivers settle within 20 ns, so the step includes them, and vgn and the tail gate
move by 2 to 3 % of it), and vvar's settling through the bypass (12 to 26 ns). The
reviewer did not run the calibrate, settle, startup and powerup benches, mismatch, the
crossings or the 1 MHz sine, and did not check the layout.

Review of the run time and the benches
--------------------------------------

The built design's CI and its benches were read and timed beyond their rows. One serious
finding concerns CI on a small machine; the smaller ones concern benches, measurement code
and documents. Each is repaired here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - ``.ci/run`` used about 271 CPU minutes (322 after the supply change) and up to 11
       ngspice processes on 8 cores, because the model bench started up to five of its
       own. On 2 cores that is at least 135 minutes against CI's 120-minute limit, and with
       other work on the machine the calibrate and tank runs passed their 30-minute
       time-outs, which count wall time.
     - serious
     - The model bench keeps one transistor table at vcal, places its points from its own
       prediction, takes the supply pushing from the same runs (the pushing bench is gone)
       and starts no more ngspice processes than the cores it may use, at most four. Every
       deck without ``.noise`` uses KLU. The startup and settle runs take 10 ps steps, the
       startup run and the varactor points are shorter, the loop gain's ``.ac`` has 121
       points, and ``make test`` builds the gm/ID table alone. Each deck prints its CPU
       time, and the README keeps the table.
     - ``.ci/run`` on a clean clone with an empty HOME printed 164.7 CPU minutes and 24 min
       0 s of wall time on 8 cores for 80857d8, and 162.2 CPU minutes and 23 min 42 s for
       07bccc4 (SIGNOFF PASS on both configurations each time); the README's run-time table
       is generated from the second
   * - R38
     - ``make`` and ``make test`` failed on a fresh clone: the extraction needed
       ``build/venv``, which only ``.ci/run`` made.
     - minor
     - Both set themselves up (the venv over KLayout's python with the packages, the logic,
       the layout and the extraction), and ``.ci/run`` calls ``make test``.
     - ``make`` on a fresh clone of 07bccc4 with an empty HOME (exit 0 in 10 min 2 s);
       ``make test`` in every ``.ci/run`` on a clean clone
   * - R39
     - The calibrate post script placed its count windows from the msb pin plus whole
       reference periods, and printed 166 at slow where the logic counted 167.
     - minor
     - It counts the logic's own divided clock, behind its input buffer, between the
       reference's crossings of the bridges' threshold, numbered from en as the RTL does.
     - tests of both placements on synthetic records whose counts differ by one; the
       calibrate bench's trial counts
   * - R40
     - Three decks included the kit's standard cells by an absolute path, ``ccal`` sat
       ahead of the vcal source's 20 ohm in two decks, and the lostab bench biased the LO
       buffer at 0.87 mA against the IP's 0.65 mA.
     - minor
     - The decks take the cells from signoff, ``ccal`` sits on vcal, and lostab biases the
       buffer from the bias block as the IP does.
     - rows ``lo_stability``, ``settling``, ``function``
   * - R41
     - ``model.candidate_bands`` dropped a band that the search can choose but that lacks
       15 MHz of spare, with no message.
     - minor
     - The band is printed and the model bench fails.
     - a pytest test of the case
   * - R42
     - Three files in ``tests/logic`` ran in no target, and the d_cosim smoke runner wrote
       to a fixed folder under /tmp.
     - minor
     - The Icarus testbench, whose one-count tolerance passes the planted compare fault,
       is removed; the smoke test runs under pytest in its own folder (``make
       cosim-smoke``).
     - pytest
   * - R43
     - Numbers given twice had drifted (the tail source capacitor in the README, the
       varactor in the notes, this review's "not built yet").
     - minor
     - Design values stand in the netlists alone, and measured figures in the datasheet's
       tables, which ``tools/datasheet_tables.py`` generates with the README's results and
       run-time tables from one run.
     - reading
   * - R44
     - The model wrote its decks as Python strings and made its coil-less top by deleting
       a line of ``circuit/hyalo.sp``; five ngspice runners differed in how they loaded
       the models and detected failure.
     - minor
     - The decks are plain files in ``bench/``, the coil-less top is
       ``circuit/hyalo_open.sp``, and one runner (``hyalo/ngspice.py``) serves the model and
       the tools. 118 of the model's 136 figures at tt were unchanged to the last printed
       digit, the rest moved by at most 0.0002 % of the frequency.
     - ``doc/notes.rst``, Model decks as files
   * - R45
     - ``bench/tank_noise.sp`` started its PWL with two points at t = 0, and ngspice warned
       at each of the tank bench's transients.
     - minor
     - ``tools/tank_noise.py`` starts the source at its delay alone.
     - the tank bench's logs

Review of the quadrature mode
-----------------------------

The plan of the quadrature mode (the block ``quad_div``, the input ``quad``, lo_p and lo_n
parked after done, the budgets and the benches) was given, with the specification, to a
reviewer who had no part in it. The reviewer worked the cases by hand and with small
ngspice decks of a sketch of the block (ideal load resistors, no whole-IP run, no mismatch
runs). R25 came from the review of the plan beyond the specification. Each finding is
repaired in the block as built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R25
     - Four branches like the LO drivers at 1.07 GHz take 1.2 to 1.4 mA and a copy of the
       LO buffer 0.65 mA, so latches and converters on top come to 2.4 to 3 mA against the
       1.5 mA first planned.
     - serious
     - Budget block by block: an input buffer sized for the latches' clock load (0.3 mA),
       latches (0.5), converters (0.4) and static drivers (0.8). The block draws
       1.83 mA at tt (buffer 0.31, latches 0.47, preamplifiers 0.30, self-biased
       inverters 0.31, inverters and drivers with the mixer load 0.44).
     - row ``quad_current``; row ``quad_power``
   * - R46
     - With run low the converters, copies of the LO drivers' self-biased inverters, drew
       0.98 mA at tt and their outputs rested at 0.81 V.
     - serious
     - Each converter branch parks with run low: its gate is pulled to vdd and its feedback
       opened, so the outputs rest low, and every tail has a footer switch, with each node
       of a stack pulled to vdd so that none floats.
     - rows ``quad_stopped_current`` and ``quad_stopped_level`` at every corner; the
       calibrate bench's ``quad_resting_v`` in the specification's mode
   * - R47
     - The planned benches took about 19 CPU minutes against the 10 allowed: about 90 s
       for each quad run and about 10 minutes for a calibrate run in quad mode.
     - serious
     - The quad and quad_range benches take 4 ps steps and run the block alone (about 10
       and 19 CPU s a run), and the model takes the divider's load from a run of the block
       alone. The calibrate run in quad mode stays at 5 ps steps: at 10 ps it saved 15 % of
       its time but read every frequency 0.3 % low. Built, the stopped divider doubled the
       time of every run of the top, which the review had not counted (``doc/notes.rst``),
       so the specification's benches simulate the top with quad tied low, in which the
       divider stands as its clock buffer's input in its stopped state.
     - the README's run-time table; rows ``quad_low_top_step`` and ``quad_low_top_current``
   * - R48
     - A block that just meets 2.5 mA leaves the whole IP at 3.42 - 0.8 + 2.5 = 5.12 mA,
       6.14 mW, over the power row.
     - minor
     - The block is sized for 2.0 mA and the whole-IP power in quad mode is a row of its
       own, so the power row binds first.
     - row ``quad_power``
   * - R49
     - The input buffer's offset sets the clock's duty and so the spacing of I and Q, about
       0.13 degree per mV. A 10u/0.13u pair has 4.8 mV of offset sigma, 0.63 degree, against
       1.2 degrees planned for three seeds.
     - minor
     - The input pair is sized for mismatch (24u/0.25u, 6 um2 a device).
     - row ``quad_error_mismatch``
   * - R50
     - A matched divider with no initial condition stayed in its symmetric state at tt and
       never divided, since ngspice's transient has no device noise.
     - minor
     - The benches inject a 2 fC kick into one master output after run rises
       (``bench/quad_kick.sp``), a stand-in for that noise. With mismatch the block starts
       without it.
     - every quad, quad_range, calibrate_quad and model run
   * - R51
     - The latch tail had little headroom at slow: the tail node fell to 0.23 to 0.25 V,
       and a 5x mirror at L 0.3 gave 16 % less current than at 0.51 V.
     - minor
     - Latch tails at L 0.5 um; the least tail Vds at slow is 0.249 V against a vdsat of
       0.161 V.
     - row ``quad_division`` at slow
   * - R52
     - Copies of the LO drivers' branches as converters gave 51.9 % duty at slow and 2.5 GHz
       and 52.1 % at fast and 1.8 GHz.
     - minor
     - A differential preamplifier removes the latches' common mode at twice the output
       frequency, and each branch has three stages with trimmed ratios.
     - rows ``quad_duty_low`` and ``quad_duty_high``; the quad_range bench prints the duty
       at each frequency

The reviewer found these sound: division at 1.8 and 2.5 GHz at slow and fast with the
sketch, the tank's step between the modes (about 2.5 fF across the tank, 1.5 MHz), the
frequency's move when lo_p and lo_n park (the LO buffer's load changes, about 0.4 MHz by
hand, inside the spare), the input buffer's bias from vdd (its gate-source voltage stays
constant and differential noise cancels to first order; the tail's noise from iref comes to
about -159 dBc/Hz), and quad changing while en is high (the step stays inside the spare,
and the LO drivers restart in about 9 ns).
