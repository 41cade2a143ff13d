#!/usr/bin/env python3
"""Draws the datasheet's loop gain, PSRR, load step and output error plots from signoff's run folders."""

import argparse
import csv
import math
import pathlib
import re
import sys

import numpy as np

# values.csv rows of the output error, with their benches
ERROR_ROWS = {"output_error_untrimmed": ("model", "before trim"), "output_error_trimmed": ("model", "after trim")}
ERROR_LIMIT_MV = 4.0
CORNER_ORDER = ["tt", "slow", "fast"]


class InputError(Exception):
    pass


# readers

def read_waves(path, names):
    """wrdata writes the scale before every vector: returns the scale and one array per name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    if not path.read_text().strip():
        raise InputError(f"{path}: empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise InputError(f"{path}: not a table of numbers ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise InputError(f"{path}: {data.shape[0]} by {data.shape[1]} numbers, expected 2 or more rows of {2 * len(names)}")
    if not np.all(np.isfinite(data)):
        raise InputError(f"{path}: holds values that are not finite")
    scale = data[:, 0]
    if any(not np.array_equal(scale, data[:, 2 * index]) for index in range(len(names))):
        raise InputError(f"{path}: the scale columns differ")
    if np.any(np.diff(scale) <= 0):
        raise InputError(f"{path}: the scale does not rise")
    return scale, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def run_files(run, name):
    """The files NAME of every point folder (RUN/spec/BENCH/POINT/NAME), by point folder."""
    found = sorted(pathlib.Path(run).glob(f"spec/*/*/{name}"))
    if not found:
        raise InputError(f"{run}: no spec/BENCH/POINT/{name} in this run folder")
    return {path.parent.name: path for path in found}


def netlist_of(folders):
    """Whether the core was simulated from its extraction, from the cells.spice that signoff writes into each run."""
    kinds = set()
    for folder in folders:
        cells = pathlib.Path(folder) / "cells.spice"
        if not cells.is_file():
            raise InputError(f"{folder}: no cells.spice, so the core's netlist is unknown")
        text = cells.read_text()
        if not re.search(r"(?im)^\.subckt\s+ea_core\b", text):
            raise InputError(f"{cells}: holds no ea_core")
        kinds.add("extracted core" if re.search(r"(?m)^\* ea_core, extracted by", text) else "schematic core")
    if len(kinds) != 1:
        raise InputError(f"the runs mix the extracted and the schematic core: {', '.join(map(str, folders))}")
    return f"schematic blocks, {kinds.pop()}"


def read_loop_gain(run):
    """{(corner, load in A): (frequency, gain in dB, phase in degrees)} of the loop gain runs."""
    curves = {}
    for point, path in run_files(run, "loop_gain.txt").items():
        # the point folder is signoff's name for the corner and its conditions, such as tt_iload_0.0001
        match = re.fullmatch(r"(\w+?)_iload_([0-9.eE+-]+)", point)
        if not match:
            raise InputError(f"{path}: the folder {point} names no corner and iload")
        frequency, waves = read_waves(path, ["gain_db", "phase_deg"])
        curves[match[1], float(match[2])] = (frequency, waves["gain_db"], waves["phase_deg"])
    return curves


def margins(frequency, gain_db, phase_deg):
    """(unity-gain frequency, phase margin) at the first fall of the loop gain through 0 dB, interpolated in log f."""
    falls = np.nonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[0]
    if len(falls) == 0:
        raise InputError("the loop gain never falls through 0 dB")
    index = falls[0]
    share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    log_f = np.log10(frequency[index]) + share * (np.log10(frequency[index + 1]) - np.log10(frequency[index]))
    phase = phase_deg[index] + share * (phase_deg[index + 1] - phase_deg[index])
    return 10 ** log_f, 180 + phase


def read_psrr(run):
    """{corner: (frequency, rejection in dB)} of the PSRR runs."""
    curves = {}
    for corner, path in run_files(run, "psrr.txt").items():
        frequency, waves = read_waves(path, ["rejection_db"])
        curves[corner] = (frequency, waves["rejection_db"])
    return curves


def value_at(frequency, values, target):
    if not frequency[0] <= target <= frequency[-1]:
        raise InputError(f"{target:g} Hz is outside the sweep of {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(np.log10(target), np.log10(frequency), values))


def read_load_step(run):
    """{corner: (time, vout, step current)} of the load step runs."""
    curves = {}
    for corner, path in run_files(run, "load_step.txt").items():
        time, waves = read_waves(path, ["vout", "step"])
        curves[corner] = (time, waves["vout"], waves["step"])
    return curves


def mean_over(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise InputError(f"fewer than two samples from {start:g} to {stop:g} s")
    span, inside_values = time[inside], values[inside]
    area = np.sum(np.diff(span) * (inside_values[1:] + inside_values[:-1]) / 2)
    return float(area / (span[-1] - span[0]))


def step_response(time, vout, step, settle=2e-6):
    """(undershoot, overshoot) in volts, with the windows of the load_step bench taken from the step's own edges."""
    peak = step.max()
    if peak <= 0:
        raise InputError("the step current never rises")
    rising = np.nonzero(step > 0.01 * peak)[0][0]
    high = np.nonzero(step >= 0.99 * peak)[0][0]
    falling = high + np.nonzero(step[high:] < 0.99 * peak)[0]
    if rising == 0 or len(falling) == 0 or step[-1] > 0.01 * peak:
        raise InputError("the step current does not rise from zero and come back")
    up, down = time[rising - 1], time[falling[0] - 1]
    before = mean_over(time, vout, up - settle, up)
    after = mean_over(time, vout, time[-1] - settle, time[-1])
    lowest = vout[(time >= up) & (time <= down)].min()
    highest = vout[time >= down].max()
    return before - lowest, highest - after


def read_errors(paths):
    """{row: {corner: [mV by sample]}} of the output error rows in signoff's values.csv files."""
    found = {}
    for path in map(pathlib.Path, paths):
        if not path.is_file():
            raise InputError(f"{path}: no such file")
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
        if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
            raise InputError(f"{path}: not a values.csv of signoff (header {lines[0] if lines else 'missing'})")
        for number, line in enumerate(lines[1:], 2):
            if len(line) != 5:
                raise InputError(f"{path}, line {number}: {len(line)} fields, expected 5")
            row, where, value, unit, _ = line
            if row not in ERROR_ROWS:
                continue
            match = re.fullmatch(r"(\w+) sample (\d+)", where)
            try:
                number_mv = float(value)
            except ValueError:
                number_mv = math.nan
            if not match or unit != "mV" or not math.isfinite(number_mv):
                raise InputError(f"{path}, line {number}: cannot read {','.join(line)}")
            samples = found.setdefault(row, {}).setdefault(match[1], {})
            if samples.get(int(match[2]), number_mv) != number_mv:
                raise InputError(f"{path}, line {number}: {row} at {where} differs from an earlier file")
            samples[int(match[2])] = number_mv
    if missing := [row for row in ERROR_ROWS if row not in found]:
        raise InputError(f"{', '.join(map(str, paths))}: no {' or '.join(missing)} row")
    return {row: {corner: [samples[key] for key in sorted(samples)] for corner, samples in corners.items()}
            for row, corners in found.items()}


def errors_netlist(paths):
    """The netlist of the model bench's runs beside each values.csv (OUT/spec/BENCH/POINT)."""
    folders = set()
    benches = sorted({bench for bench, _ in ERROR_ROWS.values()})
    for path in map(pathlib.Path, paths):
        beside = [cells.parent for bench in benches for cells in path.parent.glob(f"{bench}/*/cells.spice")]
        if not beside:
            raise InputError(f"{path}: no {' or '.join(benches)} runs beside it, so the core's netlist is unknown")
        folders.update(beside)
    return netlist_of(sorted(folders))


def ordered(corners):
    return sorted(corners, key=lambda corner: (CORNER_ORDER.index(corner) if corner in CORNER_ORDER else 99, corner))


# drawing

def draw_loop_gain(plt, curves, source, target):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    notes = []
    for (corner, load), (frequency, gain_db, phase_deg) in sorted(curves.items()):
        label = f"{load * 1e3:g} mA" + f", {corner}" * (len({key[0] for key in curves}) > 1)
        ugf, margin = margins(frequency, gain_db, phase_deg)
        line, = gain_axis.semilogx(frequency, gain_db, label=label)
        phase_axis.semilogx(frequency, phase_deg, color=line.get_color())
        gain_axis.plot(ugf, 0, "o", color=line.get_color(), markersize=4)
        phase_axis.plot(ugf, margin - 180, "o", color=line.get_color(), markersize=4)
        notes.append(f"{label}: UGF {ugf / 1e6:.2f} MHz, PM {margin:.1f} deg")
    gain_axis.axhline(0, color="grey", linewidth=0.6)
    phase_axis.axhline(-180, color="grey", linewidth=0.6)
    gain_axis.set_ylabel("gain (dB)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.legend(loc="upper right", fontsize=7)
    phase_axis.text(0.02, 0.05, "\n".join(notes), transform=phase_axis.transAxes, fontsize=7)
    corners = ", ".join(ordered({corner for corner, _ in curves}))
    finish(plt, figure, [gain_axis, phase_axis], f"Loop gain at {corners}, code 32 ({source})", target)


def draw_psrr(plt, curves, source, target):
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner in ordered(curves):
        frequency, rejection = curves[corner]
        at_100k = value_at(frequency, rejection, 100e3)
        line, = axis.semilogx(frequency, rejection, label=f"{corner}: {at_100k:.1f} dB at 100 kHz")
        axis.plot(100e3, at_100k, "o", color=line.get_color(), markersize=4)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.legend(loc="upper right", fontsize=8)
    finish(plt, figure, [axis], f"PSRR at 1 mA, {', '.join(ordered(curves))} ({source})", target)


def draw_load_step(plt, curves, source, target):
    figure, (vout_axis, load_axis) = plt.subplots(2, 1, figsize=(6, 4), sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    for corner in ordered(curves):
        time, vout, step = curves[corner]
        undershoot, overshoot = step_response(time, vout, step)
        label = f"{corner}: undershoot {undershoot * 1e3:.1f} mV, overshoot {overshoot * 1e3:.1f} mV"
        line, = vout_axis.plot(time * 1e6, vout, label=label)
        # the fixture's own 0.1 mA sink is under the step
        load_axis.plot(time * 1e6, (step + 0.1e-3) * 1e3, color=line.get_color())
    vout_axis.set_ylabel("VOUT (V)")
    load_axis.set_ylabel("load (mA)")
    load_axis.set_xlabel("time (us)")
    vout_axis.legend(loc="lower right", fontsize=7)
    corners = ", ".join(ordered(curves))
    finish(plt, figure, [vout_axis, load_axis], f"Load step of 0.1 to 10 mA in 2 us at {corners} ({source})", target)


def draw_errors(plt, errors, source, target):
    figure, axes = plt.subplots(1, 2, figsize=(6, 4), sharey=True)
    corners = ordered({corner for by_corner in errors.values() for corner in by_corner})
    for axis, (row, (_, words)) in zip(axes, ERROR_ROWS.items()):
        for place, corner in enumerate(corners):
            values = errors[row].get(corner, [])
            spread = np.linspace(-0.15, 0.15, len(values)) if len(values) > 1 else np.zeros(len(values))
            axis.plot(place + spread, values, "o", color=f"C{place}", markersize=3, alpha=0.7)
        axis.set_xticks(range(len(corners)), [f"{corner}\n({len(errors[row].get(corner, []))})" for corner in corners])
        axis.set_xlim(-0.6, len(corners) - 0.4)
        axis.axhline(0, color="grey", linewidth=0.6)
        axis.set_title(words, fontsize=9)
        axis.set_xlabel("corner (seeds)")
    axes[1].axhline(ERROR_LIMIT_MV, color="red", linestyle="--", linewidth=0.8, label=f"limits, \u00b1{ERROR_LIMIT_MV:g} mV")
    axes[1].axhline(-ERROR_LIMIT_MV, color="red", linestyle="--", linewidth=0.8)
    axes[1].legend(loc="lower right", fontsize=7)
    axes[0].set_ylabel("VOUT - VREF (mV)")
    finish(plt, figure, axes, f"Output error at 1 mA over mismatch seeds ({source})", target)


def finish(plt, figure, axes, title, target):
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)


def measured(run, point, measure, *curve):
    try:
        return measure(*curve)
    except InputError as error:
        raise InputError(f"{run}, {point}: {error}") from None


def main(argv):
    parser = argparse.ArgumentParser(description="Draws the datasheet's plots from signoff's run folders.")
    parser.add_argument("--loop-gain", metavar="RUN", help="run folder of the plot_loop_gain bench")
    parser.add_argument("--psrr", metavar="RUN", help="run folder of the plot_psrr bench")
    parser.add_argument("--load-step", metavar="RUN", help="run folder of the plot_load_step bench")
    parser.add_argument("--errors", nargs="+", metavar="VALUES_CSV", help="signoff's values.csv files with the output error rows")
    parser.add_argument("--out", required=True, metavar="FOLDER", help="where the PNGs go")
    args = parser.parse_args(argv)
    if not (args.loop_gain or args.psrr or args.load_step or args.errors):
        parser.error("give at least one run folder or values file")

    # Every input is read and measured before matplotlib is imported, so a bad file leaves no PNG behind
    # and the readers need no matplotlib.
    plots = []
    try:
        if args.loop_gain:
            curves = read_loop_gain(args.loop_gain)
            for key, curve in curves.items():
                measured(args.loop_gain, key, margins, *curve)
            folders = [path.parent for path in run_files(args.loop_gain, "loop_gain.txt").values()]
            plots.append((draw_loop_gain, curves, netlist_of(folders), "loop_gain.png"))
        if args.psrr:
            curves = read_psrr(args.psrr)
            for corner, (frequency, rejection) in curves.items():
                measured(args.psrr, corner, value_at, frequency, rejection, 100e3)
            folders = [path.parent for path in run_files(args.psrr, "psrr.txt").values()]
            plots.append((draw_psrr, curves, netlist_of(folders), "psrr.png"))
        if args.load_step:
            curves = read_load_step(args.load_step)
            for corner, curve in curves.items():
                measured(args.load_step, corner, step_response, *curve)
            folders = [path.parent for path in run_files(args.load_step, "load_step.txt").values()]
            plots.append((draw_load_step, curves, netlist_of(folders), "load_step.png"))
        if args.errors:
            plots.append((draw_errors, read_errors(args.errors), errors_netlist(args.errors), "output_error.png"))
    except InputError as error:
        sys.exit(f"plot_datasheet.py: {error}")

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = pathlib.Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    for draw, data, source, name in plots:
        draw(plt, data, source, folder / name)
        print(f"{folder / name}: {(folder / name).stat().st_size} bytes")


if __name__ == "__main__":
    main(sys.argv[1:])
