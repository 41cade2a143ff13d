"""make yield: the model's yield of error after trim at the slow corner over the supply range.

Runs the model bench through signoff at the slow corner with VIN at 2.5 and 3.6 V over 20 seeds, gathers the dies
of its corner files into one corner file for each supply, and draws model dies from them.
"""

import argparse
import json
import pathlib
import re
import subprocess
import sys

import numpy as np

from .corner import read_corner, write_corner
from .equations import ModelInputError
from .population import ends, model_errors, worst_case, yield_within
from .runs import SimulationError

CONFIG = "signoff/pheldo.toml"
SUPPLIES = (2.5, 3.6)
SAMPLE = re.compile(r"_sample_(\d+)$")


def simulate(bench, vdd, folder, samples):
    command = ["signoff", "sim", CONFIG, bench, "--corner", "slow", "--at", f"vdd={vdd}", "--out", str(folder)]
    if samples:
        command += ["--samples", str(samples)]
    print(" ".join(command), flush=True)
    subprocess.run(command, check=True, stdout=subprocess.DEVNULL)


def corner_at(runs, vdd):
    """One corner file of every seed's die, from the model bench's corner files under the run folder. Every seed
    ran the same nominal die, so its figures must agree to the last digit."""
    dies, noise, nominal = [], [], None
    for path in sorted(pathlib.Path(runs/f"model_{vdd}").glob("spec/model/*/corner.json")):
        if not SAMPLE.search(path.parent.name):
            continue
        read_corner(path)
        data = json.loads(path.read_text())
        if nominal is not None and data["nominal"] != nominal:
            raise ModelInputError(f"{path}: the nominal die differs from the other seeds' ({data['nominal']} against "
                                  f"{nominal})")
        nominal = data["nominal"]
        dies.extend(data["dies"])
        noise.append(data["noise_uvrms"])
    if len(dies) < 2:
        raise SimulationError(f"{runs}/model_{vdd}: {len(dies)} seeded corner files of the model bench")
    source = (f"signoff sim {CONFIG} model at slow with vdd={vdd}, {len(dies)} seeds; noise is the mean of the "
              f"seeds' .noise estimates")
    return write_corner(runs/f"slow_{vdd}.json", "slow", vdd, -40.0, source, float(np.mean(noise)), nominal, dies)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", default="build/yield", help="folder of the model bench runs and corner files")
    parser.add_argument("--samples", type=int, default=20, help="seeds of the model bench")
    parser.add_argument("--dies", type=int, default=100000, help="model dies")
    parser.add_argument("--seed", type=int, default=1, help="seed of the model dies")
    parser.add_argument("--points", type=int, default=12, help="supplies from 2.5 to 3.6 V")
    parser.add_argument("--reuse", action="store_true", help="read the model bench runs already in --runs")
    options = parser.parse_args(arguments)
    runs = pathlib.Path(options.runs)

    if not options.reuse:
        for vdd in SUPPLIES:
            simulate("model", vdd, runs/f"model_{vdd}", options.samples)

    corners = [corner_at(runs, vdd) for vdd in SUPPLIES]
    low, high = ends(corners)
    supplies = np.linspace(low.vdd, high.vdd, options.points)
    errors = model_errors(corners, supplies, options.dies, options.seed)

    print(f"model: {options.dies} dies, seed {options.seed}, slow corner (ss, -40 C), VIN {low.vdd} to {high.vdd} V "
          f"in {options.points} steps, each die calibrated at every supply")
    for spread in (low, high):
        print(f"  {spread.vdd} V from {spread.count} seeds: offset {spread.offset_mean:.3f} mV mean, "
              f"{spread.offset_sigma:.3f} mV sigma; step {spread.bit_mean[0]:.3f} mV; nominal systematic term "
              f"{spread.systematic:.3f} mV and gain {spread.gain:.0f}; comparator "
              f"{spread.comparator_mean:.2f} mV nominal, {spread.comparator_sigma:.2f} mV sigma at its inputs; output "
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
