Design notes
============

Each entry is a failure met during design, with its cause and the fix made at the time.
Figures are from ``signoff sim`` runs on the schematic unless an entry names another run.
Sizes and values given here are those of the fix when it was made; the netlists in
``circuit/`` hold the present ones.

Core stack at the slow corner
-----------------------------

The first sizing step was an operating point of the core at ss, 1.14 V, -20 C
(``op`` bench, then with a 2 mA tail). The stack closed with the tail 49 mV above its
saturation voltage and the nmos pair 95 mV above its own, with the tank's common
mode at 0.50 V and the common source at 0.22 V. No change was needed at DC.

Varactor span under swing
-------------------------

With 120 um2 of varactor a side and 3 pF coupling, the tank tuned by 87 fF
differential from vtune 0.2 to 1.0 V, against 224 fF needed for 130 MHz near
2.14 GHz. The cause is the swing on the varactor gate, which averages the C-V curve
over about 0.8 V. The varactor was enlarged to 300 um2 a side (W 600 um, L 0.5 um)
with 6.9 pF coupling, and later cut back for the bias nodes' noise (Phase noise from the
bias nodes). Its present size is that of ``circuit/core.sp``.

Fold-back at the top of vtune
-----------------------------

With a 2 mA tail the slow corner's frequency fell from vtune 0.6 V to 1.0 V by about
20 MHz. The gate swing (about 0.39 V) then reached the onset of inversion, about
-0.3 V gate to well at that corner. The tail was lowered to 1.5 mA (mirror 1:30),
which keeps the swing between 0.64 V and 0.9 V peak and the curve monotonic.

Varactor halves
---------------

The C-V transition of the p+ gate over the n-well lies near a gate-to-well voltage
of 0.6 to 1.0 V, so with the gate at vdd most of the tuning falls in the lower half
of vtune. In the first runs, with a stand-in buffer load, the slow corner's upper
half gave only 8 MHz. In the final design it gives 63 to 148 MHz and the lower half
92 to 187 MHz (``tank`` bench, slow). The target word was set to 165 from these
halves.

Tail saturation while oscillating
---------------------------------

The tail's least drain-source voltage fell 35 mV (tt) and 69 mV (slow) below its
saturation voltage. Near the bottom of the swing a tank node drops below the common
source, the pair device there conducts in reverse and pulls the common source down
at twice the carrier. Raising the pair's gate bias by 70 mV moved the mean but not
the dips. A 2 pF cap_cmim on the common source holds it, and the margin is now 61 mV
at the slow corner and 103 mV at tt.

Tail source resonance
---------------------

The first ``tailnoise`` runs found the tail's source node resonant at 6.0 to 6.7 GHz,
not 4.28 GHz, with a reduction of 6.5 dB at the fast corner. The tail in saturation
puts only about 0.18 pF on its source, less than half of its gate capacitance. A
0.22 pF cap_cmim on the source brings the resonance to 4.2 to 4.8 GHz over the
corners and the reduction to 9.3 to 9.9 dB.

Loop gain at ss, 1.14 V, 85 C
-----------------------------

The loop gain was 2.60 in band 7 at vtune 0.2 V, against 2.5. The nmos pair was
widened from 48 to 64 um with 0.6 pF coupling, and the pmos pair from 120 to 150 um,
which gives 2.88. The fixed capacitor was made smaller to keep the top band.

LO driver at the slow corner
----------------------------

The first LO driver gave 0.46 V of swing at the slow corner, since its first
inverter (2/4 um, biased at 0.57 V) had a gain near 1 at 2.14 GHz. This also left the
divider miscounting. The first stage is now 6/12 um with 150 fF coupling and 700 ohm
buffer loads. The output inverter's pmos was made 2.5 times its nmos to centre the
duty cycle (49.8 to 50.9 %).

Buffer tail at the slow corner
------------------------------

With its inputs biased at 0.75 vdd the buffer's tail was 42 mV above its saturation
voltage at the slow corner. The bias is now 0.8 vdd, which gives 90 mV.

Hold switch
-----------

A 40/80 um hold switch left 21.7 mV of error 150 ns after hold at the slow corner,
since both devices sit near threshold at mid-rail. At 120/240 um it settles within
5 mV in 83 ns.

Divider operating point
-----------------------

While disabled, the divider's gated supply floated and the operating point needed
source stepping at the slow corner. A pull-down on that supply while div_en is low
fixed it.

Core probes after extraction
----------------------------

An extracted netlist has its devices renumbered, so probes such as
``@n.xdut.xcore.xtail.nsg13_lv_nmos[vdss]`` stop working once the core is drawn,
while its nets keep their schematic names. The benches read the core through nets
and sources only. Saturation voltages and gm come from lone copies of the tail and
pair devices in ``bench/core_copies.sp``, held at the core's net voltages by unit
VCVS. The tail current comes from the degeneration coil, whose model stays a
schematic, and in ``tailnoise`` from the sources that hold the common source.

Each copy's drain current is held to the tail current, or half of it for a pair
device, by the rows ``tail_copy_op``, ``pair_copy_op``, ``tail_copy_tank``,
``nmos_copy_loopgain`` and ``pmos_copy_loopgain`` at 1 %, so a copy that no longer
has its device's size fails. At tt, a core tail of 140 um in 14 fingers, pair nmos
of 60 um and pair pmos of L 0.15 um, one at a time, gave 7.1 %, 8.9 % and 16.1 %.
On the schematic the copies agree within 0.0001 %, and every figure of the four
benches is unchanged in the six digits printed, but for the residual of the
tailnoise current trim, which stays near 1e-5 %. The tank bench idles its tail copy
after the operating point: left running, it moved the transient's time steps and
the tank figures by up to 0.06 MHz. The model bench keeps its own lone copies, with a
sense source in each drain for ``.noise``, and stops when a copy's current is more
than 1 % off the tail current, or half of it, in the same way.

Phase noise from the bias nodes
-------------------------------

The first model run on the landed schematic estimated about -97 dBc/Hz at 1 MHz. The
pair's gate bias (113 nV/rtHz at 1 MHz from the replica and its mirror, at
-129 MHz/V), the tail current through a 4 MHz filter and the 20 kohm varactor gate
resistors each frequency-modulated the tank. The bias network now has calibrate and
run modes (see the design review, R13). Three further causes were found on the way:

- The transmission gate between the tail's filter and its gate, about 300 ohm,
  puts 2.2 nV/rtHz on the tail gate, about -114 dBc/Hz through the tail's gm and the
  pushing. The enable moved to the pair's gates, and no switch is left in series with
  the tail gate.
- The pair's 20 kohm gate resistors give 18 nV/rtHz on each gate, about
  -119 dBc/Hz. They are now 3 kohm, with 1 pF coupling.
- About 44 of the 62 MHz/mA of pushing comes from the pair's own AM-to-FM, not from
  the varactor, so the tail's own noise (40 pA/rtHz at 1 MHz, mostly flicker, at
  L 0.3 um) stays the largest term, near -115 dBc/Hz.

The stretch row (-118 dBc/Hz) is missed. Three changes toward it were tried and not
kept, each for a row or a fault it brings. The first two were simulated in the core with
ideal bias sources; the third was estimated by hand and its fault simulated in the
design review:

- Tail at L 0.5 um, W 150 um: 29.6 against 39 pA/rtHz at 1 MHz (about 2.4 dB less),
  but with its source capacitor retuned the tail noise reduction fell to 5.8 dB at
  fast and 6.4 dB at tt and slow, against 5 dB (row ``tail_noise``), and L 0.3 um is the
  design review's fix R4.
- No capacitor on the common source: pushing at slow, band 1, fell from 63 to
  39 MHz/mA (about 4 dB on the tail's term), but the tail's least drain-source voltage
  while oscillating fell to 133 mV against a saturation voltage of 152 mV (row
  ``tail_saturation``). At fast the pushing did not change.
- Varactor gates on 1 Mohm with a switch closed in calibrate mode: an estimated 6 dB
  less on the varactor term, but the switch rectifies the gate's swing (design review,
  R16).

Settling after start-up and after a vtune step
----------------------------------------------

The model's first table stepped vtune by 0.4 V within one transient, and the
frequency still moved 1 MHz over a 14 ns window 40 ns after each step: the varactor
gates settle with about 16 ns, and a 0.4 V step couples about 0.12 V onto them. The
tables were then run as one transient for each vtune, stepping only the bank, which settles
in 30 ns (the model bench now keeps the one at vcal). At the slow corner the frequency also moved 0.7 MHz within the first window,
60 ns after start-up: the pair's gates shift as the swing builds and vgn recovers with
about 25 ns. The first window now opens 110 ns after start-up, and the model's single
points are measured from 90 to 120 ns. With the replica at 100 uA, vgn recovered from
the pair's gate charge at enable with about 70 ns at slow; the replica now runs at
200 uA.

Bench traps
-----------

The tank bench first drove vtune through 100 ohm, and vtune had not settled
(0.217 V for 0.2 V) within its window because of the varactor wells' capacitance. The
bench's loop filter output is now 20 ohm. ngspice refuses ``td`` on a current PWL,
so the start-up noise writes its delay into each time point. numpy 2 no longer has
``trapz``, which stopped the calibrate post script after its first run, so power is
integrated with ``trapezoid``. A ``.noise`` run over a single frequency leaves one
plot (no integrated-noise plot), so the model reads each density from the current plot
right after its run. The frequency from a transient depends on the time step: band 4
at tt read 2134.5 MHz at 5 ps, 2136.7 MHz at 2.5 ps and 2128.8 MHz at 10 ps, so every
bench keeps 5 ps and its frequencies carry about 0.1 % of numerical error.

Tank bench's first window
-------------------------

The tank bench runs one transient per vtune from its operating point and measures
band 0 first, then each later band 30 ns after its switch, in 14 ns windows. Row
``tank_settled`` holds the frequency change between the halves of every window to
0.5 MHz. With the first window at 60 ns, its halves differed by 0.67 MHz at the slow
corner and vtune 0.2 V: the swing reaches full size by 30 ns, but the frequency
still rises with a time constant of about 20 ns there, close to the varactor gates'.
The first window now opens at 80 ns, where the halves differ by 0.27 MHz. A band
switch leaves at most 0.16 MHz after 30 ns.

Drawing the core
----------------

The first drawings of ``layout/core.py`` failed these checks, each mended in the script:

- Via arrays of more than three by three failed V2.b1 to V4.b1, which ask for 0.29 um
  between vias in one direction. ``Drawing.vias`` now widens the space in x for such
  arrays.
- A lone dummy finger's gate line (0.26 by 0.26 um) failed the Metal1 area rule, and
  its gap to the strips left 0.045 um notches. A dummy now joins its gate line and
  both strips on one Metal1 shape.
- The tail_source strap, drawn from x = 5.3 um, abutted the end of the tail's gate
  band at the same x, and LVS found tail_gate and tail_source shorted. The strap now
  leaves the source band 0.7 um past the gate band's end.
- The left enable clamp took the strip roles of the right one, so its source jumper
  to the tie column crossed its drain strip and shorted gate_n2 to vss. DRC passed.
  The strips are now chosen by the side of the tie column, and the slip is kept as the
  planted layout fault ``clamp_strips_swapped``.
- The two columns of ties beside the nmos pair reached the row of ties under the tail
  only through the substrate, which LVS refuses for the clamps' sources. Metal1 now
  joins them.

Fingers in Magic's netlist
--------------------------

Magic writes every finger of a multi-finger PCell as its own instance with ng = 1, so
the extracted core held 251 MOS instances against 22 in the schematic, and one tank
transient took about 9 minutes at tt against about 3 minutes on the schematic. The
kit's model card also charges each instance its own share of extrinsic capacitance
(parameters divided by ng, such as CFRW): at tt, 0.6 V on gate and drain, an nmos of
64 um in 8 fingers has 56.4 fF of gate capacitance as one instance and 78.8 fF as
eight instances of one finger, with the same drain current. On Magic's netlist the
loop gain bench read the nmos pair's gate coupling as 0.882 and the top band's
small-signal resonance at 2.385 GHz (tt, 85 C, 1.14 V), against 0.913 and 2.463 GHz
with each PCell as one instance of its ng fingers, as the schematic and the kit's
model card treat it.

``tools/merge_fingers.py`` joins the fingers of each device in Magic's netlist (same
model, length, gate, bulk and pair of diffusion nets) into one instance of their total
width and count, with the junction area and perimeter of each net summed, and keeps
every wiring capacitor. ``signoff/hyalo.toml`` simulates that netlist
(``extracted``), and ``signoff/core.toml`` keeps Magic's own, whose loop gain row
passes on it too.

Tail source after extraction
----------------------------

On the extracted core the tail's source node resonated at 4.09 GHz (tt), since the
wiring adds about 25 fF there. ``xcts`` went from 12 um to 11 um (0.22 to 0.18 pF),
which puts the resonance at 4.26 GHz and the tail noise reduction at 10.3 dB (tt).

Band centre after extraction
----------------------------

On the extracted core the frequencies came out about 1.2 % above the schematic's (band
3 at vtune 0.6 V and tt: 2170.4 against 2143.7 MHz). The extracted devices are simulated
with ``pre_layout = 0``, which in the kit's model card drops the estimate of layout
parasitics that a schematic device carries. At tt and 2.14 GHz it takes one nmos pair
device's gate capacitance from 78.1 to 54.2 fF (gate 0.6 V, drain 1.2 V) and one
varactor's from 972 to 831 fF (gate 1.2 V, well 0.6 V), more than the wiring that the
extraction adds.
At the crossing of slow transistors with fast passives the lowest frequency was then
1990.5 MHz against at most 2000 MHz (row ``cover_low``), while at fast transistors with
slow passives the highest was 2329 MHz against at least 2280 MHz. The fixed capacitor's
halves went from 15.5 to 15.8 um (28 fF more across the tank), which moves the band
plan down by about 0.8 %.

Model frequency under a pure sine
---------------------------------

The first model drove the core without its coil by a pure sine at the oscillation's
amplitude and took its capacitance from the drive's fundamental. In band 0 at tt it gave
1525.9 fF where the transistors need 1545.0 fF with the coil, so its frequency came out
0.6 % high against the 0.5 % limit (driven runs and a free-running top at tt, by hand). The
free-running tank holds a third harmonic of 4.3 % of the fundamental, and the core's
capacitance, strongly nonlinear near the top of the swing, moves with it. Driving the
same core with the free-running tank's third harmonic added gave 1540.5 fF. The model now
drives each point twice and solves the tank's third harmonic from the core's current
and admittance at 3 f (``hyalo/frequency.py``).

Model frequency across the bands
--------------------------------

With the third harmonic scaled from the drive by the tank's admittance at 3 f alone,
and the core's change with frequency taken from its small-signal admittance, the model
was 0.32 % low in band 0 and right in band 7 at tt (0.28 % and 0.26 % at slow and fast).
Driven at 1.99, 2.14 and 2.31 GHz, the core's capacitance fell by 8.6 fF across that
range, while its small-signal capacitance rose by 2 fF. The model now takes the core's
third-harmonic admittance under the swing from the two drives of each point, and each
quantity's slope in frequency from a second drive frequency at the middle amplitude. The
worst band was then 0.04 % (tt), 0.08 % (slow) and 0.10 % (fast) off, in runs outside
sign-off on the same extracted core.

Varactor bias divider
---------------------

The first filtered varactor bias put 6 pF of cap_cmim from vvar to vdd beside 14 pF to
vss, meant to carry 0.3 of vdd's variation onto vvar. It left out the varactors' coupling
capacitors (2 x 4.6 pF), which tie the varactor gates, and through 2.5 kohm vvar, to the
tank's common mode, and that follows vdd. With them the fraction would have been about
0.44 and the pushing about -70 MHz/V (by hand from the runs with vvar held). The capacitor
to vdd was removed, and the filter is 25 pF to vss alone, so that the coupling capacitors
set the fraction. Both are cap_cmim, so the fraction holds over the capacitor corners.

With vvar held still by 10 nF (runs outside sign-off, step of 40 mV on vdd in run mode),
the pushing through the common mode was +56 to +67 MHz/V at tt (band 3, vtune 0.46 to
0.9 V), +80 to +104 MHz/V at slow (band 2) and +30 to +47 MHz/V at fast (band 4), and the
varactors' own sensitivity to vvar -97 to -330 MHz/V. No single fraction cancels both at
every corner. A fraction near 0.25 leaves about 30 to 40 MHz/V at the extremes by these
figures, which set the filter's size.

Varactor charge at start-up
---------------------------

A pushing run started in run mode from the operating point read 2104.4 MHz where the
same point with vvar held read 2110.8 MHz (tt, band 3, vtune 0.46 V). When the swing
builds up, the varactor gates' mean charge changes, and with vvar filtered that charge
lands on vvar's capacitor (about 20 mV) and leaves it only through 2 Mohm, over about
75 us. In the IP the VCO starts in calibrate mode, with vvar tied to vdd by its bypass,
so the supply steps start in calibrate mode and raise done after their first settled
window.

Varactor bias bypass
--------------------

With a 4 um pmos bypassing vvar's filter (600 ohm at slow), the model bench failed at two
crossings of ``make crossings``: at ss, 1.26 V, -20 C a point in band 1 near 2125 MHz still
moved 0.57 MHz within its window, and at ff, 1.26 V, 85 C with slow passives a driven run of
the core still moved 2.4 fF between its windows. The varactor gates' charge at start-up
passed through the bypass into 25 pF, 15 ns on top of the gates' own 17 ns. The bypass is
now 32 um (75 ohm at slow, 2 ns).

Pushing from a step
-------------------

The first pushing bench took the change of frequency between settled windows before and
after the step, and at tt (band 3, vtune 0.46 V) it read -7.8 MHz/V, where a 1 MHz sine of
20 mV on vdd gave -6.7 MHz/V in phase and -11.5 MHz/V in quadrature, 13.3 MHz/V in all
(``make pushing-sine``). When vdd steps, the tank's common mode kicks the varactor gates
through their coupling capacitors, and the gates return through 2.5 kohm with about 17 ns.
That settling is fast against 1 us but not negligible: it is a high-pass share that at
1 MHz lies in quadrature. The bench now adds the quadrature that it takes from the phase
that the oscillator loses while the gates settle, which gives 14.5 MHz/V at the same point.

CI over its time budget
-----------------------

``.ci/run`` used 322 CPU minutes and 43 minutes of wall time on 8 cores, against 180 and
30, so on a machine with 2 cores it would pass the 120-minute limit, and a bench's time-out
counts wall time. The model bench ran three transistor tables, a second table and a supply
step of its own in the pushing bench, and five ngspice processes beside signoff's. Fixes:
one model bench with one table at vcal, its points placed from its own prediction and its
noise points read from the supply steps' calibrate-mode starts; ngspice's KLU solver in
every deck without ``.noise``; shorter startup and varactor runs where the benches show the
settling; 10 ps steps in the startup and settle runs, whose figures are a time and a
difference of frequencies; 121 points in the loop gain's ``.ac``; and the delay table out
of ``make test``.

- KLU gave the same waveforms as the default solver (a model point's frequency equal to
  1e-11, a 200 ns cut of the calibrate deck with d_cosim equal within 1e-5 V in every
  saved column) in 0.5 to 0.9 of the time. ngspice refuses ``.noise`` with it ("Noise
  simulation is not (yet) supported"), so tailnoise, biasnoise and the model's noise deck
  keep the default solver. KLU prints a singular-matrix warning at the first operating
  point of a transient, and gmin stepping then converges.
- A looser reltol saved 2 % on a model point with KLU, but the calibrate deck still needs
  its 1e-3 (1134 s at 1e-4 against 658 s). vntol 1e-5 and abstol 1e-10 saved nothing on it.
- The settle bench at 10 ps took 264 s at tt against 340 s at 5 ps, and its figure moved
  from 0.186 to 0.169 MHz at tt and from 0.101 to 0.139 MHz at slow (limit 3 MHz). The
  startup bench at 10 ps read 17.48 ns against 17.40 ns at tt and -20 C.
- Stepping vtune through the varactor bench's nine points in one transient saved nothing:
  a 0.1 V step disturbs the capacitance by 0.62 % against 0.18 % from the operating point,
  and both settle with about 17 ns. Each point now settles for 50 ns, which keeps
  ``c_drift_pct`` under 0.005 %.
- The loop gain's ``.ac`` at 121 points gave the same loop gain to four digits as at 401.

Model decks as files
--------------------

Moving the model's decks into ``bench/`` met four ngspice traps. In a control section
``$&vdd`` read the current plot's ``v(vdd)``, zero in an ``.ac``, rather than the parameter,
so the bank deck set every bit to 0 V until its level took another name. ``wrdata
bit$bit.txt`` reads ``$bit.txt`` as the variable's name and needs ``{$bit}``. ``$&``
substitutes six significant digits, which rounds the noise deck's f0 to 10 kHz and moved
its tail density at twice f0 by 2e-6 of itself. Runs that share a folder could read a
half-written ``.spiceinit``, which the runner now replaces in one step. With the decks as
files, 118 of the model's 136 figures at tt equalled the last CI run's to the last printed
digit (the phase noise and every term among them). The frequency errors moved by at most
0.0002 % of the frequency, four model frequencies by 0.01 MHz and the model's spares by
0.002 MHz (a run at tt outside CI, before the bench's other changes).

Calibrate bench after the review
--------------------------------

With ``ccal`` moved after the 20 ohm onto vcal, where it filters, the hold switch kicks vcal
by about 36 mV at hold, which recovers through 20 ohm and 1.1 nF in about 22 ns. vtune was
2.9 mV off 63 ns after hold at tt, against 0.1 mV before, so the settle bench's figure
grew at every corner (0.171 to 0.186 MHz at tt), and the divided clock's phase moved by
about 26 ps, which changed one trial count by one in several calibrate runs. The chosen
bands did not change.

The calibrate post script first placed its count windows from the msb pin's crossing plus
whole reference periods, and printed 166 at slow where the logic counted 167. Placed on
the reference's edges it still printed 166: the divided clock reaches the logic through a
buffer and the bridge's 0.75 vdd threshold about 0.2 ns after div_out's half level, while
the reference reaches it 25 ps after its own. The bench now saves the logic's own divided
clock behind that buffer, and the script counts it at 0.75 vdd between the reference's
crossings of 0.75 vdd, numbered from en as the logic numbers them.


Parking the LO drivers
----------------------

The first park of an LO driver branch opened its 50 k bias resistor with an nmos in series
and pulled the gate low. With the switch on, as in the specification's mode, lo_p's duty at
tt moved from 50.07 % to 52.90 % (blocks bench). The switch's resistance changes with the
gate node's swing while mid's swing drives current through the 50 k, so it rectified and
moved the gate's bias. The switch was removed: a parked branch holds its gate at vss and
draws 24 uA through its resistor, and the duty is back at 50.07 %.

Quadrature divider
------------------

The divider was sized at tt, slow and fast with the quad and quad_range benches. In order:

- Single-ended AC-coupled converters gave 51.5 % duty at fast. The latches' outputs carry
  30 to 40 mV of common mode at twice the output frequency, which moved each branch's
  threshold. A differential preamplifier now feeds the branches.
- Cross-coupled inverters between the two branches of a pair latched and gave 44 % duty,
  and were removed.
- With quad low the block drew 6.6 uA at fast: the L 0.5 um tails leak more than short
  devices at 85 C, and the nodes inside the stacks crept up for tens of nanoseconds. Each
  tail got a footer switch and each stack node a pull-up to vdd while run is low.
- Two stages a branch gave 47.5 % duty at slow and 2.5 GHz. Three stages with trimmed
  ratios hold 49.8 to 50.4 %.
- At slow the 2.25 GHz point of quad_range failed, because the block had not settled. A
  wider tail-gate switch and a 30 k feedback resistor fixed it.
- 60 fF input coupling capacitors gave 1.07 uA with quad low at fast, against the 1 uA row,
  so they are 40 fF.
- The footer switches cut the clock buffer's current, and its tail grew from 30 to 33 um.
- quad_range read its window from 4 ns and printed a ratio of 2.0059 once at fast and 2.5 GHz
  before the block had settled. The window opens at 5 ns.
- A matched divider with no initial condition sat in its symmetric state and never divided
  in the plan's review. With mismatch the block starts alone (seed 1 within 0.8 ns), and
  the matched block at tt started after about 2 ns from numerical rounding. The benches
  inject a 2 fC kick after run rises (``bench/quad_kick.sp``), so the start is early and
  repeatable.

Quadrature error under mismatch
-------------------------------

Over 16 fixed mismatch seeds at tt (quad bench, ``--samples 16``) the quadrature error has a
sigma of 1.0 degree and a worst of 2.54 degrees. CI's three seeds, the first three of the
same set, give 0.16, 0.44 and 1.41 degrees against the row's 2 degrees. A 5 mV offset on one
gate, or a 1 % change of one load, in each matched pair, with each device's offset sigma
from 200 lone copies under the kit's mismatch models, ranks the terms: the latches' clock
pairs 34 % of the variance, the converter branches' first nmos 27 %, the input pair 16 %,
the preamplifier tails 6 % and the rest under 5 % each. This linear sum gives 1.42 degrees
against the 1.0 measured, so it serves as a ranking only.

Four resizings were tried at tt and none lowered the 16-seed sigma: longer clock pairs
(16u/0.25u, 16u/0.18u) stopped the divider at nominal; wider clock pairs (20u/0.13u) with a
0.4 mA input buffer gave 1.14 degrees (worst 2.75) and one seed that did not divide before
the buffer grew; a 1.6u/0.5u first nmos in the branches moved the duty to 52.6 %; and larger
loads, preamplifier tails and branch pmos gave 1.09 degrees (worst 2.45) with the duty at
2.5 GHz down to 48.6 %. With 16 seeds the sigma is known to about 18 %, so none of these
differs from the first cut, which is kept. A lower spread needs a faster clock into larger
clock pairs, or a different latch.

Calibrate run in quad mode
--------------------------

The calibrate bench in quad mode at tt took 1074 CPU s at 5 ps steps on a loaded machine.
At 10 ps it took 912 s, but every frequency read 5 to 7 MHz lower (0.3 %) and each trial
counted one less, so the run keeps 5 ps steps.

The stopped divider in every run of the top
-------------------------------------------

With the divider in the top, the first CI run of the quadrature mode took 1073 to 1113 CPU s
for each calibrate run in the specification's mode, against 560 to 580 s before, and 790 to
820 s for each corner of the tank bench, against 410 to 460 s. ngspice evaluates every
device at every time step whether it conducts or not, and the divider's 85 MOS devices and
18 resistors outnumber those of the rest of the top. Over 150 ns of the calibrate bench at
tt the matrix load took 156.6 s with the stopped divider and 67.8 s without it, at the same
87,700 iterations and 30,242 time points. That CI run was stopped before its end.

The divider was split into its clock buffer (``circuit/quad_input.sp``), which loads the tank
in both modes, and the divider behind it (``circuit/quad_div.sp``), and the specification's
benches first simulated a top with the clock buffer alone. The next CI run still took 770 to
800 CPU s for each calibrate run and 584 to 618 s for each corner of the tank bench: the clock
buffer's 13 MOS devices and the two standard cells that gate run and park cost about a third of
the top's time. That run was stopped before its end too.

The specification's benches now simulate ``hyalo_quad_low``, the top with quad tied to vss, in
which the divider stands as its clock buffer's input in the state that run low holds it
(``circuit/quad_input_stopped.sp``: the coupling capacitors, the gate resistors to vss and the
input pair with its drains and source at vdd). The quad_low_top bench holds it to the whole top
with quad low at every corner: their capacitance across the tank differs by 83 aF at tt and
65 aF at fast (0.048 and 0.038 MHz) and their supply current by 0.005 and 0.26 uA. The
calibrate_quad bench and the quad benches run the whole divider, and the model's driven runs
carry the stopped input as the benches' top does.

Run time with the quadrature mode
---------------------------------

The ``.ci/run`` of 4340c7b passed (SIGNOFF PASS on both configurations) in 199.3 CPU minutes
and 38.2 minutes of wall time on 8 cores, with four calibrate_quad runs of the crossings beside
its last ten minutes. The calibrate_quad run (18.9 CPU minutes) is queued after every run of the
specification's rows and starts about 15 minutes in, so it sets the wall time. The quad, quad_range
and quad_low_top benches take 2.1 CPU minutes in all and the model's quad load a few seconds a
corner, while the divider's stopped input adds about a tenth to every run of the top. The
overrun stands in ``signoff/pending`` with the attempts made. The ``.ci/run`` of 01a6e96, alone
on the machine, passed in 209.0 CPU minutes and 40.3 minutes of wall time, beyond the 200 and
30 minutes of CI's budget.
