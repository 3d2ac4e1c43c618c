# HYALO

HYALO is a self-calibrating LC VCO for the WCDMA receive LO (2.11 to 2.17 GHz) on IHP SG13G2 at 1.2 V. A complementary cross-coupled sg13_lv pair drives a 3 nH lumped coil, tuned by an accumulation-mode varactor pair on vtune and a 3-bit binary cap_cmim bank. The NMOS tail carries a 3.4 nH coil in its source, tuned with the source node's capacitance near 4.28 GHz, so the tail's channel noise is blocked at twice the carrier without using headroom. A CML buffer and self-biased inverters drive the LO outputs. At enable, the band-select logic holds vtune at vcal (0.6 V), counts the VCO divided by 4 in windows of eight 26 MHz reference cycles, and searches the bank until the target word is bracketed.

```
              vdd
               |
        +------+------+
        |  pmos pair  |  direct cross-coupling           vcal --[hold]-- vtune (varactor wells, <= 100 pF)
 tank_p +-----+-------+ tank_n
        | 3 nH, Q 15  |--- varactors (gates at vvar through 2.5 kohm, coupled through cap_cmim)
        |             |--- bank: 3 bits of cap_cmim + sg13_lv switch
        |  nmos pair  |  cross-coupled through cap_cmim, gates through 3 kohm, clamped to vss while en is low
        +------+------+ common (2 pF)                          ^ vgn: replica 200 uA, 500 kohm / 10 pF, bypassed while done is low
               |                                                       ^ vvar: 2 Mohm from vdd / 25 pF, bypassed while done is low
               |                                     tank --C--> CML buffer --C--> self-biased
         tail nmos <-- 1 Mohm / 40 pF (bypassed while done is low) <-- 1:30 <-- iref   inverters --> lo_p, lo_n
               |                                                                          |
         3.4 nH, Q 10 (+0.22 pF: 4.28 GHz)                                           TSPC /4 (div_en)
               |            band[2:0], hold, div_en, done     +----------------+          |
              vss   <-----------------------------------------| band_select.sv |<---------+
                                                              |                |<-- ref_clk 26 MHz
                                                              +----------------+<-- target[7:0], en
```

The bias network has two modes, set by done. In calibrate mode (done low, which includes the time while en is low) a switch bypasses the series resistor of each bias filter, so the tail gate, the pair's gate bias and the varactor gates' bias (vvar) settle within tens of nanoseconds of enable, of a band switch and of vtune's step to vcal. In run mode (done high) the switches open, and the tail gate, the pair's gate bias and vvar are filtered at about 4 kHz, 32 kHz and 2 kHz, far below the 1 MHz offset. No filter resistor carries DC current, so the frequency is the same in both modes. The enable clamps the pair's gates, not the tail's, so the tail gate keeps its bias and its filter while en is low.

vvar is vdd at DC, which keeps the varactors out of inversion at the top of vtune. Above its filter's corner it carries about a quarter of vdd's variation, set by the varactors' coupling capacitors to the tank, whose common mode follows vdd, against the filter's 25 pF. That share cancels most of the frequency's pushing through the tank's common mode (+30 to +104 MHz/V with vvar held still, in runs outside sign-off that `doc/notes.rst` records), so the pushing by vdd at 1 MHz stays within the project's row supply_pushing (at most 60 MHz/V) at every corner, in every band that the search can choose. The phase noise is given for 10 nV/rtHz of white noise on vdd. The same capacitors carry 4 to 8 % of a step of vtune onto vvar (the pushing bench's .ac at 100 kHz, every corner, at the vtunes of 2110 to 2170 MHz), which then returns to vdd through 2 Mohm with about 37 pF (about 75 us), so above a few kHz the tuning gain is that much lower than at DC. A PLL whose bandwidth lies well above the filter's corner tracks this as a slow disturbance.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V |
| en | input | enable. A rising edge starts calibration, and a low level resets the logic and stops the pair, tail, buffer and divider. en may rise 2 us after vdd and iref, when the bias filters have charged |
| iref | input | 50 uA reference current sourced into the pin |
| vtune | input | tuning voltage from the PLL loop filter, 0.2 to 1.0 V, at most 100 pF on the pin |
| vcal | input | 0.6 V reference, tied to vtune during calibration; the benches drive it through 20 ohm bypassed by 1 nF |
| ref_clk | input | 26 MHz reference clock |
| target[7:0] | input | target count word, 165 for 2.14 GHz |
| lo_p, lo_n | output | rail-to-rail LO at the carrier |
| done | output | calibration finished |
| band[2:0] | output | chosen band |

Frequency rises with vtune. One count of the target word is 13 MHz. The chosen band is the one with most capacitance whose count at vcal is at least the target. The bias block's filter capacitors are 75 pF of cap_cmim (about 50,200 um2), which the layout must place beside the core. While en is low the LO drivers' self-biased inverters draw about 0.5 mA (tt), since they have no enable of their own, and the bias network's mirror and replica draw about 0.4 mA, so the IP draws about 1.0 mA from vdd with en low (tt, operating point).

## Results

All figures come from `.ci/run` on a clean clone of ea22097 (exit 0, SIGNOFF PASS on `signoff/core.toml` and on `signoff/hyalo.toml`). The datasheet (`doc/datasheet.rst`) gives every row at each corner, with its plots. In `signoff/hyalo.toml` the core is its extracted layout (Magic's capacitance extraction of `layout/core.py`'s drawing, with each device's fingers joined) and every other block is its schematic; `signoff` labels such rows "met on the schematic" because of those other blocks. The corners are tt (1.2 V, 27 C), slow (ss, 1.14 V, -20 C, res and cap wcs) and fast (ff, 1.26 V, 85 C, res and cap bcs), with three fixed-seed mismatch samples where the row asks for them. Each row names the bench that made it.

| Row | Limit | Worst | Where | Bench | Source |
|---|---|---|---|---|---|
| function_typ, function, function_mismatch | calibrates and drives the LO | 1 at every corner and seed | all | calibrate | extracted core, other blocks schematic, with the logic |
| cal_spare_low | at least 15 MHz | 94.7 MHz | slow | calibrate | extracted core, other blocks schematic, with the logic |
| cal_spare_high | at least 15 MHz | 69.1 MHz | slow | calibrate | extracted core, other blocks schematic, with the logic |
| cal_time | at most 1.5 us | 1.385 us | slow | calibrate | extracted core, other blocks schematic, with the logic |
| power | at most 6 mW (typical) | 4.10 mW | tt | calibrate | extracted core, other blocks schematic, with the logic |
| cover_low | at most 2000 MHz | 1933.7 MHz | fast | tank | extracted core, other blocks schematic |
| cover_high | at least 2280 MHz | 2332.8 MHz | slow | tank | extracted core, other blocks schematic |
| band_overlap | at least 0 MHz | 91.1 MHz | slow | tank | extracted core, other blocks schematic |
| swing | at least 0.5 V | 0.828 V | slow | tank | extracted core, other blocks schematic |
| tail_saturation | at least 0 mV | 85.4 mV | slow | tank | extracted core, other blocks schematic |
| loop_gain | at least 2.5 | 2.80 | slow, 1.14 V, 85 C | loopgain | extracted core, other blocks schematic |
| loop_gain (`signoff/core.toml`) | at least 2.5 | 2.76 | slow, 1.14 V, 85 C | loopgain | extracted core as Magic writes it, other blocks schematic |
| tail_noise | at least 5 dB | 10.1 dB | fast | tailnoise | extracted core, bias schematic |
| startup | at most 100 ns | 25.7 ns | slow, -20 C | startup | extracted core, other blocks schematic |
| lo_stability | at least 45 deg | 77.7 deg | slow | lostab | schematic (no core) |
| phase_noise | at most -112 dBc/Hz | -114.1 dBc/Hz | slow | model | model, an estimate from .noise on the extracted core |
| phase_noise_stretch (stretch) | at most -118 dBc/Hz | -114.1 dBc/Hz, missed | slow | model | model, an estimate from .noise on the extracted core |
| logic_reset | at most 0 | 0 | | reset | RTL in Icarus |
| own_lu_b, own_wide_space (`signoff/core.toml`) | 0 | 0, 0 | | rules | drawn layout |
| model_agreement | at most 0.5 % | 0.095 % | fast | model | model against the extracted core, other blocks schematic |
| logic_bench | at most 0 | 0 failed checks | | logic | RTL in Verilator |
| logic_checks | at least 16 | 138 checks | | logic | RTL in Verilator |
| flow_violations | at most 0 | 0 | | flow | logic, routed by the kit's stock OpenROAD flow |
| flow_setup | at least 0 ns | 0.071 ns | slow library, 5 % derate | flow | logic, routed |
| flow_hold | at least 0 ns | 0.067 ns | fast library, 5 % derate | flow | logic, routed |

The phase noise at 1 MHz is -114.3 dBc/Hz at tt, -114.1 dBc/Hz at slow and -115.0 dBc/Hz at fast, in the worst band that the search can choose at each corner, with 10 nV/rtHz of white noise on vdd. At slow (band 2, vtune 0.51 V) its terms are the tank and pair (Leeson, Q 8.6, noise factor 2.3) -126.3, the tail device's own noise through the pushing (40.8 pA/rtHz at 1 MHz, 58.8 MHz/mA) -115.4, the varactor gates -123.6, the pair's gates -125.2, the tail gate -131.7 and the supply (18.3 MHz/V) -137.8 dBc/Hz. The tail device's term is the largest at every corner, and it keeps the stretch row out of reach (`doc/notes.rst` records the changes that were tried).

The pushing bench gives the frequency's pushing by vdd at 1 MHz (row supply_pushing, at most 60 MHz/V) in every band that the search can choose, at the vtunes of 2110, 2140 and 2170 MHz: at most 14.5 MHz/V at tt, 26.8 at slow and 30.4 at fast. A 1 MHz sine on vdd gave 9 to 12 % less than the bench's step at two of these points (`doc/crossings.rst`).

The calibration chose band 3 at tt and in each mismatch sample, band 2 at slow and band 4 at fast. Each trial's count lay within one count of the band's settled frequency at vcal divided by 13 MHz, as the model bench tabulates it in the same run: at tt (bands 4, 2, 3) 162, 169, 166 against 162.2, 169.4, 165.7; at slow (bands 4, 2, 3) 159, 166, 162 against 158.6, 166.2, 162.3; at fast (bands 4, 6, 5) 165, 159, 162 against 165.4, 159.3, 162.3. The spares are read within 100 ns of the bench's steps of vtune, so they carry vvar's share of each step and read a few MHz short of their settled values. A calibration from a cold supply with en 2 us after vdd, at the slow corner, counted the same trials and chose the same band (`make powerup-calibrate`, `doc/crossings.rst`). The project's own rows in `signoff/hyalo.toml` (operating-point margins, the lone device copies, vvar's drop below vdd in run mode (2.2 mV worst, at fast, against 10), a monotonic and settled varactor curve, the buffer tail's margin, settled tank windows, vtune settling, the frequency at the first count window (at most 0.17 MHz from its settled value), the bias's power-up with vvar (1.11 us at slow), the supply pushing and its settled windows, the run-mode noise at 1 MHz on the tail gate (0.71 nV/rtHz worst, at fast, against 1.0), on vgn (5.2 nV/rtHz at fast, against 7.0) and on vvar (2.2 nV/rtHz at fast, against 3.0), the divider's ratio, the LO drive and the coil models' q) are all met.

The logic's own bench (`tests/logic/band_select_bench.sv`, built by Verilator) drives the RTL with ref_clk and with a div_clk at f(band)/4, where f is typed in from the model's prediction at vtune 0.6 V (`make record`, its points at the three sign-off corners) and follows the band that the logic drives. It runs 33 searches: target 165 at each corner, targets one below, at and one above the exact count of five bands, targets beyond every band, and en falling mid-search at three points. In each it checks the chosen band against the search's rule, done at the 36th ref_clk edge after en, hold and div_en high from the 3rd to the 35th edge, and the band held after done, 138 checks in all.

Each block's shortest bench, the settle bench, the model bench and the pushing bench were also run at four crossings of the ranges outside CI (`make crossings`), the core's benches on its extracted layout, with the results in `doc/crossings.rst`. The model bench stopped at one of them (ff, 1.26 V, 85 C with slow passives) in a driven run that does not settle within its windows, as it also does on the design before the supply change, and the case is open in `signoff/pending`.

`flow/run.sh` takes the logic through the kit's stock OpenROAD flow (`flow/config.mk`, with the slow and fast libraries as its corners) against `flow/constraint.sdc`: div_clk at 1.6 ns (625 MHz, f/4 at the top of the fast corner's range), ref_clk at 26 MHz, and each crossing between them bounded by a maximum delay whose reason the file gives. The routed block is timed by OpenSTA at each library corner on its own with a 5 % derate. The worst setup path is the count's 8-bit increment in the div_clk domain at the slow library.

The model (`hyalo/frequency.py`, in the model bench) predicts each band's frequency and swing at vtune 0.2, 0.6 and 1.0 V by harmonic balance of the tank, from block simulations that the bench runs at its corner: an .ac of the tank coil, an .ac of the bank in place with each bit set alone, and twelve driven transients of the analog top with its coil taken out, at three amplitudes, three vtunes and two frequencies, each driven with the fundamental alone and then with the third harmonic that the tank would hold. At 0.6 V it is 0.045 % (tt), 0.084 % (slow) and 0.095 % (fast) from the settled transistor frequencies in its worst band, and its swing is 0.1 to 0.7 % below theirs. Its search chooses the same band as the transistors at each corner. `make record` runs the model's search over the supply range at each process corner and over five mismatch seeds at tt: every point calibrates, with at least 67.9 MHz of spare on each side (`doc/calibration_record.rst`, run on the tree of ec60bbd, before the varactor gates moved to vvar, which is vdd at DC; the record was not run again).

`signoff/pending` lists one open case, the model bench's stop at one crossing outside CI. The stretch row phase_noise_stretch is printed as missed and gates nothing.

## Planted faults

Each fault is a patch that signoff applies to a copy of the project, and each must turn its row from met to failed.

| Fault | Patch on | Slip | Caught by |
|---|---|---|---|
| clamp_strips_swapped | `layout/core.py` | the left enable clamp takes the right one's strip roles, so its source jumper crosses its drain strip and shorts gate_n2 to vss (DRC stays clean) | LVS, `signoff/core.toml` |
| tail_coil_in_picohenry | `circuit/coils.sp` | the degeneration coil typed as 3.4p in place of 3.4n | tail_noise |
| tail_filter_length_typo | `circuit/bias.sp` | the tail filter's rhigh typed as 3.38 um in place of 338 um (10 kohm, a pole near 400 kHz) | tail_gate_noise (5.1 nV/rtHz at tt against 1.0); with it, the model bench's phase noise at tt moved from -113.8 to -107.6 dBc/Hz (tail gate term -129.4 to -108.8) in a run at tt on the patched copy, outside CI |
| count_compare_inclusive | `rtl/band_select.sv` | the count compared with `<=` in place of `<` | logic_bench (7 failed checks in a run of the bench on a patched copy) |

## Layout

![core layout](doc/plots/core_layout.png)

The core (pair, varactors, bank with its switches and bias resistors, tail device and their capacitors) is drawn by `layout/core.py`, which places the kit's PCells, each rendered alone by KLayout, and draws the wiring with gdstk into `build/gds/core.gds` (`make layout`). The coils stay lumped models outside it and connect at tank_p, tank_n and tail_source.

The pmos pair sits at the top in one vdd well. Each of its devices is drawn as two halves of ten fingers, placed a b b a about the differential axis with a shorted dummy at each end. One device's gates are strapped above the row and the other's below it, so each tank net meets one device's drains and the other's gates on its own side of the row. The nmos pair below follows the same pattern (halves of four fingers), between two columns of substrate ties. The tail device lies under the pair's common source and reaches it through four Metal3 straps of 1.2 um, and its gate, source and common-source capacitors lie below it. The seven bank units are stacked along the axis in the order of bits 2, 1, 2, 0, 2, 1, 2, each with its tank_p capacitor on the left, its tank_n capacitor on the right and the switch between them, and the fixed capacitor is split into two halves whose plates are crossed. The varactors and their coupling capacitors sit on either side, mirrored, and the nmos pair's coupling capacitors above them. Each varactor's gate resistor rises on Metal3 at the outer edge to a Metal4 line above the vdd rail, which joins the two sides at the port vvar. The tank nets run on two TopMetal1 buses, 3 um wide, either side of the bank. The side columns below the varactors' capacitors are empty, and the level above can place the bias block's filter capacitors there.

| Figure | Value | Run |
|---|---|---|
| area (bounding box) | 44,911 um2 | `signoff run signoff/core.toml` in `.ci/run`, figure core.area_um2 |
| wiring capacitance, all nets | 782 fF | the same run, figure core.wiring_fF (Magic, capacitance only) |
| wiring capacitance on tank_p, tank_n | 107 fF, 109 fF | `signoff extract signoff/core.toml core`, summed from the netlist |
| MOS instances | 251 in Magic's netlist, 18 after the fingers are joined | the same netlist |
| DRC, LVS | zero errors, match | `signoff run signoff/core.toml` |
| own LU.b and wide-line spacing counts | 0 and 0 | the same run, bench rules (`python3 -m hyalo.rules`) |

Of tank_p's 107 fF, 46 fF is to vss, 23 fF to vdd, 10 fF to the common source and 8.3 fF to tank_n. A test cell of one cap_cmim and a tie, extracted the same way, shows 0.035 fF per um of top-plate edge from the top plate to the substrate (7.9 fF for the 55.5 um capacitor, 1.4 fF for 11 um), although the bottom plate reaches 1.06 um past the top plate on every side. For the top plates on tank_p (xcv1, xcn2, the seven bank units' and xcfix1's) that gives 23.7 fF of its 46 fF to vss, which the bottom plates shield in the real stack. A hand estimate of the rest from the kit's layer stack (TopMetal1 2 um thick at 7.0 um over the substrate, Metal2 at 2.0 um) gives 24 fF for the TopMetal1 bus with its fringes, 12 fF for its tabs to the capacitors, 10 fF for the Metal2 bands in the pair rows and 6 fF for xcfix2's bottom plate, 52 fF in all, against the 83 fF that Magic gives besides the top plates' share. Most of the difference is the lateral coupling inside the pair rows, which the estimate leaves out. The simulations keep Magic's values, so the top plates' share puts about 12 fF of differential capacitance too much on the tank (0.65 % of its 1.84 pF), and their frequencies read about 0.3 % (7 MHz) low.

Magic writes each finger of a multi-finger PCell as its own instance, which triples the transient time of the core and, through the kit's model card, adds extrinsic capacitance to every finger (`doc/notes.rst`). `tools/merge_fingers.py` joins each device's fingers in Magic's netlist into one instance of the kit's multi-finger device and keeps every wiring capacitor (`make extracted`). `signoff/hyalo.toml` simulates that netlist, and `signoff/core.toml` judges its loop gain row on Magic's own.

## Use

The project needs these tools on the path: ngspice 45 with the IHP OSDI models, Verilator 5 (through `ngspice vlnggen`), Icarus Verilog 13, GNU make, Python 3.11 with numpy, scipy, gdstk and pytest (and matplotlib for the calibration record's and the datasheet's plots, which CI does not draw), KLayout's Python module (in `$PYTHON_EXE`, default `/opt/eda/bin/python3`, which `.ci/run` extends with gdstk in `build/venv`), Magic and netgen (which `signoff` runs), OpenROAD, Yosys and OpenROAD-flow-scripts (in `$FLOW_HOME`, default `/opt/orfs/flow`), the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`. `signoff` is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off. While items stay open, its last line is SIGNOFF OPEN.

| Command | Action |
|---|---|
| `make` | builds the logic for d_cosim and runs the whole circuit with its logic at the typical corner (`signoff sim signoff/hyalo.toml calibrate --corner tt`), printing its figures |
| `make test` | the test command: builds the logic, the sizing tables, the layout and its extraction, runs pytest, then `signoff run` on every configuration in `signoff/` (each `*.toml` but the `*.limits.toml`), and fails if any of them fails |
| `make layout` | draws the core into `build/gds/core.gds` |
| `make extracted` | extracts the core with `signoff extract` and joins each device's fingers into `build/extracted/core_merged.spice` |
| `make doc/plots/core_layout.png` | renders the layout plot |
| `python3 -m hyalo.rules build/gds/core.gds core` | counts the layout's violations of LU.b (every part of N+ outside a well within 20 um of a substrate tie) and of the wide-line spacing rules, with the worst case of each |
| `make logic-bench` | builds and runs the logic's self-checking Verilator bench, which prints failures and checks |
| `make flow` | takes the logic through the stock OpenROAD flow in `build/flow` and prints its violations and worst slacks |
| `make crossings` | the shortest benches, the model and the pushing bench at the crossings of the ranges, outside CI |
| `make powerup-calibrate` | one calibration of the whole IP from a cold supply at the slow corner, en 2 us after vdd (`tools/outside.toml`), outside CI |
| `make pushing-sine PUSHING_CORNER=tt PUSHING_BAND=3 PUSHING_TUNE=0.46` | the pushing bench's step against a 1 MHz sine of 20 mV on vdd at one band and vtune (`tools/outside.toml`), outside CI |
| `make record` | the calibration record through the model over the supply range at each process corner and five mismatch seeds (`tools/record.toml`, about 25 minutes on 8 cores), outside CI; writes `doc/calibration_record.rst` and its plot, misses too |
| `python3 tools/datasheet_plots.py build/signoff/hyalo doc/plots` | the datasheet's tuning, phase-noise and calibration plots from a sign-off run of `signoff/hyalo.toml` |
| `python3 tools/datasheet_tables.py doc/results.rst signoff/hyalo.toml:build/signoff/hyalo signoff/core.toml:build/signoff/core` | the datasheet's results table from the same runs |
| `make tables` | gm/ID and delay tables in `build/tables/` (the sizes in `circuit/` cite them); the gm/ID rows carry the gate-referred noise at 1 MHz and 10 kHz of 1 um2 of gate |
| `signoff sim signoff/hyalo.toml BENCH --corner tt` | one bench at one corner while designing |

`.ci/run` installs the Python packages, makes `build/venv` over KLayout's python with gdstk, runs `make test` and prints `signoff/pending`.

## Run times

Time of each long bench at one corner, from the `.ci/run` of 2ea3bec on 8 cores (the model and pushing benches' from later runs, named in the table): the model and pushing benches print their own CPU time, and each other run is one ngspice process on one thread, whose wall time from its run folder is given. The runs shared the 8 cores with more processes than cores for most of the run, so each takes longer than it would alone (the other benches take under three minutes each).

| Bench | Simulates | Time at one corner |
|---|---|---|
| calibrate | 1.59 us of the whole circuit with its logic in d_cosim | 17.3 to 17.8 min |
| model | three 418 ns tables, twelve 80 ns driven runs and two .ac runs of the model, six 120 ns points, a 250 ns supply step and a .noise run for each band that the search can choose | 28.2 to 29.0 CPU min (one band at each corner), up to five processes at once (`.ci/run` of ea22097) |
| pushing | a 418 ns table, two 160 ns points, three 250 ns supply steps and three .ac runs for each band that the search can choose | 13.3 to 14.2 CPU min (one band at each corner), up to three processes at once (`.ci/run` of feebd78) |
| tank | three transients of 402 ns | 12.9 to 19.0 min |
| settle | two transients of 410 ns | 9.1 to 12.6 min |
| varactor | nine points of 107 ns | 11.0 to 11.9 min |
| flow | the logic through the stock OpenROAD flow and two timing sessions, on 2 cores | about 1.5 min |

The calibrate deck sets reltol to 1e-3, which took a 150 ns test of the same deck from 76 s to 45 s. `.ci/run` on a clean clone took 43 min 5 s of wall time and 321 CPU minutes of user time on 8 cores for ea22097, which added the pushing bench and the model's supply step, against the 30 minutes that CI aims at. `.ci/run` of feebd78, with the same figures, took 43 min 33 s and 322 CPU minutes. It took 45 min 13 s for ec60bbd (44 min 57 s for 2ea3bec, before the model's frequency runs). It took 23 min 56 s with the schematic core, and 36 min 59 s with the extracted core before the logic, flow and bias-noise benches and their faults were added. The extracted core brings 730 wiring capacitors and its own configuration (`signoff/core.toml`, about 1.5 minutes), and joining each device's fingers keeps its transients near a third of the time that Magic's netlist takes (`doc/notes.rst`).

## Contents

| Folder | Contents |
|---|---|
| `circuit/` | hand-written subcircuits, one block a file, each size with its reason |
| `layout/` | the core's layout script and its drawing helpers |
| `flow/` | the logic's OpenROAD flow script, its configuration and constraints |
| `rtl/` | band-select logic and its d_cosim wrapper |
| `bench/` | ngspice testbenches and their includes (LO load, start-up noise, the logic's d_cosim instance, lone copies of core devices) |
| `hyalo/` | the model (frequency by harmonic balance, phase noise, the logic's search, the calibration record's point), measurement code and the benches' post scripts |
| `tools/` | generators of the sizing tables and of the start-up noise source, the netlist's finger merge, the layout plot, the crossings' and the calibration record's configurations, the datasheet's tables and plots |
| `tests/` | pytest tests, the logic's Icarus and Verilator benches, the planted faults |
| `signoff/` | sign-off configurations (the models configuration and the drawn core alone), the locked limits and the open items |
| `doc/` | the datasheet with its plots and generated tables, design review, design notes and the crossings run |
