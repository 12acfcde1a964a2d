# ============================================================================
# driver_batch.py
# Batch driver against one ngspice process a set
# ============================================================================

"""Time the same 100-set AC batch on the ccccta two ways, in one run.

    batch     the driver: one deck a worker, models parsed once a deck
    per set   the same decks cut to one set each, one ngspice process a set

Both use the same number of runs at a time (every core, or --workers) and
the same parser, and both must give the same Rx for every set. Prints both
times and their ratio.

    .venv/bin/python benchmarks/driver_batch.py [--workers N] [--sets 100]
"""

import argparse
import concurrent.futures
import pathlib
import shutil
import sys
import time

from gurnard_sizer import characterise, driver

# ============================================================================
# Settings
# ============================================================================

ROOT   = pathlib.Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build/benchmarks/driver_batch"
CORNER = driver.Corner(name="tt", process="tt", vdd=3.3, temp=27)


def bias_sets(count):
    """IB from 2 to 40 uA, evenly on a log scale."""
    return [{"ibias": 2e-6 * 20 ** (index / (count - 1))} for index in range(count)]


# ============================================================================
# One process a set
# ============================================================================

def per_set(bench, sets, folder, workers):
    def one(index):
        path = folder / f"set_{index}"
        text, code = driver.run_part(driver.deck(bench, CORNER, [(index, sets[index])]),
                                     path, driver.KIT)
        values, failures = driver.parse(text, CORNER.name, [index], bench.figures, code)
        if failures:
            raise driver.SetError(CORNER.name, index, failures[index])
        return values[index]

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, range(len(sets))))


# ============================================================================
# Main
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--workers", type=int, default=driver.workers_default())
    parser.add_argument("--sets", type=int, default=100)
    arguments = parser.parse_args(argv)
    bench = characterise.rx_bench(characterise.SCHEMATIC)
    sets = bias_sets(arguments.sets)
    shutil.rmtree(FOLDER, ignore_errors=True)

    start = time.perf_counter()
    batch = driver.run(bench, sets, CORNER, FOLDER / "batch", arguments.workers)["tt"]
    batch_seconds = time.perf_counter() - start

    start = time.perf_counter()
    single = per_set(bench, sets, FOLDER / "per_set", arguments.workers)
    single_seconds = time.perf_counter() - start

    # same figures both ways
    for index, values in enumerate(single):
        if abs(batch[index]["rx_ohm"] / values["rx_ohm"] - 1) > 1e-6:
            print(f"error: set {index}: {batch[index]['rx_ohm']} against {values['rx_ohm']}",
                  file=sys.stderr)
            return 1

    print(f"sets                  {len(sets):8d}")
    print(f"runs at a time        {arguments.workers:8d}")
    print(f"batch (driver)        {batch_seconds:8.2f} s")
    print(f"one process a set     {single_seconds:8.2f} s")
    print(f"ratio                 {single_seconds / batch_seconds:8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
