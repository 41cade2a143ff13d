"""make yield: the model's yield of error after trim at the slow corner over the supply range.

Runs the offset, comparator_offset and noise benches through signoff at the slow corner with VIN at 2.5 and 3.6 V
(20 seeds for the first two), writes one corner file for each supply, and draws model dies from them.
"""

import argparse
import pathlib
import re
import subprocess
import sys

import numpy as np

from .corner import OFFSET_FIGURES, die_record, write_corner
from .equations import ModelInputError
from .population import ends, model_errors, worst_case, yield_within
from .runs import SimulationError, figures

CONFIG = "signoff/pheldo.toml"
SUPPLIES = (2.5, 3.6)
SAMPLE = re.compile(r"_sample_(\d+)$")


def simulate(bench, vdd, folder, samples):
    command = ["signoff", "sim", CONFIG, bench, "--corner", "slow", "--at", f"vdd={vdd}", "--out", str(folder)]
    if samples:
        command += ["--samples", str(samples)]
    print(" ".join(command), flush=True)
    subprocess.run(command, check=True, stdout=subprocess.DEVNULL)


def sample_figures(folder, bench, names):
    """Figures of each seed's run.log under the run folder, by seed."""
    found = {}
    for log in sorted(pathlib.Path(folder).glob(f"spec/{bench}/*/run.log")):
        match = SAMPLE.search(log.parent.name)
        if not match:
            continue
        values = figures(log.read_text(errors="replace"), str(log))
        missing = [name for name in names if name not in values]
        if missing:
            raise SimulationError(f"{log}: {', '.join(missing)} not printed")
        found[int(match.group(1))] = values
    if not found:
        raise SimulationError(f"{folder}: no seeded runs of {bench}")
    return found


def nominal_figure(folder, bench, name):
    logs = [log for log in pathlib.Path(folder).glob(f"spec/{bench}/*/run.log") if not SAMPLE.search(log.parent.name)]
    if len(logs) != 1:
        raise SimulationError(f"{folder}: expected one unseeded run of {bench}, found {len(logs)}")
    values = figures(logs[0].read_text(errors="replace"), str(logs[0]))
    if name not in values:
        raise SimulationError(f"{logs[0]}: {name} not printed")
    return values[name]


def corner_at(runs, vdd):
    offsets = sample_figures(runs/f"offset_{vdd}", "offset", OFFSET_FIGURES)
    comparators = sample_figures(runs/f"comparator_{vdd}", "comparator_offset", ["offset_mv"])
    if set(offsets) != set(comparators):
        raise SimulationError(f"seeds of offset {sorted(offsets)} and comparator {sorted(comparators)} differ")
    noise = nominal_figure(runs/f"noise_{vdd}", "noise", "noise_uvrms")
    dies = [die_record(seed, offsets[seed], comparators[seed]["offset_mv"]) for seed in sorted(offsets)]
    source = f"signoff sim {CONFIG} offset, comparator_offset and noise at slow with vdd={vdd}, {len(dies)} seeds"
    return write_corner(runs/f"slow_{vdd}.json", "slow", vdd, -40.0, source, noise, dies)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", default="build/yield", help="folder of the block runs and corner files")
    parser.add_argument("--samples", type=int, default=20, help="seeds of the block runs")
    parser.add_argument("--dies", type=int, default=100000, help="model dies")
    parser.add_argument("--seed", type=int, default=1, help="seed of the model dies")
    parser.add_argument("--points", type=int, default=12, help="supplies from 2.5 to 3.6 V")
    parser.add_argument("--reuse", action="store_true", help="read the block runs already in --runs")
    options = parser.parse_args(arguments)
    runs = pathlib.Path(options.runs)

    if not options.reuse:
        for vdd in SUPPLIES:
            simulate("offset", vdd, runs/f"offset_{vdd}", options.samples)
            simulate("comparator_offset", vdd, runs/f"comparator_{vdd}", options.samples)
            simulate("noise", vdd, runs/f"noise_{vdd}", 0)

    corners = [corner_at(runs, vdd) for vdd in SUPPLIES]
    low, high = ends(corners)
    supplies = np.linspace(low.vdd, high.vdd, options.points)
    errors = model_errors(corners, supplies, options.dies, options.seed)

    print(f"model: {options.dies} dies, seed {options.seed}, slow corner (ss, -40 C), VIN {low.vdd} to {high.vdd} V "
          f"in {options.points} steps, each die calibrated at every supply")
    for spread in (low, high):
        print(f"  {spread.vdd} V from {spread.count} seeds: offset {spread.offset_mean:.3f} mV mean, "
              f"{spread.offset_sigma:.3f} mV sigma; step {spread.bit_mean[0]:.3f} mV; systematic "
              f"{spread.systematic_mean:.3f} mV mean, {spread.systematic_sigma:.3f} mV sigma; comparator "
              f"{spread.comparator_mean:.2f} mV mean, {spread.comparator_sigma:.2f} mV sigma at its inputs; output "
              f"noise {spread.noise_uvrms:.1f} uV rms (estimate from .noise)")
    label, worst = worst_case((f"{vdd:.2f} V", float(errors[np.argmax(np.abs(errors[:, column])), column]))
                              for column, vdd in enumerate(supplies))
    print(f"error after trim: mean {errors.mean():.3f} mV, sigma {errors.std():.3f} mV, worst {worst:.3f} mV at {label}")
    print(f"yield_pct = {100*yield_within(errors, 4.0):.3f}")
    print(f"yield_stretch_pct = {100*yield_within(errors, 1.5):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelInputError, SimulationError, subprocess.CalledProcessError, OSError) as error:
        print(f"make yield: {error}", file=sys.stderr)
        sys.exit(1)
