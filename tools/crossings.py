#!/usr/bin/env python3
"""Runs the block, whole-circuit and loop benches once at each crossing of the specification's ranges and
writes doc/crossings.rst from the figures and verdicts that signoff leaves in the run folders."""

import argparse
import concurrent.futures
import datetime
import os
import pathlib
import re
import resource
import shlex
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]

# name, transistors, passives, VIN, temperature, DVDD
CROSSINGS = [
    ("slow_hot", "ss", "wcs", 2.5, 105, 1.08),
    ("fast_cold", "ff", "bcs", 3.6, -40, 1.32),
    ("fast_hot_low", "ff", "bcs", 2.5, 105, 1.08),
    ("slow_fast_passives", "ss", "bcs", 2.5, -40, 1.08),
    ("fast_slow_passives", "ff", "wcs", 3.6, 105, 1.32),
]

# signoff sim takes no single sample: --samples is 0, which leaves the mismatch rows unjudged, or at least 2.
# it is given only to benches with a mismatch row, since it adds seeded runs to every other bench too. the model
# bench's rows on the share of matching codes and the mean difference need more dies than two
SAMPLES = 2
MODEL_SAMPLES = 10

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)")
STATUS = re.compile(r"^(met|missed|measured) on the (schematic|extracted layout|model)( \(stretch\))?$")


class CollectError(Exception):
    pass


def read_config(path):
    """The configuration with its includes: benches, and rows marked specification or project."""
    path = ROOT / path
    data = tomllib.loads(path.read_text())
    benches, rows = [], []
    for included in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        inner = read_config(included)
        benches += inner["benches"]
        rows += inner["rows"]
    source = "specification" if path.name.endswith(".limits.toml") else "project"
    benches += data.get("bench", [])
    rows += [dict(row, source=source) for row in data.get("spec", [])]
    return {"benches": benches, "rows": rows}


def classify(bench):
    """block, system, loop, die, command, or None with the reason it is not run."""
    if "deck" not in bench:
        if "no_corners" in bench:
            return None, "a command bench, " + bench["no_corners"]
        return "command", ""
    deck = ROOT / bench["deck"]
    if bench["deck"].startswith("benches/blocks/"):
        return "block", ""
    if bench["deck"].startswith("benches/plots/"):
        return None, "a plot deck for the datasheet, with no row"
    text = deck.read_text() if deck.exists() else ""
    if "benches/include/system.spice" in text or "benches/include/sleep.spice" in text:
        return "system", ""
    if "benches/include/loop.spice" in text:
        return "loop", ""
    if "benches/include/die.spice" in text:
        return "die", ""
    return None, "neither a block bench nor a whole-circuit or loop bench"


def bench_rows(rows, bench):
    """Rows judged at the crossings, and rows that hold at the typical corner alone."""
    judged, typical_only = [], []
    for row in rows:
        if row["figure"].split(".")[0] != bench:
            continue
        (typical_only if row.get("corners") == ["tt"] else judged).append(row)
    return judged, typical_only


def write_config(path, base):
    lines = [f'include = "{base}"', ""]
    for name, process, passives, vdd, temp, dvdd in CROSSINGS:
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}",
                  f'res = "{passives}"', f'cap = "{passives}"', f'hbt = "{passives}"',
                  f"params = {{ dvdd = {dvdd} }}", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def run(config, bench, crossing, out, minutes, samples):
    command = ["signoff", "sim", str(config), bench, "--corner", crossing, "-j", "1", "--out", str(out)]
    if samples:
        command += ["--samples", str(samples)]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        return {"code": None, "output": f"no result after {minutes} minutes"}
    except OSError as error:
        return {"code": None, "output": str(error)}
    return {"code": result.returncode, "output": result.stdout + result.stderr}


def parse_figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1), float(match.group(2)))
    return found


def parse_table(text):
    """Rows of signoff's spec/table.md, keyed by their first column."""
    lines = [line for line in text.splitlines() if line.startswith("|")]
    if len(lines) < 2 or not lines[0].startswith("| Row |"):
        raise CollectError("table.md has no header")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    table = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise CollectError(f"table.md line with {len(cells)} cells: {line}")
        entry = dict(zip(header, cells))
        table[entry["Row"]] = entry
    return table


def verdict(status):
    """The result of one row from signoff's status; a status not in this form is unread."""
    match = STATUS.match(status)
    if not match:
        raise CollectError(f"unread status '{status}'")
    if match.group(1) == "measured":
        return "reported"
    if match.group(3):
        return f"{match.group(1)}, stretch row"
    return "met" if match.group(1) == "met" else "MISSED"


def failed_points(output, bench):
    """Points of a run that signoff printed without figures, such as a voided ngspice run."""
    failed = []
    for line in output.splitlines():
        if line.startswith(bench + " ") and ": " in line:
            content = line.split(": ", 1)[1]
            if not re.match(r"\w+=", content):
                failed.append(line)
    return failed


def figure_ranges(folder):
    """Each figure printed in the runs of one bench at one crossing, as (least, greatest), with those of the bench's
    post script. A command bench leaves command.log in place of run.log."""
    runs = sorted(folder.glob("*/run.log")) or sorted(folder.glob("*/command.log"))
    if not runs:
        raise CollectError("no run.log or command.log")
    logs = runs + sorted(folder.glob("*/post.log"))
    ranges = {}
    for log in logs:
        for name, value in parse_figures(log.read_text(errors="replace")).items():
            least, greatest = ranges.get(name, (value, value))
            ranges[name] = (min(least, value), max(greatest, value))
    return ranges


def collect(out, bench, crossing, result, judged, typical_only):
    """Lines of the results table and the misses of one bench at one crossing."""
    lines, misses = [], []

    def miss(reason):
        misses.append(reason)
        lines.append({"figure": "", "value": "", "limit": "", "result": f"MISSED: {reason}"})

    # signoff's messages name absolute paths of this checkout, which the document gives from the project root
    output = result["output"].replace(f"{ROOT}/", "")
    failed = failed_points(output, bench)
    if result["code"] is None or failed:
        reason = (failed or output.strip().splitlines() or ["no output"])[0]
        miss(f"did not run ({reason[:200]})")
        return lines, misses
    try:
        ranges = figure_ranges(out / "spec" / bench)
        table = parse_table((out / "spec" / "table.md").read_text())
        statuses = [verdict(entry["Status"]) for entry in table.values()]
    except (OSError, CollectError) as error:
        miss(f"run not read ({error})")
        return lines, misses
    if result["code"] != 0 and "MISSED" not in statuses:
        reason = (output.strip().splitlines() or ["no output"])[0]
        miss(f"signoff sim stopped with no row missed ({reason[:200]})")
        return lines, misses

    shown = set()
    for row in judged + typical_only:
        name = row["figure"].split(".", 1)[1]
        shown.add(name)
        limit = f"{row['name']} ({row['source']})"
        if row in typical_only:
            value = f"{format_range(ranges.get(name))} {row.get('unit', '')}".strip()
            lines.append({"figure": name, "value": value, "limit": limit,
                          "result": "not judged, the row holds at tt alone"})
            continue
        entry = table.get(row.get("about", row["name"]))
        if entry is None or name not in ranges:
            miss(f"{name} has no verdict for row {row['name']}")
            continue
        result_text = verdict(entry["Status"])
        if result_text == "MISSED":
            misses.append(f"{row['name']} {entry['Worst']} {entry['Unit']} ({entry['Limit']}) at {entry['Where']}")
        lines.append({"figure": name, "value": f"{format_range(ranges[name])} {entry['Unit']}".strip(),
                      "limit": f"{entry['Limit']}, {limit}", "result": result_text})

    others = [f"{name} {format_range(ranges[name])}" for name in ranges if name not in shown]
    if others:
        lines.append({"figure": "others", "value": ", ".join(others), "limit": "no row", "result": "reported"})
    return lines, misses


def format_range(pair):
    if pair is None:
        return "none"
    least, greatest = pair
    if least == greatest:
        return f"{least:.4g}"
    return f"{least:.4g} to {greatest:.4g}"


def render(records, skipped, command, design, started, wall, cpu, jobs=3):
    misses = [(bench, crossing, reason) for bench, crossing, _, found in records for reason in found]
    out = ["Crossings", "=========", "",
           "The CI corners pair slow transistors with slow passives, 2.5 V and -40 C, and fast transistors with fast",
           "passives, 3.6 V and 105 C. The crossings below take the other combinations that the specification's",
           "ranges allow. Each block bench, each whole-circuit, loop and die bench, and the model bench are run",
           "once at each crossing with signoff sim, with the core (ea_core), the pass stage (its fingers merged) and the",
           "comparator extracted from their layouts and every other block from its schematic with estimated wire loads.",
           "A deck with a mismatch row is run",
           f"on {SAMPLES} fixed seeds, the fewest that signoff sim judges, and the model bench on {MODEL_SAMPLES}. "
           "DVDD is 1.08 V with VIN at 2.5 V and 1.32 V with VIN at 3.6 V,",
           "as at the CI corners.", "",
           f"The figures below come from the run of ``{command}`` on commit {design}, started on {started}. It took "
           f"{wall / 60:.1f} minutes of wall time and {cpu / 60:.1f} CPU minutes, with {jobs} benches at a time.", ""]

    out += [".. list-table::", "   :header-rows: 1", "",
            "   * - Crossing", "     - Transistors", "     - Passives", "     - VIN", "     - DVDD",
            "     - Temperature"]
    for name, process, passives, vdd, temp, dvdd in CROSSINGS:
        out += [f"   * - {name}", f"     - {process}", f"     - {passives}", f"     - {vdd} V", f"     - {dvdd} V",
                f"     - {temp} C"]
    out.append("")

    out += ["Misses", "------", ""]
    if misses:
        out.append(f"The run has {len(misses)} misses:" if len(misses) > 1 else "The run has one miss:")
        out.append("")
        out += [f"- {bench} at {crossing}: {reason}" for bench, crossing, reason in misses]
    else:
        out.append("No binding row was missed, and every bench ran.")
    out.append("")
    stretch = sorted({f"{bench} at {crossing}" for bench, crossing, lines, _ in records for line in lines
                      if line["result"] == "missed, stretch row"})
    if stretch:
        out += ["Stretch rows, which gate nothing, were missed by " + ", ".join(stretch) + ".", ""]
    if skipped:
        out.append("Not run: " + "; ".join(f"{bench} ({reason})" for bench, reason in skipped) + ".")
        out.append("")

    out += ["Results", "-------", "",
            "A limit is a row of the specification or of the project. Rows that hold at tt alone are printed",
            "but not judged here. Where a bench runs at several points (loads, temperatures or seeds) the least",
            "and greatest figures are given, and the verdict is signoff's over every point.", "",
            ".. list-table::", "   :header-rows: 1", "   :widths: 14 14 14 24 22 12", "",
            "   * - Bench", "     - Crossing", "     - Figure", "     - Value", "     - Limit, row", "     - Result"]
    for bench, crossing, lines, _ in records:
        for line in lines:
            out += [f"   * - {bench}", f"     - {crossing}", f"     - {line['figure']}", f"     - {line['value']}",
                    f"     - {line['limit']}", f"     - {line['result']}"]
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/pheldo.toml")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc", default="doc/crossings.rst")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--bench", action="append", help="only these benches (default: every one that applies)")
    arguments = parser.parse_args()
    command = shlex.join(["python3", "tools/crossings.py"] + sys.argv[1:])
    if os.environ.get("MAKELEVEL") and len(sys.argv) == 1:
        command = "make crossings"
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    design = commit.stdout.strip() or "an unknown commit"

    config = read_config(arguments.config)
    out = ROOT / arguments.out
    crossing_config = out / "pheldo.toml"
    write_config(crossing_config, arguments.config)

    chosen, skipped = [], []
    for bench in config["benches"]:
        if arguments.bench and bench["name"] not in arguments.bench:
            continue
        kind, reason = classify(bench)
        (chosen if kind else skipped).append(bench if kind else (bench["name"], reason))
    listed = {bench.get("deck") for bench in config["benches"]}
    for deck in sorted((ROOT / "benches" / "blocks").glob("*.spice")):
        if str(deck.relative_to(ROOT)) not in listed and (not arguments.bench or deck.stem in arguments.bench):
            chosen.append({"name": deck.stem, "deck": str(deck.relative_to(ROOT)), "unlisted": True})

    started = datetime.datetime.now().strftime("%Y-%m-%d %H:%M")
    clock = time.monotonic()
    jobs = {}
    # the longest runs go first, so that they do not end the run alone
    def weight(bench):
        return -bench.get("minutes", 10) * (MODEL_SAMPLES if "command" in bench else 1)

    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        for bench in sorted(chosen, key=weight):
            for crossing, *_ in CROSSINGS:
                folder = out / f"{bench['name']}.{crossing}"
                if bench.get("unlisted"):
                    future = concurrent.futures.Future()
                    future.set_result({"code": None, "output": "the deck has no [[bench]] in the configuration"})
                else:
                    seeded = any(row.get("samples") for row in config["rows"]
                                 if row["figure"].split(".")[0] == bench["name"])
                    samples = (MODEL_SAMPLES if "command" in bench else SAMPLES) if seeded else None
                    minutes = bench.get("minutes", 10) * (samples or 1) + 5
                    future = pool.submit(run, crossing_config, bench["name"], crossing, folder, minutes, samples)
                jobs[(bench["name"], crossing)] = (future, folder)

    records = []
    for bench in chosen:
        judged, typical_only = bench_rows(config["rows"], bench["name"])
        for crossing, *_ in CROSSINGS:
            future, folder = jobs[(bench["name"], crossing)]
            result = future.result()
            (out / f"{bench['name']}.{crossing}.log").write_text(f"exit code {result['code']}\n{result['output']}")
            lines, misses = collect(folder, bench["name"], crossing, result, judged, typical_only)
            records.append((bench["name"], crossing, lines, misses))

    wall = time.monotonic() - clock
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    (ROOT / arguments.doc).write_text(render(records, skipped, command, design, started, wall, cpu,
                                                      arguments.jobs))
    missed = sum(len(found) for *_, found in records)
    print(f"crossings: {len(records)} runs, {missed} misses, {wall / 60:.1f} min wall, {cpu / 60:.1f} CPU min; "
          f"see {arguments.doc}")
    sys.exit(1 if missed else 0)


if __name__ == "__main__":
    main()
