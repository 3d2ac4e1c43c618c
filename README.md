# HYALO

HYALO is a self-calibrating LC VCO for the WCDMA receive LO (2.11 to 2.17 GHz) on IHP SG13G2 at 1.2 V. A complementary cross-coupled sg13_lv pair drives a 3 nH lumped coil, tuned by an accumulation-mode varactor pair on vtune and a 3-bit binary cap_cmim bank. The NMOS tail carries a 3.4 nH coil in its source, tuned with the source node's capacitance near 4.28 GHz, so the tail's channel noise is blocked at twice the carrier without using headroom. A CML buffer and self-biased inverters drive the LO outputs. At enable, the band-select logic holds vtune at vcal (0.6 V), counts the VCO divided by 4 in windows of eight 26 MHz reference cycles, and searches the bank until the target word is bracketed.

```
              vdd
               |
        +------+------+
        |  pmos pair  |  direct cross-coupling           vcal --[hold]-- vtune (varactor wells, <= 100 pF)
 tank_p +-----+-------+ tank_n
        | 3 nH, Q 15  |--- varactors (gates at vdd through 2.5 kohm, coupled through cap_cmim)
        |             |--- bank: 3 bits of cap_cmim + sg13_lv switch
        |  nmos pair  |  cross-coupled through cap_cmim, gates through 3 kohm, clamped to vss while en is low
        +------+------+ common (2 pF)                          ^ vgn: replica 200 uA, 500 kohm / 10 pF, bypassed while done is low
               |                                     tank --C--> CML buffer --C--> self-biased
         tail nmos <-- 1 Mohm / 40 pF (bypassed while done is low) <-- 1:30 <-- iref   inverters --> lo_p, lo_n
               |                                                                          |
         3.4 nH, Q 10 (+0.22 pF: 4.28 GHz)                                           TSPC /4 (div_en)
               |            band[2:0], hold, div_en, done     +----------------+          |
              vss   <-----------------------------------------| band_select.sv |<---------+
                                                              |                |<-- ref_clk 26 MHz
                                                              +----------------+<-- target[7:0], en
```

The bias network has two modes, set by done. In calibrate mode (done low, which includes the time while en is low) a switch bypasses the series resistor of each bias filter, so the tail gate and the pair's gate bias settle within tens of nanoseconds of enable, of a band switch and of vtune's step to vcal. In run mode (done high) the switches open, and the tail gate and the pair's gate bias are filtered at about 4 kHz and 32 kHz, far below the 1 MHz offset. No filter resistor carries DC current, so the frequency is the same in both modes. The enable clamps the pair's gates, not the tail's, so the tail gate keeps its bias and its filter while en is low.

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

Frequency rises with vtune. One count of the target word is 13 MHz. The chosen band is the one with most capacitance whose count at vcal is at least the target. While en is low the LO drivers' self-biased inverters draw about 0.5 mA (tt), since they have no enable of their own, and the bias network's mirror and replica draw about 0.4 mA, so the IP draws about 1.0 mA from vdd with en low (tt, operating point).

## Results

All figures come from `signoff run signoff/hyalo.toml` on the schematic (no layout yet), at the worst of the corners tt (1.2 V, 27 C), slow (ss, 1.14 V, -20 C, res and cap wcs) and fast (ff, 1.26 V, 85 C, res and cap bcs), and over three fixed-seed mismatch samples where the row asks for them.

Each row names the bench that made it. The run is the whole `signoff run` of this revision on 8 cores.

| Row | Limit | Worst | Where | Bench | Source |
|---|---|---|---|---|---|
| function_typ, function, function_mismatch | calibrates and drives the LO | 1 at every corner and seed | all | calibrate | schematic with the logic |
| cal_spare_low | at least 15 MHz | 122.9 MHz | slow | calibrate | schematic with the logic |
| cal_spare_high | at least 15 MHz | 79.0 MHz | tt | calibrate | schematic with the logic |
| cal_time | at most 1.5 us | 1.385 us | slow | calibrate | schematic with the logic |
| power | at most 6 mW (typical) | 3.60 mW | tt | calibrate | schematic with the logic |
| cover_low | at most 2000 MHz | 1899.5 MHz | fast | tank | schematic |
| cover_high | at least 2280 MHz | 2414.9 MHz | slow | tank | schematic |
| band_overlap | at least 0 MHz | 128.7 MHz | slow | tank | schematic |
| swing | at least 0.5 V | 0.641 V | slow | tank | schematic |
| tail_saturation | at least 0 mV | 61.2 mV | slow | tank | schematic |
| loop_gain | at least 2.5 | 2.88 | slow, 1.14 V, 85 C | loopgain | schematic |
| tail_noise | at least 5 dB | 9.26 dB | fast | tailnoise | schematic |
| startup | at most 100 ns | 30.1 ns | slow, -20 C | startup | schematic |
| lo_stability | at least 45 deg | 77.7 deg | slow | lostab | schematic |
| logic_reset | at most 0 | 0 | | reset | RTL in Icarus |
| phase_noise, model_agreement | | not built | | model | model |
| logic_bench, logic_checks, flow rows | | not built | | logic, flow | logic |

The calibration chose band 4 at tt and fast and band 3 at slow, and band 4 in each mismatch sample. The calibrated frequency at vcal was 2125.9 to 2169.8 MHz over the corners and samples. The project's own rows (operating-point margins, a monotonic varactor curve, the buffer tail's margin, vtune settling, the divider's ratio, the LO drive and the coil models' q) are in `signoff/hyalo.toml`, and all of them are met. The rows on the lone copies of core devices (`tail_copy_op`, `pair_copy_op`, `tail_copy_tank`, `nmos_copy_loopgain`, `pmos_copy_loopgain`) came after that run; `signoff sim` of their benches at every corner meets them, each copy's current within 0.0001 % of the current it is held to. The tank bench also changed after that run: it now runs one transient per vtune from its operating point and measures each band after it has settled, and the row `tank_settled` holds the frequency change between the halves of every window to 0.5 MHz. `signoff sim` of it at every corner meets all its rows, at worst cover_low 1915.7 MHz (fast), cover_high 2331.5 MHz (slow), band_overlap 92.9 MHz (slow), swing 0.827 V (slow), tail_saturation 86.7 mV (slow) and tank_settled 0.27 MHz (slow).

Each block's shortest bench was also run at four crossings of the ranges outside CI (`make crossings`), with the results in `doc/crossings.rst`.

The model rows (phase noise and model agreement), the logic's bench and flow rows and the layout are not built yet. They are listed in `signoff/pending`, which CI prints.

## Use

The project needs these tools on the path: ngspice 45 with the IHP OSDI models, Verilator 5 (through `ngspice vlnggen`), Icarus Verilog 13, GNU make, Python 3.11 with numpy, scipy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`. `signoff` is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off. While items stay open, its last line is SIGNOFF OPEN.

| Command | Action |
|---|---|
| `make` | builds the logic for d_cosim and runs the whole circuit with its logic at the typical corner (`signoff sim signoff/hyalo.toml calibrate --corner tt`), printing its figures |
| `make test` | the test command: builds the logic and the sizing tables, runs pytest, then `signoff run` on every configuration in `signoff/` (each `*.toml` but the `*.limits.toml`), and fails if any of them fails |
| `make crossings` | the shortest benches at the crossings of the ranges, outside CI |
| `make tables` | gm/ID and delay tables in `build/tables/` (the sizes in `circuit/` cite them); the gm/ID rows carry the gate-referred noise at 1 MHz and 10 kHz of 1 um2 of gate |
| `signoff sim signoff/hyalo.toml BENCH --corner tt` | one bench at one corner while designing |

`.ci/run` installs the Python packages, runs `make test` and prints `signoff/pending`.

## Run times

The calibrate bench simulates 1.59 us of the whole circuit with its logic in d_cosim. One run takes 10 to 11 CPU minutes at one corner (six runs in parallel took 60 CPU minutes in all, and a single tt run took 11.1 CPU minutes while CI ran beside it), against a budget of 10 CPU minutes. The deck sets reltol to 1e-3, which took a 150 ns test of the same deck from 76 s to 45 s. The tank bench's three transients of 402 ns take 7.8 CPU minutes at tt. `.ci/run` on a clean clone took 14 min 56 s of wall time and 102 CPU minutes on 8 cores, of which `signoff run` took about 12.5 minutes.

## Contents

| Folder | Contents |
|---|---|
| `circuit/` | hand-written subcircuits, one block a file, each size with its reason |
| `rtl/` | band-select logic and its d_cosim wrapper |
| `bench/` | ngspice testbenches and their includes (LO load, start-up noise, the logic's d_cosim instance, lone copies of core devices) |
| `hyalo/` | measurement code, the phase-noise arithmetic and the benches' post scripts |
| `tools/` | generators of the sizing tables and of the start-up noise source |
| `tests/` | pytest tests, the logic's Icarus and Verilator benches, the planted fault |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `doc/` | design review, design notes and the crossings run |
