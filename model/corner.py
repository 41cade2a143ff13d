"""Corner files: the block runs' figures of one or more dies at one corner and supply, as JSON.

    {"corner": "slow", "vdd": 2.5, "temp": -40, "source": "...", "noise_uvrms": 88.2,
     "dies": [{"seed": 1, "untrimmed_mv": 1.2, "bit_mv": [...6...], "cal_code": 29,
               "cal_above_mv": 80.0, "cal_below_mv": -120.0, "comparator_mv": 3.7}, ...]}
"""

import json
import math
import pathlib
from dataclasses import dataclass

from .equations import BITS, Die, ModelInputError, from_figures

DIE_KEYS = ("seed", "untrimmed_mv", "bit_mv", "cal_code", "cal_above_mv", "cal_below_mv", "comparator_mv")
CORNER_KEYS = ("corner", "vdd", "temp", "source", "noise_uvrms", "dies")
OFFSET_FIGURES = ("untrimmed_mv", *(f"bit{index}_mv" for index in range(BITS)), "cal_code", "cal_above_mv",
                  "cal_below_mv")


@dataclass(frozen=True)
class Corner:
    corner: str
    vdd: float
    temp: float
    source: str
    noise_uvrms: float
    seeds: tuple
    dies: tuple
    path: str


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelInputError(f"{what}: {value!r} is not a finite number")
    return float(value)


def die_record(seed, offset, comparator_mv):
    """A die as the corner file holds it, from the offset bench's figures and the comparator's offset."""
    return {
        "seed": seed,
        "untrimmed_mv": offset["untrimmed_mv"],
        "bit_mv": [offset[f"bit{index}_mv"] for index in range(BITS)],
        "cal_code": int(round(offset["cal_code"])),
        "cal_above_mv": offset["cal_above_mv"],
        "cal_below_mv": offset["cal_below_mv"],
        "comparator_mv": comparator_mv,
    }


def require(table, keys, where, what):
    if not isinstance(table, dict):
        raise ModelInputError(f"{where}: {what} is not a table")
    missing = [key for key in keys if key not in table]
    if missing:
        raise ModelInputError(f"{where}: missing {', '.join(missing)}")


def read_die(record, where):
    require(record, DIE_KEYS, where, "a die")
    bits = record["bit_mv"]
    if not isinstance(bits, list) or len(bits) != BITS:
        raise ModelInputError(f"{where}: bit_mv must hold {BITS} weights")
    code = record["cal_code"]
    if isinstance(code, bool) or not isinstance(code, int):
        raise ModelInputError(f"{where}: cal_code {code!r} is not a whole number")
    try:
        return from_figures(
            number(record["untrimmed_mv"], f"{where} untrimmed_mv"),
            [number(weight, f"{where} bit_mv") for weight in bits],
            code,
            number(record["cal_above_mv"], f"{where} cal_above_mv"),
            number(record["cal_below_mv"], f"{where} cal_below_mv"),
            number(record["comparator_mv"], f"{where} comparator_mv"),
        )
    except ModelInputError as error:
        raise ModelInputError(f"{where}: {error}") from None


def read_corner(path):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelInputError(f"{path}: corner file cannot be read ({error.strerror})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelInputError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    require(data, CORNER_KEYS, path, "the file")
    records = data["dies"]
    if not isinstance(records, list) or not records:
        raise ModelInputError(f"{path}: no dies")
    dies = tuple(read_die(record, f"{path} die {index}") for index, record in enumerate(records))
    return Corner(
        corner=str(data["corner"]),
        vdd=number(data["vdd"], f"{path} vdd"),
        temp=number(data["temp"], f"{path} temp"),
        source=str(data["source"]),
        noise_uvrms=number(data["noise_uvrms"], f"{path} noise_uvrms"),
        seeds=tuple(record["seed"] for record in records),
        dies=dies,
        path=str(path),
    )


def write_corner(path, corner, vdd, temp, source, noise_uvrms, dies):
    """dies: records with DIE_KEYS, as the benches printed them."""
    data = {"corner": corner, "vdd": vdd, "temp": temp, "source": source, "noise_uvrms": noise_uvrms,
            "dies": dies}
    pathlib.Path(path).write_text(json.dumps(data, indent=1) + "\n")
    return read_corner(path)
