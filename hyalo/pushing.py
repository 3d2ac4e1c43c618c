"""Pushing bench: the frequency's pushing by vdd at 1 MHz, on transistors, at one corner.

A transient at vcal through the eight bands gives the bands that the search can choose here.
Runs of each such band at vtune 0.3 and 0.9 V place, with the quadratic through its three
points, the vtunes at 2110, 2140 and 2170 MHz, and a supply step at each (hyalo/supply.py)
gives the pushing there. supply_pushing_mhz_per_v is the largest magnitude of them. An .ac
at each point gives vvar's share of vdd at 1 MHz and of vtune at 100 kHz, by which the
tuning gain above vvar's filter corner falls short of its DC value.
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor

from hyalo.decks import Corner, figures, simulate
from hyalo.measure import MeasurementError, print_figure, print_worst
from hyalo.model import MAX_DRIFT_MHZ, children_cpu, crossing_tune, run_point, run_table
from hyalo.search import VCAL, choosable
from hyalo.supply import step_run, transfer_deck

TARGETS_MHZ = (2110.0, 2140.0, 2170.0)
ENDS = (0.3, 0.9)
# at the slow corner and vtune 0.3 V the varactor gates settle from the operating point
# with about 18 ns, and 90 ns leaves 0.7 MHz of drift in the model's window
END_WINDOW = (130e-9, 160e-9)


def workers(jobs):
    return max(1, min(jobs, len(os.sched_getaffinity(0))))


def main():
    corner = Corner()
    cpu_start = children_cpu()
    table = run_table(corner, VCAL)
    drift = max(abs(value[1]) for value in table.values())
    if not drift <= MAX_DRIFT_MHZ:
        raise MeasurementError(f"the table's frequency still moves {drift:.2f} MHz within a window")
    bands = choosable({band: value[0] for band, value in table.items()})
    print("bands the search can choose: " + ", ".join(str(band) for band in bands))

    with ThreadPoolExecutor(workers(len(bands) * len(ENDS))) as pool:
        futures = {(band, tune): pool.submit(run_point, corner, f"band{band}_{int(round(tune * 10)):02d}", band, tune, window=END_WINDOW)
                   for band in bands for tune in ENDS}
        ends = {key: future.result()["mhz"] for key, future in futures.items()}
    tunes = {}
    for band in bands:
        points = {ENDS[0]: ends[band, ENDS[0]], VCAL: table[band][0], ENDS[1]: ends[band, ENDS[1]]}
        print(f"band {band}: " + ", ".join(f"{mhz:.1f} MHz at {tune} V" for tune, mhz in points.items()))
        for target in TARGETS_MHZ:
            tunes[band, target] = crossing_tune(points, target)

    with ThreadPoolExecutor(workers(len(tunes))) as pool:
        futures = {key: pool.submit(step_run, corner, f"band{key[0]}_step_{key[1]:.0f}", key[0], tune)
                   for key, tune in tunes.items()}
        steps = {key: future.result() for key, future in futures.items()}

    # vvar's small-signal share of vdd and of vtune at each point
    shares = {}
    for (band, target), tune in tunes.items():
        _, log = simulate(corner, f"band{band}_transfer_{target:.0f}", transfer_deck(corner, band, tune))
        shares[band, target] = figures(log, ["vvar_per_vdd", "vvar_per_vtune"])

    pushing = {}
    for (band, target), found in steps.items():
        label = f"band{band}_{target:.0f}"
        print(f"band {band} at vtune {tunes[band, target]:.3f} V: {found['before']:.2f} MHz, "
              f"{found['in_phase'] / 1e6:+.1f} MHz/V in phase, {found['quadrature'] / 1e6:+.1f} in quadrature, "
              f"drift {found['drift']:+.3f} MHz")
        print_figure(f"f_{label}_mhz", found["before"])
        print_figure(f"in_phase_{label}_mhz_per_v", found["in_phase"] / 1e6)
        print_figure(f"quadrature_{label}_mhz_per_v", found["quadrature"] / 1e6)
        print_figure(f"pushing_{label}_mhz_per_v", found["pushing"] / 1e6)
        pushing[f"band {band} at {target:.0f} MHz"] = found["pushing"] / 1e6
    for (band, target), found in shares.items():
        print_figure(f"vvar_per_vdd_band{band}_{target:.0f}", found["vvar_per_vdd"])
        print_figure(f"vvar_per_vtune_band{band}_{target:.0f}", found["vvar_per_vtune"])
    print_figure("drift_mhz", max(abs(found["drift"]) for found in steps.values()))
    print_worst("supply_pushing_mhz_per_v", pushing, "max", "largest pushing at")
    print_figure("cpu_minutes", (children_cpu() - cpu_start) / 60)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"pushing: {error}")
