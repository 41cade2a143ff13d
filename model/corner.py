"""Corner files: the figures of one or more dies at one corner and supply, and of the nominal die, as JSON.

    {"corner": "slow", "vdd": 2.5, "temp": -40, "source": "...", "noise_uvrms": 88.2,
     "nominal": {"cal_code": 30, "above_mv": 58.9, "below_mv": -79.4, "low_mv": 0.244, "high_mv": 0.649,
                 "comparator_mv": 0.0},
     "dies": [{"seed": 1, "untrimmed_mv": 1.2, "bit_mv": [...6...], "comparator_mv": 3.7}, ...]}

A die's comparator_mv is its own offset, which only the yield's spread reads. Its prediction takes the nominal
comparator.
"""

import json
import math
import pathlib
from dataclasses import dataclass

from .equations import BITS, Balance, ModelInputError, predict

DIE_KEYS = ("seed", "untrimmed_mv", "bit_mv", "comparator_mv")
NOMINAL_KEYS = ("cal_code", "above_mv", "below_mv", "low_mv", "high_mv", "comparator_mv")
CORNER_KEYS = ("corner", "vdd", "temp", "source", "noise_uvrms", "nominal", "dies")
OFFSET_FIGURES = ("untrimmed_mv", *(f"bit{index}_mv" for index in range(BITS)))
NOMINAL_FIGURES = ("nominal_cal_code", "nominal_above_mv", "nominal_below_mv", "nominal_low_mv", "nominal_high_mv")


@dataclass(frozen=True)
class Corner:
    corner: str
    vdd: float
    temp: float
    source: str
    noise_uvrms: float
    balance: Balance
    nominal_comparator_mv: float
    seeds: tuple
    dies: tuple
    comparator_mv: tuple
    path: str


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelInputError(f"{what}: {value!r} is not a finite number")
    return float(value)


def die_record(seed, offset, comparator_mv):
    """A die as the corner file holds it, from its offset deck's figures and its comparator's offset."""
    return {
        "seed": seed,
        "untrimmed_mv": offset["untrimmed_mv"],
        "bit_mv": [offset[f"bit{index}_mv"] for index in range(BITS)],
        "comparator_mv": comparator_mv,
    }


def nominal_record(nominal, comparator_mv):
    """The nominal die as the corner file holds it, from the nominal deck's figures and its comparator's offset."""
    record = {name[len("nominal_"):]: nominal[name] for name in NOMINAL_FIGURES}
    record["cal_code"] = int(round(record["cal_code"]))
    record["comparator_mv"] = comparator_mv
    return record


def require(table, keys, where, what):
    if not isinstance(table, dict):
        raise ModelInputError(f"{where}: {what} is not a table")
    missing = [key for key in keys if key not in table]
    if missing:
        raise ModelInputError(f"{where}: missing {', '.join(missing)}")


def read_balance(record, where):
    require(record, NOMINAL_KEYS, where, "the nominal die")
    code = record["cal_code"]
    if isinstance(code, bool) or not isinstance(code, int):
        raise ModelInputError(f"{where}: cal_code {code!r} is not a whole number")
    try:
        return Balance(code, *(number(record[key], f"{where} {key}") for key in NOMINAL_KEYS[1:5]))
    except ModelInputError as error:
        raise ModelInputError(f"{where}: {error}") from None


def read_die(record, where):
    require(record, DIE_KEYS, where, "a die")
    bits = record["bit_mv"]
    if not isinstance(bits, list) or len(bits) != BITS:
        raise ModelInputError(f"{where}: bit_mv must hold {BITS} weights")
    return (number(record["untrimmed_mv"], f"{where} untrimmed_mv"),
            [number(weight, f"{where} bit_mv") for weight in bits],
            number(record["comparator_mv"], f"{where} comparator_mv"))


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
    balance = read_balance(data["nominal"], f"{path} nominal")
    nominal_comparator = number(data["nominal"]["comparator_mv"], f"{path} nominal comparator_mv")
    records = data["dies"]
    if not isinstance(records, list) or not records:
        raise ModelInputError(f"{path}: no dies")
    figures = [read_die(record, f"{path} die {index}") for index, record in enumerate(records)]
    return Corner(
        corner=str(data["corner"]),
        vdd=number(data["vdd"], f"{path} vdd"),
        temp=number(data["temp"], f"{path} temp"),
        source=str(data["source"]),
        noise_uvrms=number(data["noise_uvrms"], f"{path} noise_uvrms"),
        balance=balance,
        nominal_comparator_mv=nominal_comparator,
        seeds=tuple(record["seed"] for record in records),
        dies=tuple(predict(untrimmed, bits, balance, nominal_comparator) for untrimmed, bits, _ in figures),
        comparator_mv=tuple(comparator for _, _, comparator in figures),
        path=str(path),
    )


def write_corner(path, corner, vdd, temp, source, noise_uvrms, nominal, dies):
    """nominal and dies: records with NOMINAL_KEYS and DIE_KEYS, as the decks printed them."""
    data = {"corner": corner, "vdd": vdd, "temp": temp, "source": source, "noise_uvrms": noise_uvrms,
            "nominal": nominal, "dies": dies}
    pathlib.Path(path).write_text(json.dumps(data, indent=1) + "\n")
    return read_corner(path)
