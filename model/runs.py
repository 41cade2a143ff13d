"""Plain ngspice decks run under the header and cells that signoff hands a command bench, and their figures."""

import os
import pathlib
import re
import subprocess


FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+|nan|-?inf)\s*$")


class SimulationError(RuntimeError):
    """A deck that did not run to its figures."""


def expand(lines, root, depth=0):
    """Inlines the project's own includes, since ngspice leaves $ROOT unread inside a .model line."""
    if depth > 8:
        raise SimulationError("includes nest deeper than 8")
    text = []
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            path = pathlib.Path(root)/words[1][len("$ROOT/"):]
            if not path.is_file():
                raise SimulationError(f"{path}: included file missing")
            text.extend(expand(path.read_text().splitlines(), root, depth + 1))
        else:
            text.append(line.replace("$ROOT", str(root)))
    return text


def compose(deck, header, netlist, root):
    """The deck with signoff's header and cells after its title line, and the project's includes inlined."""
    lines = pathlib.Path(deck).read_text().splitlines()
    if not lines or lines[0].lstrip().startswith("."):
        raise SimulationError(f"{deck}: no title line")
    body = "\n".join(expand(lines[1:], root))
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def figures(text, source):
    """Every 'name = number' line; a name printed twice or a number that is not finite is an error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if value != value or value in (float("inf"), float("-inf")):
            raise SimulationError(f"{source}: {name} is {match.group(2)}")
        if name in found:
            raise SimulationError(f"{source}: {name} printed twice")
        found[name] = value
    return found


LIBRARY = re.compile(r"^(\.lib\s+\S+\s+)(\S+)\s*$", re.IGNORECASE)


def nominal_header(text):
    """signoff's header for the nominal die: each library section that draws mismatch becomes the same corner's
    section without it. The kit's resistors and capacitors draw theirs from a default inside their subcircuits,
    which no parameter after the header reaches, and a second definition of a subcircuit is ignored."""
    lines, sections = [], 0
    for line in text.splitlines():
        match = LIBRARY.match(line.strip())
        if match:
            section = match.group(2)
            if section.lower().endswith("_stat"):
                raise SimulationError(f"library section {section} draws process spread, so there is no nominal die")
            if section.lower().endswith("_mismatch"):
                line = match.group(1) + section[:-len("_mismatch")]
            sections += 1
        lines.append(line)
    if not sections:
        raise SimulationError("the header names no library section")
    return "\n".join(lines) + "\n"


def failures(output):
    """Lines of a log that void its figures. ngspice's transient fallback for an operating point that did not
    converge leaves latches unsettled, so it counts as a failure even when the fallback finishes."""
    return [line for line in output.splitlines()
            if line.startswith("Error") or "simulation(s) aborted" in line or "Timestep too small" in line
            or "Transient op started" in line]


def run_deck(deck, folder, names, environment=None):
    """Runs one deck in its own folder and returns the named figures."""
    environment = environment or os.environ
    root = pathlib.Path.cwd()
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        text = compose(root/deck, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], root)
    except KeyError as error:
        raise SimulationError(f"{error.args[0]} is not set, so there is no header or netlist to simulate") from None
    (folder/"run.sp").write_text(text)
    # included fixtures name the project as $ROOT, which ngspice reads from the environment
    child = dict(environment, ROOT=str(root))
    with open(folder/"run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=child)
    output = (folder/"run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{folder}/run.log: ngspice exited with {result.returncode}")
    errors = failures(output)
    if errors:
        raise SimulationError(f"{folder}/run.log: {errors[0]}")
    found = figures(output, f"{folder}/run.log")
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{folder}/run.log: {', '.join(missing)} not printed")
    return {name: found[name] for name in names}
