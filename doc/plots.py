#!/usr/bin/env python3
import argparse
import csv
import os
import sys
import tomllib
from collections import namedtuple

import numpy as np

GENERATOR = "doc/plots.py"
CORNERS = ("tt", "slow_cold", "fast_hot")
CORNER_COLOURS = {"tt": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
LANES = {0: 1, 1: 30, 2: 60}  # lane, baseline in nA
LANE_COLOURS = {0: "tab:green", 1: "tab:orange", 2: "tab:purple"}
CODES = 128
BITS = 7
LIMITS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "signoff",
                      "segnull.limits.toml")
RESIDUAL_ROWS = ("residual_30", "residual_30_stretch")  # limit, stretch
BAND_HZ = (100.0, 50e3)
SWEEP_COLUMNS = ("corner", "baseline_na", "code", "clocks", "residual_na", "status")
LINEARITY_COLUMNS = ("code", "current_a", "dnl_lsb", "inl_lsb")
LINEARITY_TOLERANCE = 0.01  # LSB

# FIGURE SIZE
# 800 by 500 pixels, or 800 by 200 for a layout far wider than tall. A plot larger than MAX_BYTES
# is an error.
FIGURE_INCHES = (8.0, 5.0)
DPI = 100
MAX_BYTES = 150_000

# LAYOUT LAYERS
# Contacts and vias are left out, because they are too small to see at this size.
LAYERS = (
    ("NWell", 31, 0, "#c8c8c8"),
    ("Activ", 1, 0, "#2ca02c"),
    ("GatPoly", 5, 0, "#d62728"),
    ("PolyRes", 128, 0, "#17becf"),
    ("Metal1", 8, 0, "#1f77b4"),
    ("Metal2", 10, 0, "#ff7f0e"),
    ("Metal3", 30, 0, "#9467bd"),
    ("Metal4", 50, 0, "#8c564b"),
    ("Metal5", 67, 0, "#e377c2"),
    ("MIM", 36, 0, "#000000"),
    ("TopMetal1", 126, 0, "#7f7f7f"),
    ("TopMetal2", 134, 0, "#bcbd22"),
)
LAYOUT_TITLES = {"dac_array": "DAC unit array", "ota": "Folded-cascode OTA", "comparator": "Comparator",
                 "dac_steer": "DAC steering", "tia_passives": "TIA feedback and input passives",
                 "vcmf": "Comparator reference filter", "segnull_sar": "Search logic after routing"}

Plot = namedtuple("Plot", "name title inputs draw")


class InputError(Exception):
    pass


# READERS

def read_wrdata(path, names):
    """Named columns of a file that ngspice's wrdata wrote with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None
    if not lines or not lines[0].split():
        raise InputError(f"{path}: no header line")
    header = lines[0].split()
    for name in names:
        if name not in header:
            raise InputError(f"{path}: no column {name}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise InputError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise InputError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
    if len(rows) < 2:
        raise InputError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise InputError(f"{path}: a value is not finite")
    columns = {name: data[:, header.index(name)] for name in names}
    if np.any(np.diff(data[:, 0]) <= 0):
        raise InputError(f"{path}: {header[0]} does not increase")
    return columns


def read_positive(path, scale, name):
    """A curve for a logarithmic axis, which would drop a point at or below zero without a word."""
    columns = read_wrdata(path, (scale, name))
    for key, values in columns.items():
        if np.any(values <= 0):
            raise InputError(f"{path}: {key} is not positive everywhere")
    return columns


def read_residual_limits(path):
    """Residual limit and stretch in nA from the locked limits, each the same on both sides."""
    try:
        with open(path, "rb") as handle:
            specs = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"cannot read {path}: {error}") from None
    limits = []
    for name in RESIDUAL_ROWS:
        rows = [spec for spec in specs if spec.get("name") == name]
        if len(rows) != 1 or "min" not in rows[0] or "max" not in rows[0]:
            raise InputError(f"{path}: no row {name} with min and max")
        if rows[0]["min"] != -rows[0]["max"] or rows[0].get("unit") != "nA":
            raise InputError(f"{path}: {name} is not symmetric in nA")
        limits.append(float(rows[0]["max"]))
    return limits


def read_sweep(path):
    """Residual rows of the model's sweep, by corner, with the baselines where the model failed."""
    try:
        with open(path, newline="") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None
    start = 0
    while start < len(lines) and lines[start].startswith("#"):
        start += 1
    if start == len(lines):
        raise InputError(f"{path}: no header line")
    header = next(csv.reader([lines[start]]))
    header = [name.strip() for name in header]
    for name in SWEEP_COLUMNS:
        if name not in header:
            raise InputError(f"{path}:{start + 1}: no column {name}")
    column = {name: header.index(name) for name in SWEEP_COLUMNS}

    sweep = {corner: {"baseline": [], "residual": [], "code": [], "clocks": [], "failed": []}
             for corner in CORNERS}
    for number, row in enumerate(csv.reader(lines[start + 1:]), start=start + 2):
        if not row:
            continue
        if len(row) != len(header):
            raise InputError(f"{path}:{number}: {len(row)} fields, expected {len(header)}")
        corner = row[column["corner"]].strip()
        status = row[column["status"]].strip()
        if corner not in sweep:
            raise InputError(f"{path}:{number}: unknown corner {corner!r}")
        if not status:
            raise InputError(f"{path}:{number}: no status")
        try:
            baseline = float(row[column["baseline_na"]])
            if status == "ok":
                residual = float(row[column["residual_na"]])
                code = int(row[column["code"]])
                clocks = int(row[column["clocks"]])
        except ValueError:
            raise InputError(f"{path}:{number}: not a number: {','.join(row)[:60]}") from None
        if status != "ok":
            sweep[corner]["failed"].append(baseline)
            continue
        if not (np.isfinite(baseline) and np.isfinite(residual)):
            raise InputError(f"{path}:{number}: a value is not finite")
        if not 0 <= code < CODES:
            raise InputError(f"{path}:{number}: code {code} out of range")
        sweep[corner]["baseline"].append(baseline)
        sweep[corner]["residual"].append(residual)
        sweep[corner]["code"].append(code)
        sweep[corner]["clocks"].append(clocks)

    for corner, rows in sweep.items():
        if not rows["baseline"] and not rows["failed"]:
            raise InputError(f"{path}: no rows for corner {corner}")
        for key in rows:
            rows[key] = np.array(rows[key], dtype=float)
    return sweep


def linearity(currents):
    """Endpoint LSB, DNL and INL in LSB from the sink current of every code."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (CODES,) or not np.all(np.isfinite(currents)):
        raise InputError(f"expected {CODES} finite currents")
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if not lsb > 0:
        raise InputError("the sink current does not rise with the code")
    dnl = np.concatenate(([0.0], np.diff(currents) / lsb - 1))
    inl = (currents - currents[0]) / lsb - np.arange(CODES)
    return lsb, dnl, inl


def read_linearity(path):
    """Currents, DNL and INL of the dac testbench, checked against each other."""
    try:
        with open(path, newline="") as handle:
            rows = [row for row in csv.reader(handle) if row]
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None
    if not rows:
        raise InputError(f"{path}: no header line")
    header = [name.strip() for name in rows[0]]
    for name in LINEARITY_COLUMNS:
        if name not in header:
            raise InputError(f"{path}: no column {name}")
    if len(rows) - 1 != CODES:
        raise InputError(f"{path}: {len(rows) - 1} rows, expected {CODES}")
    table = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise InputError(f"{path}:{number}: {len(row)} fields, expected {len(header)}")
        try:
            table.append([float(row[header.index(name)]) for name in LINEARITY_COLUMNS])
        except ValueError:
            raise InputError(f"{path}:{number}: not a number: {','.join(row)[:60]}") from None
    table = np.array(table)
    if not np.all(np.isfinite(table)):
        raise InputError(f"{path}: a value is not finite")
    codes, currents, dnl, inl = table.T
    if not np.array_equal(codes, np.arange(CODES)):
        raise InputError(f"{path}: codes are not 0 to {CODES - 1} in order")

    # The figures are drawn as the file gives them, once they agree with its own currents.
    _, own_dnl, own_inl = linearity(currents)
    error = max(np.max(np.abs(dnl - own_dnl)), np.max(np.abs(inl - own_inl)))
    if error > LINEARITY_TOLERANCE:
        raise InputError(f"{path}: DNL or INL differs from its currents by {error:.3g} LSB")
    return codes, dnl, inl


def code_from_bits(bits, threshold):
    """Code at every time point from the waveforms of bits 0 to 6."""
    if len(bits) != BITS:
        raise InputError(f"expected {BITS} bit waveforms, got {len(bits)}")
    code = np.zeros(len(bits[0]), dtype=int)
    for bit, wave in enumerate(bits):
        code += (np.asarray(wave) > threshold).astype(int) << bit
    return code


def rising_edges(time, signal, level):
    """Times at which a waveform rises through a level, interpolated between points."""
    above = np.asarray(signal) > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def clocked_codes(waves):
    """Code of every lane at the start and at each rising CLK edge, from channel.dat's columns."""
    # The logic threshold is half the clock's high level, which is VDD. The code is read where the
    # comparator uses it, because the bits of one step do not switch at exactly the same moment and
    # the code read between them is a glitch.
    time = waves["time"]
    threshold = 0.5 * float(np.max(waves["v(clk)"]))
    edges = rising_edges(time, waves["v(clk)"], threshold)
    if len(edges) < 2:
        raise InputError("CLK has fewer than two rising edges")
    moments = np.concatenate(([time[0]], edges, [time[-1]]))
    codes = {}
    for lane in LANES:
        bits = [np.interp(moments, time, waves[f"v(b{lane}_{bit})"]) for bit in range(BITS)]
        codes[lane] = code_from_bits(bits, threshold)
    return moments, codes


def netlist_of(folder):
    """Whether the DAC array in a run folder is its extraction or its schematic."""
    path = os.path.join(folder, "cells.spice")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None
    for line in lines:
        if line.startswith("* dac_array"):
            return "extracted" if "extracted" in line else "schematic"
    raise InputError(f"{path}: no dac_array cell")


# RUN FOLDER

def corner_folders(run, bench):
    folders = {}
    for corner in CORNERS:
        folder = os.path.join(run, bench, corner)
        if not os.path.isdir(folder):
            raise InputError(f"{folder} is missing")
        folders[corner] = folder
    return folders


def same_netlist(folders):
    kinds = {corner: netlist_of(folder) for corner, folder in folders.items()}
    if len(set(kinds.values())) != 1:
        raise InputError(f"the corners come from different DAC netlists: {kinds}")
    return next(iter(kinds.values()))


def corner_inputs(run, bench, name):
    return [os.path.join(run, bench, "{" + ",".join(CORNERS) + "}", name),
            os.path.join(run, bench, "{" + ",".join(CORNERS) + "}", "cells.spice")]


# PLOTS

def sweep_plot(path, limits_path=LIMITS):
    sweep = read_sweep(path)
    limit, stretch = read_residual_limits(limits_path)
    largest = max([np.max(np.abs(rows["residual"])) for rows in sweep.values() if len(rows["residual"])],
                  default=0.0)
    span = max(1.25 * limit, 1.1 * largest)

    def draw(plt):
        figure, axes = plt.subplots(figsize=FIGURE_INCHES)
        for corner in CORNERS:
            rows = sweep[corner]
            label = corner if not len(rows["failed"]) else f"{corner}, {len(rows['failed'])} failed"
            axes.plot(rows["baseline"], rows["residual"], ".", markersize=2,
                      color=CORNER_COLOURS[corner], label=label)
            if len(rows["failed"]):
                axes.plot(rows["failed"], np.full(len(rows["failed"]), 0.03), "x", markersize=7,
                          color=CORNER_COLOURS[corner], transform=axes.get_xaxis_transform(),
                          clip_on=False)
        for level, style, label in ((limit, "-", "limit"), (stretch, "--", "stretch")):
            axes.axhline(level, color="grey", linestyle=style, linewidth=1, label=label)
            axes.axhline(-level, color="grey", linestyle=style, linewidth=1)
        axes.set_ylim(-span, span)
        axes.set_xlabel("baseline (nA)")
        axes.set_ylabel("residual (nA)")
        axes.legend(loc="upper right", fontsize=8, ncol=3, markerscale=4)
        return figure

    return Plot("residual_sweep", "Residual after calibration, model", [path, os.path.relpath(limits_path)],
                draw)


def transimpedance_plot(run):
    folders = corner_folders(run, "tia")
    kind = same_netlist(folders)
    curves = {corner: read_positive(os.path.join(folder, "tia_transimpedance.dat"), "frequency", "zt")
              for corner, folder in folders.items()}
    source = "schematic, extracted DAC array" if kind == "extracted" else "schematic"

    def draw(plt):
        figure, axes = plt.subplots(figsize=FIGURE_INCHES)
        for corner in CORNERS:
            axes.loglog(curves[corner]["frequency"], curves[corner]["zt"] / 1e6,
                        color=CORNER_COLOURS[corner], label=corner)
        axes.set_xlabel("frequency (Hz)")
        axes.set_ylabel("|VOUT / IIN| (Mohm)")
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend(fontsize=8)
        return figure

    return Plot("transimpedance", f"Closed-loop transimpedance with 10 pF at IIN, {source}",
                corner_inputs(run, "tia", "tia_transimpedance.dat"), draw)


def noise_plot(run):
    folders = corner_folders(run, "noise")
    kind = same_netlist(folders)
    curves = {corner: read_positive(os.path.join(folder, "noise_density.dat"), "frequency", "inoise_spectrum")
              for corner, folder in folders.items()}
    source = "schematic, extracted DAC array" if kind == "extracted" else "schematic"

    def draw(plt):
        figure, axes = plt.subplots(figsize=FIGURE_INCHES)
        axes.axvspan(*BAND_HZ, color="0.92", label="100 Hz to 50 kHz")
        for corner in CORNERS:
            axes.loglog(curves[corner]["frequency"], curves[corner]["inoise_spectrum"],
                        color=CORNER_COLOURS[corner], label=corner)
        axes.set_xlim(0.5 * BAND_HZ[0], 2 * BAND_HZ[1])
        axes.set_xlabel("frequency (Hz)")
        axes.set_ylabel("input-referred noise (A/rtHz)")
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend(fontsize=8)
        return figure

    return Plot("noise_density", f"Input-referred noise, 60 nA cancelled, {source}",
                corner_inputs(run, "noise", "noise_density.dat"), draw)


def linearity_plot(run):
    folders = corner_folders(run, "dac")
    kind = same_netlist(folders)
    curves = {corner: read_linearity(os.path.join(folder, "dac_linearity.csv"))
              for corner, folder in folders.items()}
    source = "extracted DAC array, schematic steering and bias" if kind == "extracted" else "schematic"

    def draw(plt):
        figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_INCHES)
        for corner in CORNERS:
            codes, dnl, inl = curves[corner]
            upper.step(codes, dnl, where="mid", color=CORNER_COLOURS[corner], linewidth=1, label=corner)
            lower.step(codes, inl, where="mid", color=CORNER_COLOURS[corner], linewidth=1, label=corner)
        upper.set_ylabel("DNL (LSB)")
        lower.set_ylabel("INL (LSB)")
        lower.set_xlabel("code")
        lower.set_xlim(0, CODES - 1)
        for axes in (upper, lower):
            axes.grid(True, linewidth=0.3)
        upper.legend(fontsize=8, ncol=3)
        return figure

    return Plot("dac_linearity", f"DAC DNL and INL, endpoint LSB, {source}",
                corner_inputs(run, "dac", "dac_linearity.csv"), draw)


def calibration_plot(run):
    folder = os.path.join(run, "channel", "tt")
    kind = netlist_of(folder)
    names = ["time", "v(clk)", "v(rst_n)"]
    for lane in LANES:
        names += [f"v(vout{lane})", f"v(done{lane})"] + [f"v(b{lane}_{bit})" for bit in range(BITS)]
    path = os.path.join(folder, "channel.dat")
    waves = read_wrdata(path, names)

    try:
        moments, codes = clocked_codes(waves)
    except InputError as error:
        raise InputError(f"{path}: {error}") from None
    time_us = waves["time"] * 1e6
    source = "extracted DAC array in the schematic channel" if kind == "extracted" else "schematic channel"

    def draw(plt):
        figure, (top, middle, bottom) = plt.subplots(
            3, 1, sharex=True, figsize=FIGURE_INCHES, gridspec_kw={"height_ratios": [2, 2, 1]})
        # DONE of the lanes rises on the same edge, so the lines are drawn in narrowing widths.
        for lane, baseline in LANES.items():
            colour = LANE_COLOURS[lane]
            top.plot(time_us, waves[f"v(vout{lane})"], color=colour, linewidth=1,
                     label=f"lane {lane}, {baseline} nA")
            middle.step(moments * 1e6, codes[lane], where="post", color=colour, linewidth=1)
            bottom.plot(time_us, waves[f"v(done{lane})"], color=colour, linewidth=3 - lane)
        bottom.plot(time_us, waves["v(rst_n)"], color="grey", linestyle="--", linewidth=1, label="RST_N")
        top.set_ylabel("VOUT (V)")
        middle.set_ylabel("code at CLK rise")
        middle.set_ylim(-4, CODES + 3)
        bottom.set_ylabel("DONE (V)")
        bottom.set_xlabel("time (us)")
        bottom.set_xlim(time_us[0], time_us[-1])
        for axes in (top, middle, bottom):
            axes.grid(True, linewidth=0.3)
        top.legend(fontsize=8, ncol=3)
        bottom.legend(fontsize=8, loc="center right")
        return figure

    return Plot("calibration", f"Calibration at tt, {source}", [path, os.path.join(folder, "cells.spice")],
                draw)


def layout_plot(name, path):
    if not os.path.isfile(path):
        raise InputError(f"{path} is missing")

    # KLayout is imported here, so the readers above need numpy alone.
    import klayout.db as kdb

    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]
    unit = layout.dbu
    shapes = []
    for layer_name, layer, datatype, colour in LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        region = kdb.Region(top.begin_shapes_rec(index)).merged()
        polygons = [[(point.x * unit, point.y * unit) for point in polygon.resolved_holes().each_point_hull()]
                    for polygon in region.each()]
        if polygons:
            shapes.append((layer_name, colour, polygons))
    if not shapes:
        raise InputError(f"{path}: no shapes on any drawn layer")
    box = top.dbbox()
    title = f"{LAYOUT_TITLES.get(name, name)}, drawn layout, {box.width():.1f} by {box.height():.1f} um"

    def draw(plt):
        from matplotlib.collections import PolyCollection
        from matplotlib.patches import Patch

        # A layout far wider than tall gets a shorter figure, with its legend in two columns.
        wide = box.width() > 3 * box.height()
        figure, axes = plt.subplots(figsize=(FIGURE_INCHES[0], 2.0) if wide else FIGURE_INCHES)
        for layer_name, colour, polygons in shapes:
            axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=0.45,
                                               rasterized=True))
        axes.set_xlim(box.left, box.right)
        axes.set_ylim(box.bottom, box.top)
        axes.set_aspect("equal")
        axes.set_xlabel("x (um)")
        axes.set_ylabel("y (um)")
        handles = [Patch(facecolor=colour, alpha=0.45, label=layer_name) for layer_name, colour, _ in shapes]
        if wide:
            axes.legend(handles=handles, fontsize=8, loc="center left", bbox_to_anchor=(1.02, 0.5), ncol=2)
        else:
            axes.legend(handles=handles, fontsize=8, loc="upper left", bbox_to_anchor=(1.02, 1))
        return figure

    return Plot(f"layout_{name}", title, [path], draw)


# OUTPUT

def save(plt, plot, folder):
    figure = plot.draw(plt)
    figure.suptitle(plot.title, fontsize=10)
    figure.tight_layout()
    caption = f"{plot.title}. Generated by {GENERATOR} from {', '.join(plot.inputs)}."
    path = os.path.join(folder, plot.name + ".png")
    figure.savefig(path, dpi=DPI, metadata={"Title": plot.title, "Comment": caption, "Software": GENERATOR})
    plt.close(figure)
    size = os.path.getsize(path)
    if size > MAX_BYTES:
        raise InputError(f"{path} is {size} bytes, more than {MAX_BYTES}")
    return path, size


def parse_gds(values):
    layouts = []
    for value in values:
        name, separator, path = value.partition("=")
        if not separator or not name or not path:
            raise InputError(f"--gds expects NAME=PATH, got {value!r}")
        layouts.append((name, path))
    return layouts


def main(arguments):
    parser = argparse.ArgumentParser(description="Datasheet plots from a signoff run folder.")
    parser.add_argument("run", help="run folder, such as build/signoff/segnull/spec")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("--sweep", help="CSV of the model's fine sweep")
    parser.add_argument("--gds", action="append", default=[], metavar="NAME=PATH", help="layout to draw")
    options = parser.parse_args(arguments)

    # Every input is read and checked before anything is drawn, so a bad one leaves no partial set.
    try:
        if not os.path.isdir(options.run):
            raise InputError(f"{options.run} is missing")
        plots = []
        if options.sweep is not None:
            plots.append(sweep_plot(options.sweep))
        plots += [transimpedance_plot(options.run), noise_plot(options.run),
                  linearity_plot(options.run), calibration_plot(options.run)]
        for name, path in parse_gds(options.gds):
            plots.append(layout_plot(name, path))
    except InputError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1

    # matplotlib is imported here for the same reason as KLayout.
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    os.makedirs(options.out, exist_ok=True)
    try:
        for plot in plots:
            path, size = save(plt, plot, options.out)
            print(f"{path} {size} bytes: {plot.title}")
    except InputError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    if options.sweep is None:
        print("residual_sweep.png not drawn: no --sweep given")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
