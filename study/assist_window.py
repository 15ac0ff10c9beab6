#!/usr/bin/env python3
"""Write window of one cell against its collapsed supply level, n-well bias and collapse timing."""
import argparse
import itertools
import json
import os
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sram256.bisect import BisectError, search  # noqa: E402
from sram256.write_margin import Ngspice  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
VDD = 1.08

# Cells under study, W/L in um. "now" is the cell before the assist.
CELLS = {
    "now": dict(nw=(3, 0.13), nl=(0.15, 3), pl=(0.15, 0.3), nb=(3, 0.13), pb=(0.15, 0.5)),
    "lean": dict(nw=(0.6, 0.13), nl=(0.15, 0.3), pl=(0.15, 0.3), nb=(0.6, 0.13), pb=(0.15, 0.3)),
    "leaner": dict(nw=(0.4, 0.13), nl=(0.15, 0.3), pl=(0.15, 0.3), nb=(0.3, 0.13), pb=(0.15, 0.3)),
    "mid": dict(nw=(1.5, 0.13), nl=(0.15, 0.5), pl=(0.15, 0.3), nb=(1.5, 0.13), pb=(0.15, 0.5)),
    "nb2": dict(nw=(1, 0.13), nl=(0.15, 0.3), pl=(0.15, 0.3), nb=(2, 0.13), pb=(0.15, 0.5)),
    "nl05": dict(nw=(3, 0.13), nl=(0.15, 0.5), pl=(0.15, 0.3), nb=(3, 0.13), pb=(0.15, 0.5)),
    "nl1": dict(nw=(3, 0.13), nl=(0.15, 1), pl=(0.15, 0.3), nb=(3, 0.13), pb=(0.15, 0.5)),
    "nl15": dict(nw=(3, 0.13), nl=(0.15, 1.5), pl=(0.15, 0.3), nb=(3, 0.13), pb=(0.15, 0.5)),
    "nl03": dict(nw=(3, 0.13), nl=(0.15, 0.3), pl=(0.15, 0.3), nb=(3, 0.13), pb=(0.15, 0.5)),
    "nw2nl03": dict(nw=(2, 0.13), nl=(0.15, 0.3), pl=(0.15, 0.3), nb=(3, 0.13), pb=(0.15, 0.5)),
    "nb4nl03": dict(nw=(2, 0.13), nl=(0.15, 0.3), pl=(0.15, 0.3), nb=(4, 0.13), pb=(0.15, 0.5)),
    "nw2": dict(nw=(2, 0.13), nl=(0.15, 0.3), pl=(0.15, 0.3), nb=(1.5, 0.13), pb=(0.15, 0.5)),
}

# The rail follows an ideal shape here, because the study sets the level that
# row_supply must then hold with its own devices. WWL rises at 1 ns through
# the WWL stage's 300 ohm into 20 fF and falls at 5.85 ns, as in the macro's
# high phase. "one" collapses with WWL, "two" 1 ns later, and both return when
# WWL falls.
WWL_RISE, WWL_FALL, STOP = 1.0, 5.85, 8.0
COLLAPSE = {"one": (WWL_RISE, WWL_FALL), "two": (WWL_RISE + 1.0, WWL_FALL),
            "early": (WWL_RISE, WWL_FALL - 1.0), "window": (WWL_RISE + 1.0, WWL_FALL - 1.0)}


def device(name, drain, gate, source, body, kind, size):
    width, length = size
    return f"XM{name} {drain} {gate} {source} {body} sg13_lv_{kind} w={width}u l={length}u ng=1 m=1"


def deck(process, cell, well, mode):
    sizes = CELLS[cell]
    body = "vdda" if well == "vdda" else "vddc"
    start, end = COLLAPSE[mode]
    return "\n".join([
        f"* assist window, {process}, cell {cell}, n-well on {well}, {mode}-step collapse",
        f".lib {PDK}/models/cornerMOSlv.lib mos_{process}",
        ".temp -40",
        ".options method=gear reltol=1e-4",
        f"vvdda vdda 0 {VDD}",
        "vlow low 0 dc 0.8",
        "vwbl wbl_source 0 dc 0",
        "rwbl wbl_source wbl 1k",
        "cwbl wbl 0 20f",
        "vwwl_level wwl_level 0 dc 1.08",
        f"vwwl_shape wwl_shape 0 pwl(0 0 {WWL_RISE}n 0 {WWL_RISE + 0.15}n 1 {WWL_FALL}n 1 {WWL_FALL + 0.15}n 0)",
        "bwwl wwl_source 0 v = v(wwl_level)*v(wwl_shape)",
        "rwwl wwl_source wwl 300",
        "cwwl wwl 0 20f",
        f"vvddc_shape vddc_shape 0 pwl(0 0 {start}n 0 {start + 0.3}n 1 {end + 0.15}n 1 {end + 0.45}n 0)",
        f"bvddc vddc 0 v = {VDD} - ({VDD} - v(low))*v(vddc_shape)",
        device("NW", "wbl", "wwl", "q", "0", "nmos", sizes["nw"]),
        device("PL", "q", "qb", "vddc", body, "pmos", sizes["pl"]),
        device("NL", "q", "qb", "0", "0", "nmos", sizes["nl"]),
        device("PB", "qb", "q", "vddc", body, "pmos", sizes["pb"]),
        device("NB", "qb", "q", "0", "0", "nmos", sizes["nb"]),
        ".ic v(q)=0 v(qb)=1.08",
        ".save v(q) v(qb)",
        ".end",
    ])


class Cell:
    def __init__(self, session, folder, process, cell, well, mode):
        self.session = session
        self.folder = folder
        self.text = deck(process, cell, well, mode)
        self.loaded = None

    def writes(self, data, low, wbl, wwl):
        if self.loaded != data:
            if self.loaded is not None:
                self.session.command("remcirc")
            ic = ".ic v(q)=0 v(qb)=1.08" if data else ".ic v(q)=1.08 v(qb)=0"
            path = Path(self.folder, f"cell_{data}.sp")
            path.write_text(self.text.replace(".ic v(q)=0 v(qb)=1.08", ic))
            self.session.command(f"source {path}")
            self.loaded = data
        self.session.command(f"alter vlow dc = {low:.6f}")
        self.session.command(f"alter vwbl dc = {wbl:.6f}")
        self.session.command(f"alter vwwl_level dc = {wwl:.6f}")
        self.session.command(f"tran 20p {STOP}n")
        q, qb = self.session.vector("v(q)")[-1], self.session.vector("v(qb)")[-1]
        self.session.command("destroy all")
        return bool((q > qb) == (data == 1))


def start_file(folder):
    """A start-up file that loads the kit's compiled device models, as signoff's runs do."""
    models = sorted((PDK / "osdi").glob("*.osdi"))
    if not models:
        raise SystemExit(f"assist_window: no compiled models in {PDK / 'osdi'}")
    Path(folder, ".spiceinit").write_text("".join(f"osdi {model}\n" for model in models))
    os.environ["SPICE_USERINIT_DIR"] = str(folder)


def figures(job):
    process, cell, well, mode, levels, vddp = job
    folder = tempfile.mkdtemp(prefix="assist_window_")
    start_file(folder)
    session = Ngspice(Path(folder, "ngspice.log"))
    session.start()
    bench = Cell(session, folder, process, cell, well, mode)
    rows = []
    for low in levels:
        row = dict(process=process, cell=cell, well=well, mode=mode, vddc_low=low, vddp=vddp)
        try:
            if bench.writes(1, low, vddp, VDD):
                level = search(lambda v: bench.writes(1, low, vddp, v), VDD, 0.3, 0.064, 0.002)
            else:
                level = search(lambda v: bench.writes(1, low, vddp, v), VDD, VDD + 0.3, 0.064, 0.002)
            row["wordline_mv"] = round((VDD - level) * 1e3, 1)
        except BisectError as error:
            row["wordline_mv"] = str(error)
        try:
            level = search(lambda v: bench.writes(1, low, v, VDD), vddp, 0.0, vddp / 4, vddp / 128)
            row["write1_mv"] = round((VDD - level) * 1e3, 1)
        except BisectError as error:
            row["write1_mv"] = str(error)
        try:
            level = search(lambda v: bench.writes(0, low, v, VDD), 0.0, vddp, vddp / 4, vddp / 128)
            row["write0_mv"] = round(level * 1e3, 1)
        except BisectError as error:
            row["write0_mv"] = str(error)
        rows.append(row)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--cells", default="now,lean,leaner")
    parser.add_argument("--processes", default="ss,sf")
    parser.add_argument("--wells", default="vdda,vddc")
    parser.add_argument("--modes", default="one,two")
    parser.add_argument("--levels", default="1.08,0.95,0.85,0.75,0.65,0.55")
    parser.add_argument("--vddp", type=float, default=1.03)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default="build/study/assist_window.json")
    options = parser.parse_args(argv)

    levels = [float(value) for value in options.levels.split(",")]
    jobs = [(*combination, levels, options.vddp) for combination in itertools.product(
        options.processes.split(","), options.cells.split(","), options.wells.split(","), options.modes.split(","))]
    rows = []
    with ProcessPoolExecutor(options.jobs, max_tasks_per_child=1) as pool:
        for result in pool.map(figures, jobs):
            rows += result
            for row in result:
                print(json.dumps(row), flush=True)
    Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    Path(options.out).write_text(json.dumps(rows, indent=1))


if __name__ == "__main__":
    main()
