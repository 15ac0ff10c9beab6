"""Datasheet plots and the results table by corner, from a sign-off run and the model's parameters."""
import argparse
import csv
import json
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sram256 import model, records, snm  # noqa: E402

CORNERS = records.CORNERS
TEMPERATURE_COLOURS = {-40.0: "tab:blue", 27.0: "tab:green", 105.0: "tab:red"}
SIZE = (5.0, 3.4)


class DataError(RuntimeError):
    pass


def read_values(run):
    """Rows of the run's values.csv as {row: [(where, value)]}."""
    path = Path(run) / "values.csv"
    try:
        with path.open() as handle:
            table = defaultdict(list)
            for entry in csv.DictReader(handle):
                table[entry["row"]].append((entry["where"], float(entry["value"])))
    except (OSError, KeyError, ValueError) as error:
        raise DataError(f"cannot read {path}: {error}") from None
    if not table:
        raise DataError(f"{path} holds no rows")
    return table


def figure_values(values, row):
    if row not in values:
        raise DataError(f"the run has no row {row}")
    return values[row]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"plots: {path}")


# access time

def plot_access(corners, values, models, output):
    figure, axes = plt.subplots(figsize=SIZE)
    supplies = np.linspace(1.08, 1.32, 25)
    for temp_c, colour in TEMPERATURE_COLOURS.items():
        axes.plot(supplies, [corners["ss"].access_ns(v, temp_c) for v in supplies], color=colour,
                  label=f"model ss, {temp_c:.0f} C")
        axes.plot(supplies, [corners["ff"].access_ns(v, temp_c) for v in supplies], color=colour,
                  linestyle=":", label=f"model ff, {temp_c:.0f} C")

    # transistor points: the macro at ss, and the extracted column at each corner
    for where, value in figure_values(values, "read_access"):
        temp_c = float(where.split("temp=")[1])
        axes.plot(1.08, value, "s", color=TEMPERATURE_COLOURS[temp_c], markeredgecolor="black")
    for name in CORNERS:
        path = Path(models) / name / "column_access.json"
        try:
            column = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise DataError(f"cannot read {path}: {error}") from None
        corner = corners[name]
        axes.plot(corner.corner_vdd, column["t_access_ns"], "o", color=TEMPERATURE_COLOURS[corner.corner_temp_c],
                  markeredgecolor="black")
        axes.annotate(name, (corner.corner_vdd, column["t_access_ns"]), textcoords="offset points", xytext=(5, 3),
                      fontsize=7)

    axes.plot([], [], "s", color="white", markeredgecolor="black", label="macro, extracted columns")
    axes.plot([], [], "o", color="white", markeredgecolor="black", label="one extracted column")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("read access (ns)")
    axes.set_ylim(bottom=0)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    save(figure, output)


# butterfly

def plot_butterfly(values, run, output):
    where, worst = min(figure_values(values, "hold_snm"), key=lambda item: item[1])
    folder = Path(run) / "hold_snm" / where.replace(" ", "_").replace("=", "_")
    try:
        q_in, qb_out = snm.read_sweep(folder / "qb_inverter.txt")
        qb_in, q_out = snm.read_sweep(folder / "q_inverter.txt")
    except snm.SweepError as error:
        raise DataError(str(error)) from None
    figure, axes = plt.subplots(figsize=(3.6, 3.4))
    axes.plot(q_in, qb_out, label="QB inverter")
    axes.plot(q_out, qb_in, label="Q inverter")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_title(f"{where}: {worst:.0f} mV", fontsize=8)
    axes.set_aspect("equal")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, output)
    return where, worst


# write margins

def plot_write_margins(corners, values, output):
    figure, (samples, modelled) = plt.subplots(1, 2, figsize=(7.0, 3.2))
    for row, limit, colour in (("write1_margin", records.WRITE1_MIN_MV, "tab:blue"),
                               ("write0_margin", records.WRITE0_MIN_MV, "tab:orange")):
        found = [value for _, value in figure_values(values, row)]
        samples.hist(found, bins=12, color=colour, alpha=0.7, label=f"{row.replace('_margin', '')} ({len(found)} samples)")
        samples.axvline(limit, color=colour, linestyle="--")
    samples.set_xlabel("margin (mV), extracted column, ss, 1.08 V, -40 C")
    samples.set_ylabel("samples")
    samples.legend(fontsize=7)

    sigmas = np.linspace(0, 6, 25)
    slow = corners["ss"]
    modelled.plot(sigmas, [slow.write1_margin_mv(1.08, -40.0, s) for s in sigmas], color="tab:blue", label="write 1")
    modelled.plot(sigmas, [slow.write0_margin_mv(1.08, -40.0, s) for s in sigmas], color="tab:orange", label="write 0")
    modelled.plot(sigmas, [slow.write1_wordline_margin_mv(1.08, -40.0, s) for s in sigmas], color="tab:green",
                  label="write 1, wordline")
    for limit, colour in ((records.WRITE1_MIN_MV, "tab:blue"), (records.WRITE0_MIN_MV, "tab:orange"),
                          (records.WORDLINE_MIN_MV, "tab:green")):
        modelled.axhline(limit, color=colour, linestyle="--", linewidth=0.8)
    modelled.set_xlabel("mismatch (sigma), model at ss")
    modelled.set_ylabel("margin (mV)")
    modelled.grid(alpha=0.3)
    modelled.legend(fontsize=7)
    save(figure, output)


# standby current

def plot_standby(sweep, values, output):
    points = []
    for where, value in figure_values(read_values(sweep), "standby_leakage"):
        if "temp=" not in where:
            raise DataError(f"the standby sweep row '{where}' names no temperature")
        points.append((float(where.split("temp=")[1]), value))
    points.sort()
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogy([p[0] for p in points], [p[1] for p in points], "o-", label="tt, 1.2 V")
    for where, value in figure_values(values, "standby_leakage_hot"):
        axes.semilogy(105, value, "s", color="tab:red", label="ff, 1.32 V")
    axes.axhline(records.STANDBY_MAX_NA, color="black", linestyle="--", linewidth=0.8)
    axes.annotate(f"{records.STANDBY_MAX_NA:.0f} nA at tt, 27 C", (-40, records.STANDBY_MAX_NA),
                  textcoords="offset points", xytext=(0, 3), fontsize=7)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("array current in standby (nA)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    save(figure, output)
    return points


# results by corner

def worst(entries, largest):
    return max(entries) if largest else min(entries)


def corner_table(values, output, run_name):
    """The rows that a corner bears on, worst over samples, as an RST table."""
    shown = [
        ("function", "bits", True), ("wordline_errors", "lines", True), ("retention_errors", "cells", True),
        ("hold_snm", "mV", False), ("keeper_hold", "mV", False), ("control_wordlines", "lines", True),
        ("input_hold", "ns", True), ("wordline_before_precharge", "ns", False),
        ("precharge_before_latches", "ns", False), ("precharge_off_before_read", "ns", False),
    ]
    lines = [f".. Generated by doc/plots.py from the values of {run_name}. Do not edit by hand.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Unit"]
    lines += [f"     - {name}" for name in CORNERS]
    for row, unit, largest in shown:
        by_corner = defaultdict(list)
        for where, value in figure_values(values, row):
            by_corner[where.split()[0]].append(value)
        lines += [f"   * - {row}", f"     - {unit}"]
        for name in CORNERS:
            found = by_corner.get(name)
            lines.append(f"     - {worst(found, largest):.4g}" if found else "     - ")
    Path(output).write_text("\n".join(lines) + "\n")
    print(f"plots: {output}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/plots.py")
    parser.add_argument("--run", default="build/signoff/sram256/spec", help="spec folder of a sign-off run")
    parser.add_argument("--run-name", required=True, help="the run, as the documents name it")
    parser.add_argument("--models", help="a model bench run, one folder a corner (default: the run's own)")
    parser.add_argument("--standby-sweep", default="build/signoff/standby-temperature/spec")
    parser.add_argument("--out", default="doc")
    options = parser.parse_args(argv)
    out = Path(options.out)
    try:
        models = Path(options.models) if options.models else Path(options.run) / "model"
        corners = records.load_corners(models)
        values = read_values(options.run)
        plot_access(corners, values, models, out / "access.png")
        where, worst_snm = plot_butterfly(values, options.run, out / "butterfly.png")
        plot_write_margins(corners, values, out / "write_margins.png")
        plot_standby(options.standby_sweep, values, out / "standby.png")
        corner_table(values, out / "corner_results.rst", options.run_name)
    except (DataError, model.ModelError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"plots: worst hold sample {where}, {worst_snm:.1f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
