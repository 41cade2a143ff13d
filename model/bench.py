"""The model bench: one die's offset deck, the nominal die's decks, the model's prediction, and the die's
calibration transient.

Run by signoff for each corner and seed, from the project's root, with SIGNOFF_DIR, SIGNOFF_HEADER and
SIGNOFF_NETLIST set. Prints the transistors' figures beside the model's, and exits non-zero if any deck fails.
"""

import os
import pathlib
import sys

from .corner import NOMINAL_FIGURES, OFFSET_FIGURES, die_record, nominal_record, write_corner
from .equations import ModelInputError, compare
from .runs import SimulationError, nominal_header, run_deck

# figures of the offset deck that the model does not use, printed for the die's own rows
DIE_FIGURES = ("lsb_mv", "range_low_mv", "range_high_mv", "settle_uv")
CALIBRATION_FIGURES = ("error_mv", "code", "drift_uv", "dac_settle_pct")
COMPARATOR = "benches/blocks/comparator_offset.spice"


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    seed = os.environ.get("SIGNOFF_SEED") or "0"
    work.mkdir(parents=True, exist_ok=True)

    # the die's own staircase. the offset deck instantiates pheldo first, as the calibration deck does
    offset = run_deck("benches/offset.spice", work/"offset", (*OFFSET_FIGURES, *DIE_FIGURES))
    comparator = run_deck(COMPARATOR, work/"comparator", ["offset_mv"])
    noise = run_deck("benches/noise.spice", work/"noise", ["noise_uvrms"])

    # the nominal die at the same corner
    try:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    except KeyError:
        raise SimulationError("SIGNOFF_HEADER is not set, so there is no header to simulate") from None
    (work/"nominal_header.spice").write_text(nominal_header(header))
    nominal_environment = dict(os.environ, SIGNOFF_HEADER=str(work/"nominal_header.spice"))
    nominal = run_deck("benches/nominal.spice", work/"nominal", (*NOMINAL_FIGURES, "nominal_settle_uv"),
                       nominal_environment)
    nominal_comparator = run_deck(COMPARATOR, work/"nominal_comparator", ["offset_mv"], nominal_environment)

    corner = write_corner(work/"corner.json", os.environ.get("SIGNOFF_CORNER", "none"),
                          float(os.environ.get("SIGNOFF_VDD", "nan")), float(os.environ.get("SIGNOFF_TEMP", "nan")),
                          "offset, comparator_offset and noise decks of the die, nominal and comparator_offset decks "
                          "of the nominal die, schematic blocks with the extracted core",
                          noise["noise_uvrms"], nominal_record(nominal, nominal_comparator["offset_mv"]),
                          [die_record(int(seed), offset, comparator["offset_mv"])])

    # the transistors at the same seed: the die's one calibration
    calibration = run_deck("benches/calibration.spice", work/"calibration", CALIBRATION_FIGURES)
    code = int(round(calibration["code"]))
    figures = compare(corner.dies[0], code, calibration["error_mv"])

    for name in ("untrimmed_mv", *DIE_FIGURES, *(f"bit{index}_mv" for index in range(6))):
        print(f"{name} = {offset[name]:.6g}")
    print(f"comparator_mv = {comparator['offset_mv']:.6g}")
    print(f"noise_uvrms = {corner.noise_uvrms:.6g}")
    print(f"nominal_cal_code = {corner.balance.code}")
    print(f"nominal_systematic_mv = {corner.balance.systematic_mv:.6g}")
    print(f"nominal_gain = {corner.balance.gain:.6g}")
    print(f"nominal_comparator_mv = {corner.nominal_comparator_mv:.6g}")
    print(f"nominal_settle_uv = {nominal['nominal_settle_uv']:.6g}")
    print(f"code = {code}")
    for name in ("error_mv", "drift_uv", "dac_settle_pct"):
        print(f"{name} = {calibration[name]:.6g}")
    print(f"model_code = {figures['model_code']}")
    print(f"code_match = {figures['code_match']}")
    for name in ("model_error_mv", "error_difference_mv", "agreement_mv"):
        print(f"{name} = {figures[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ModelInputError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
