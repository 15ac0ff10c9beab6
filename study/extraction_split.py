#!/usr/bin/env python3
"""Margins of the extracted column with its wire capacitance taken apart (make extraction-split)."""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Which wire capacitors of the extracted column each variant keeps, by the nets that they join.
BITLINES = re.compile(r"^(wbl|rbl)$", re.IGNORECASE)
VDDC = re.compile(r"^VDDC\d+$")
STORAGE = re.compile(r"^xcell\d+_qb?$")
WORDLINES = re.compile(r"^[RW]WL\d+$")


def keeps(variant, nets):
    if variant == "devices":
        return False
    if variant == "bitlines":
        return any(BITLINES.match(net) for net in nets)
    if variant == "vddc":
        return any(VDDC.match(net) for net in nets)
    if variant == "storage":
        return any(STORAGE.match(net) for net in nets)
    if variant == "wordlines":
        return any(WORDLINES.match(net) for net in nets)
    if variant == "no_vddc":
        return not any(VDDC.match(net) for net in nets)
    return True


def column_lines(text):
    """Each line of a cells file, its fields, and whether it lies inside the sram_column subcircuit."""
    inside = False
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "sram_column"]:
            inside = True
        elif fields[:1] == [".ends"]:
            inside = False
        yield line, fields, inside and fields[:1] != [".subckt"]


def variant_netlist(text, variant):
    """The cells file with the column's wire capacitors filtered; the devices are untouched."""
    lines, dropped = [], 0
    for line, fields, inside in column_lines(text):
        if inside and fields and fields[0][0] in "Cc" and len(fields) >= 4 and not keeps(variant, fields[1:3]):
            dropped += 1
            continue
        lines.append(line)
    if variant != "full" and dropped == 0:
        raise SystemExit(f"extraction_split: no wire capacitor of sram_column found to drop for {variant}")
    return "\n".join(lines) + "\n"


def inline_cells(text):
    """The schematic cells file with the column's 16 cells typed out flat, so that a cell's node
    q of xcell15 is xcell15_q as in the extracted column, where the bench probes it."""
    match = re.search(r"^\.subckt sram7t_cell (.*)\n((?:.*\n)*?)\.ends", text, re.MULTILINE)
    if not match:
        raise SystemExit("extraction_split: no sram7t_cell in the schematic cells file")
    ports, body = match.group(1).split(), [line.split() for line in match.group(2).splitlines() if line.strip()]
    lines = []
    for line, fields, inside in column_lines(text):
        if inside and fields and fields[-1] == "sram7t_cell":
            name, nets = fields[0], dict(zip(ports, fields[1:-1]))
            for device in body:
                terminals = [nets.get(net, f"{name}_{net.lower()}") for net in device[1:5]]
                lines.append(" ".join([f"{device[0]}_{name}", *terminals, *device[5:]]))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def figures_of(result, folder):
    """The "name = value" lines that a bench printed; a failed or silent run stops the study."""
    figures = dict(re.findall(r"^(\w+) = (-?[\d.]+)$", result.stdout, re.MULTILINE))
    if result.returncode != 0 or not figures:
        raise SystemExit(f"extraction_split: {folder} failed:\n{result.stderr[-2000:]}")
    return figures


def run(folder, header, environment):
    """sram256.write_margin on one variant, as signoff runs it."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header),
               SIGNOFF_NETLIST=str(folder / "cells.spice"), **environment)
    result = subprocess.run([sys.executable, "-m", "sram256.write_margin"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=3600)
    return figures_of(result, folder)


def run_deck(folder, post, environment):
    """A plain deck's run folder: ngspice on its run.sp, then the bench's post step."""
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=dict(os.environ, **environment),
                   capture_output=True, text=True, timeout=7200)
    result = subprocess.run([sys.executable, "-m", post], cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                            capture_output=True, text=True, timeout=600)
    return figures_of(result, folder)


def require(folder, names):
    for name in names:
        if not (folder / name).is_file():
            raise SystemExit(f"extraction_split: {folder / name} is missing")


def extracted_cells(folder, names):
    """The run folder's cells file, after checking that its files are there and its column extracted."""
    require(folder, names)
    text = (folder / "cells.spice").read_text()
    if "extracted by Magic" not in text:
        raise SystemExit(f"extraction_split: {folder} does not hold the extracted column")
    return text


def spice_init(folder):
    """signoff's start-up file for ngspice, which loads the kit's OSDI models; it sits in the
    run's spice folder, three levels above the bench's run folder."""
    spiceinit = folder.parents[2] / "spice"
    if not (spiceinit / ".spiceinit").is_file():
        raise SystemExit(f"extraction_split: {spiceinit / '.spiceinit'} is missing")
    return str(spiceinit)


def run_all(jobs):
    """Runs the (function, arguments) of each variant, three at a time, and prints one CSV table."""
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {name: pool.submit(*job) for name, job in jobs.items()}
        results = {name: future.result() for name, future in futures.items()}
    names = sorted({key for figures in results.values() for key in figures})
    print("variant," + ",".join(names))
    for variant, figures in results.items():
        print(variant + "," + ",".join(figures.get(name, "") for name in names))


def write_variant(folder, text, files=()):
    folder.mkdir(exist_ok=True)
    (folder / "cells.spice").write_text(text)
    for source in files:
        (folder / source.name).write_text(source.read_text())
    return folder


def deck_main(options):
    """The same variants of the extracted column for a deck bench, such as read_access."""
    folder = options.deck
    text = extracted_cells(folder, ("run.sp", "cells.spice"))
    environment = {"SPICE_USERINIT_DIR": spice_init(folder)}
    run_all({variant: (run_deck, write_variant(folder.parent / f"{folder.name}_{variant}",
                                               variant_netlist(text, variant), [folder / "run.sp"]),
                       options.post, environment)
             for variant in ("devices", "bitlines", "wordlines", "storage", "full")})


def main(argv=None):
    if argv is None:
        argv = sys.argv[1:]
    if argv[:1] == ["--deck"]:
        parser = argparse.ArgumentParser(prog="study/extraction_split.py --deck")
        parser.add_argument("--deck", type=Path, required=True, help="a deck bench's run folder, extracted column")
        parser.add_argument("--post", required=True, help="the bench's post module, such as sram256.access")
        return deck_main(parser.parse_args(argv))
    parser = argparse.ArgumentParser(prog="study/extraction_split.py")
    parser.add_argument("extracted", type=Path, help="write_margin_split run folder, extracted column")
    parser.add_argument("schematic", type=Path, help="the same bench's run folder with --schematic")
    parser.add_argument("--vdd", default="1.08")
    parser.add_argument("--vddp", default="1.03")
    options = parser.parse_args(argv)

    text = extracted_cells(options.extracted, ("header.spice", "cells.spice"))
    require(options.schematic, ("header.spice", "cells.spice"))
    environment = {"SIGNOFF_VDD": options.vdd, "SIGNOFF_VDDP": options.vddp,
                   "SPICE_USERINIT_DIR": spice_init(options.extracted)}
    schematic = write_variant(options.schematic.parent / "variant_schematic",
                              inline_cells((options.schematic / "cells.spice").read_text()))
    jobs = {"schematic": (run, schematic, options.schematic / "header.spice", environment)}
    for variant in ("devices", "bitlines", "vddc", "storage", "wordlines", "no_vddc", "full"):
        folder = write_variant(options.extracted.parent / f"variant_{variant}", variant_netlist(text, variant))
        jobs[variant] = (run, folder, options.extracted / "header.spice", environment)
    run_all(jobs)


if __name__ == "__main__":
    sys.exit(main())
