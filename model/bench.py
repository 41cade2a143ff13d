"""The model bench: one die's offset deck, the model's prediction from it, and the die's calibration transient.

Run by signoff for each corner and seed, from the project's root, with SIGNOFF_DIR, SIGNOFF_HEADER and
SIGNOFF_NETLIST set. Prints the transistors' figures beside the model's, and exits non-zero if any deck fails.
"""

import os
import pathlib
import sys

from .corner import OFFSET_FIGURES, die_record, write_corner
from .equations import ModelInputError
from .runs import SimulationError, run_deck

# figures of the offset deck that the model does not use, printed for the die's own rows
DIE_FIGURES = ("lsb_mv", "range_low_mv", "range_high_mv", "settle_uv")
CALIBRATION_FIGURES = ("error_mv", "code", "drift_uv", "dac_settle_pct")


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    seed = os.environ.get("SIGNOFF_SEED") or "0"

    # block decks of the same die: the offset deck instantiates pheldo first, as the calibration deck does
    offset = run_deck("benches/offset.spice", work/"offset", (*OFFSET_FIGURES, *DIE_FIGURES))
    comparator = run_deck("benches/blocks/comparator_offset.spice", work/"comparator", ["offset_mv"])
    noise = run_deck("benches/noise.spice", work/"noise", ["noise_uvrms"])

    die = die_record(int(seed), offset, comparator["offset_mv"])
    corner = write_corner(work/"corner.json", os.environ.get("SIGNOFF_CORNER", "none"),
                          float(os.environ.get("SIGNOFF_VDD", "nan")), float(os.environ.get("SIGNOFF_TEMP", "nan")),
                          "offset, comparator_offset and noise decks, schematic blocks with the extracted core",
                          noise["noise_uvrms"], [die])
    model = corner.dies[0]
    model_code = model.search()
    model_error = model.trimmed_error_mv()

    # the transistors at the same seed: the die's one calibration
    calibration = run_deck("benches/calibration.spice", work/"calibration", CALIBRATION_FIGURES)

    for name in ("untrimmed_mv", *DIE_FIGURES, *(f"bit{index}_mv" for index in range(6))):
        print(f"{name} = {offset[name]:.6g}")
    print(f"code = {int(round(calibration['code']))}")
    for name in ("error_mv", "drift_uv", "dac_settle_pct"):
        print(f"{name} = {calibration[name]:.6g}")
    print(f"model_code = {model_code}")
    print(f"systematic_mv = {model.systematic_mv:.6g}")
    print(f"calibration_gain = {model.gain:.6g}")
    print(f"comparator_mv = {model.comparator_mv:.6g}")
    print(f"noise_uvrms = {corner.noise_uvrms:.6g}")
    print(f"model_error_mv = {model_error:.6g}")
    print(f"agreement_mv = {abs(model_error - calibration['error_mv']):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ModelInputError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
