#!/usr/bin/env python3
"""Types out the max_hv measure (build/generated/max_hv.spice at make layout): the largest voltage across two terminals of any sg13_hv device."""

import argparse
import glob
import pathlib
import re
import sys

HV_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos"}
KIT_CELLS = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "rsil", "cap_cmim", "cparasitic"}
GROUNDS = {"0", "gnd!"}


class NetlistError(Exception):
    pass


def logical_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in pathlib.Path(path).read_text().splitlines():
        line = raw.split(";")[0].split("$ ")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: continuation with no line before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [re.sub(r"\{[^}]*\}", lambda match: match.group(0).replace(" ", ""), line) for line in lines]


def instance(line):
    """Name, nodes and cell of an x line; the cell is the last word that is not a parameter."""
    words = line.split()
    while words and ("=" in words[-1] or words[-1] == "params:"):
        words.pop()
    if len(words) < 3:
        raise NetlistError(f"instance with no nodes: {line}")
    return words[0], words[1:-1], words[-1]


def read_subcircuits(paths):
    subcircuits = {}
    for path in paths:
        current = None
        for line in logical_lines(path):
            words = line.split()
            if words[0] == ".subckt":
                current = words[1]
                ports = [word for word in words[2:] if "=" not in word and word != "params:"]
                subcircuits[current] = {"ports": ports, "instances": []}
            elif words[0] == ".ends":
                current = None
            elif current and words[0].startswith("x"):
                subcircuits[current]["instances"].append(instance(line))
    return subcircuits


def find_instance(path, name):
    for line in logical_lines(path):
        if line.split()[0] == name:
            return instance(line)
    raise NetlistError(f"{path}: no instance {name}")


def hv_devices(subcircuits, top):
    """Every sg13_hv device under the top instance, as (path, [drain, gate, source, bulk]) with deck node names."""
    devices = []

    def walk(path, cell, nodes):
        if cell not in subcircuits:
            raise NetlistError(f"{path}: no subcircuit {cell}")
        ports = subcircuits[cell]["ports"]
        if len(nodes) != len(ports):
            raise NetlistError(f"{path}: {len(nodes)} nodes for the {len(ports)} ports of {cell}")
        names = dict(zip(ports, nodes))

        def outer(node):
            if node in GROUNDS:
                return "0"
            return names.get(node, f"{path}.{node}")

        for name, inner_nodes, inner_cell in subcircuits[cell]["instances"]:
            mapped = [outer(node) for node in inner_nodes]
            if inner_cell in HV_DEVICES:
                if len(mapped) != 4:
                    raise NetlistError(f"{path}.{name}: an hv device needs four nodes")
                devices.append((f"{path}.{name}", mapped))
            elif inner_cell in KIT_CELLS:
                continue
            else:
                walk(f"{path}.{name}", inner_cell, mapped)

    name, nodes, cell = top
    walk(name, cell, ["0" if node in GROUNDS else node for node in nodes])
    if not devices:
        raise NetlistError(f"no hv device under {name}")
    return devices


def natural(node):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", node)]


def node_pairs(devices):
    pairs = set()
    for _, nodes in devices:
        for first in range(4):
            for second in range(first + 1, 4):
                pair = tuple(sorted((nodes[first], nodes[second]), key=natural))
                if pair[0] != pair[1]:
                    pairs.add(pair)
    return sorted(pairs, key=lambda pair: (natural(pair[0]), natural(pair[1])))


def wrapped(head, words, width=110):
    lines = [head]
    for word in words:
        if len(lines[-1]) + len(word) + 1 > width:
            lines.append("+")
        lines[-1] += " " + word
    return lines


def measure(devices, source):
    pairs = node_pairs(devices)
    saved = sorted({node for pair in pairs for node in pair if node != "0"}, key=natural)
    grounded = [second for first, second in pairs if first == "0"]
    partners = {}
    for first, second in pairs:
        if first != "0":
            partners.setdefault(first, []).append(second)

    lines = [f"* typed out by tools/gen_max_hv.py from {source}; edit the script, not this file",
             f"* largest voltage across two terminals of any of the {len(devices)} sg13_hv devices, each pair of "
             "terminals read at the same time point"]
    lines += wrapped(".save", saved)
    # a missing vector leaves the figure at its last value with no more than a message, so each pair read is
    # counted and the figure is printed only when every pair was read
    lines += [".control", "let max_hv_volts = 0", "let hv_pairs_read = 0", ""]
    lines += ["* against ground"]
    lines += wrapped("foreach node", grounded)
    lines += ["  let max_hv_volts = max(max_hv_volts, vecmax(abs(v($node))))",
              "  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v($node))", "end"]
    for first in sorted(partners, key=natural):
        lines += ["", f"* against {first}"]
        lines += wrapped("foreach node", partners[first])
        lines += [f"  let max_hv_volts = max(max_hv_volts, vecmax(abs(v({first}) - v($node))))",
                  f"  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v({first}) - v($node))", "end"]
    lines += ["", f"if hv_pairs_read = {len(pairs)}", '  echo "max_hv_volts = $&max_hv_volts"', "else",
              f'  echo "Error: max_hv_volts read $&hv_pairs_read of {len(pairs)} terminal pairs"', "end", ".endc"]
    return "\n".join(lines) + "\n"


def arguments(description, output):
    """The options that both generators of measures take."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("output", nargs="?", default=output)
    parser.add_argument("--deck", default="benches/include/system.spice", help="the file with the top instance")
    parser.add_argument("--instance", default="xdut")
    parser.add_argument("--netlists", nargs="*", help="files with subcircuits (default: analog/*.spice)")
    parser.add_argument("--drawn", action="append", default=[], metavar="CELL=PATH",
                        help="a cell simulated from its extracted netlist, which replaces its schematic")
    return parser.parse_args()


def subcircuits_and_top(options, reader):
    """Every subcircuit, with each drawn cell's extracted netlist in place of its schematic, and the top instance."""
    netlists = options.netlists if options.netlists is not None else sorted(glob.glob("analog/*.spice"))
    subcircuits = reader(netlists + [options.deck])
    for drawn in options.drawn:
        cell, _, path = drawn.partition("=")
        extracted = reader([path])
        if cell not in extracted:
            raise NetlistError(f"{path}: no subcircuit {cell}")
        subcircuits[cell] = extracted[cell]
    return subcircuits, find_instance(options.deck, options.instance)


def main():
    options = arguments(__doc__, "build/generated/max_hv.spice")
    try:
        subcircuits, top = subcircuits_and_top(options, read_subcircuits)
        text = measure(hv_devices(subcircuits, top), f"{options.instance} of {options.deck}")
    except (OSError, NetlistError) as error:
        sys.exit(f"gen_max_hv: {error}")
    pathlib.Path(options.output).write_text(text)


if __name__ == "__main__":
    main()
