#!/usr/bin/env python3
"""Reads the noise bench's run folder: counts the rppd resistors that add no output noise and the devices with a
negative or nan noise contribution, and writes the output noise of every device to noise_contributors.txt."""

import argparse
import array
import math
import os
import pathlib
import sys

DENSITY = "noise_density.raw"
TOTAL = "noise_total.raw"
CONTRIBUTORS = "noise_contributors.txt"


class NoiseCheckError(Exception):
    pass


def read_raw(path):
    """Names and points of a real binary raw file that ngspice wrote on this machine."""
    try:
        data = pathlib.Path(path).read_bytes()
    except OSError as error:
        raise NoiseCheckError(f"cannot read {path}: {error}")
    marker = data.find(b"\nBinary:\n")
    if marker < 0:
        raise NoiseCheckError(f"{path} is not a binary raw file")
    lines = data[:marker].decode(errors="replace").splitlines()
    header = {}
    for line in lines:
        if line.startswith("Variables:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        start = lines.index("Variables:")
    except (KeyError, ValueError):
        raise NoiseCheckError(f"{path} has no variable or point count")
    if header.get("Flags") != "real":
        raise NoiseCheckError(f"{path} is not real data (flags '{header.get('Flags')}')")
    if len(lines) != start + count + 1:
        raise NoiseCheckError(f"{path} lists {len(lines) - start - 1} variables for {count}")

    names = []
    for line in lines[start + 1:]:
        fields = line.split("\t")
        if len(fields) < 3:
            raise NoiseCheckError(f"{path}: unread variable line '{line}'")
        names.append(fields[2].strip())

    body = data[marker + len(b"\nBinary:\n"):]
    if points < 1 or len(body) != 8 * points * count:
        raise NoiseCheckError(f"{path} holds {len(body)} bytes for {points} points of {count} variables")
    values = array.array("d")
    values.frombytes(body)
    rows = [values[point * count:(point + 1) * count].tolist() for point in range(points)]
    return names, rows


def split_sources(names, prefix):
    """Each device of a noise plot with the indices of its own noise sources, and the device totals.

    ngspice names a device's output noise PREFIX + device and each of its sources PREFIX + device + '_' + source.
    A name that no other name extends is a source, and it belongs to the longest name that it extends.
    """
    known = {name[len(prefix):] for name in names if name.startswith(prefix)}
    parents = {name[:cut] for name in known for cut in range(1, len(name)) if name[cut] == "_" and name[:cut] in known}
    devices = {}
    for index, name in enumerate(names):
        short = name[len(prefix):]
        if not name.startswith(prefix) or short in parents:
            continue
        owner = max((short[:cut] for cut in range(1, len(short)) if short[cut] == "_" and short[:cut] in parents),
                    key=len, default=short)
        devices.setdefault(owner, []).append(index)
    return devices, parents


def bad(value):
    return not value >= 0 or math.isinf(value)


def read_netlist(path, seen=None):
    """Logical lines of a deck and its .include files, continuations joined and comments dropped."""
    seen = seen or set()
    path = pathlib.Path(path).resolve()
    if path in seen:
        raise NoiseCheckError(f"{path} includes itself")
    seen.add(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NoiseCheckError(f"cannot read {path}: {error}")

    # control blocks and library sections are skipped
    lines = []
    skipping = None
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.lower().split()
        if skipping:
            skipping = None if words[0] == skipping else skipping
            continue
        if words[0] == ".control":
            skipping = ".endc"
            continue
        if words[0] == ".lib" and len(words) == 2:
            skipping = ".endl"
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line)

    expanded = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".include" and len(words) > 1:
            included = pathlib.Path(words[1].strip("'\""))
            expanded += read_netlist(included if included.is_absolute() else path.parent / included, seen)
        else:
            expanded.append(line)
    return expanded


def rppd_instances(lines):
    """(path, first net, second net) of every rppd in the flattened netlist, named as ngspice names them."""
    subcircuits = {}
    top = []
    current = None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            current = []
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            subcircuits[words[1]] = (ports, current)
        elif words[0] == ".ends":
            current = None
        elif words[0].startswith("x"):
            positional = []
            for word in words:
                if "=" in word or word == "params:":
                    break
                positional.append(word)
            if len(positional) < 2:
                raise NoiseCheckError(f"unread instance '{line}'")
            (top if current is None else current).append((positional[0], positional[1:-1], positional[-1]))

    found = []

    def walk(instances, prefix, nets, depth):
        if depth > 20:
            raise NoiseCheckError("subcircuits nest deeper than 20 levels")
        for name, nodes, model in instances:
            resolved = [node if node == "0" else nets.get(node, prefix + node) for node in nodes]
            if model == "rppd":
                if len(resolved) < 2:
                    raise NoiseCheckError(f"rppd {prefix}{name} has {len(resolved)} nodes")
                found.append((prefix + name, resolved[0], resolved[1]))
            elif model in subcircuits:
                ports, inner = subcircuits[model]
                if len(ports) != len(resolved):
                    raise NoiseCheckError(f"{prefix}{name} gives {len(resolved)} nodes to {model} of {len(ports)}")
                walk(inner, prefix + name + ".", dict(zip(ports, resolved)), depth + 1)

    walk(top, "", {}, 0)
    return found


def check(folder):
    folder = pathlib.Path(folder)
    resistors = rppd_instances(read_netlist(folder / "run.sp"))
    if not resistors:
        raise NoiseCheckError("the netlist holds no rppd, so there is nothing to check")

    # integrated output noise of each device, in V^2 (sqrnoise)
    names, rows = read_raw(folder / TOTAL)
    if names.count("onoise_total") != 1:
        raise NoiseCheckError(f"{TOTAL} has no single onoise_total")
    values = rows[0]
    total = values[names.index("onoise_total")]
    devices, _ = split_sources(names, "onoise_total_")
    if not devices:
        raise NoiseCheckError(f"{TOTAL} has no noise sources")
    # ngspice's integrated total of an OSDI device differs from the sum of its sources, while the sources add up to
    # onoise_total, so each device's share is summed from its sources
    power = {device: sum(values[index] for index in indices) for device, indices in devices.items()}
    negative = {device for device, indices in devices.items() if any(bad(values[index]) for index in indices)}

    # every source and device total at every frequency
    names, rows = read_raw(folder / DENSITY)
    names = ["" if name == "onoise_spectrum" else name for name in names]
    density_devices, density_totals = split_sources(names, "onoise_")
    if set(density_devices) != set(devices):
        raise NoiseCheckError(f"{DENSITY} and {TOTAL} list different devices")
    for device, indices in density_devices.items():
        if device in density_totals:
            indices = indices + [names.index("onoise_" + device)]
        if any(bad(row[index]) for row in rows for index in indices):
            negative.add(device)

    summed = sum(power.values())
    if not negative and not math.isclose(summed, total, rel_tol=1e-6):
        raise NoiseCheckError(f"the sources add up to {summed:.6g} V^2 against onoise_total {total:.6g} V^2")

    # a resistor with both ends on one net cannot reach the output
    shorted, silent = [], []
    for path, first, second in resistors:
        if first == second:
            shorted.append(path)
            continue
        inner = [power[device] for device in power if device.partition(".")[2].startswith(path + ".")]
        if not inner or bad(sum(inner)) or sum(inner) == 0:
            silent.append(path)

    ranked = sorted(power.items(), key=lambda item: item[1] if item[1] >= 0 else -math.inf, reverse=True)
    table = [f"{'device':40} {'uV rms':>10} {'share %':>8}"]
    for device, value in ranked:
        rms = math.sqrt(value) * 1e6 if value >= 0 else math.nan
        share = 100 * value / total if total > 0 else math.nan
        table.append(f"{device:40} {rms:10.4g} {share:8.3g}")
    (folder / CONTRIBUTORS).write_text("\n".join(table) + "\n")

    figures = {"rppd_count": len(resistors), "rppd_shorted": len(shorted), "rppd_silent": len(silent),
               "negative_noise": len(negative)}
    return figures, silent, sorted(negative)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args()
    if not args.folder:
        print("noise_check: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures, silent, negative = check(args.folder)
    except NoiseCheckError as error:
        print(f"noise_check: {error}", file=sys.stderr)
        return 1
    for name in silent:
        print(f"silent rppd: {name}")
    for name in negative:
        print(f"negative or nan noise: {name}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
