#!/usr/bin/env python3
"""Places and routes bist_march with OpenROAD-flow-scripts and prints its route and timing figures."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import bist_reports
from bist_reports import ReportError

FLOW_DIR = Path(__file__).resolve().parent
ROOT = FLOW_DIR.parent
PLATFORM = "ihp-sg13g2"
DESIGN = "bist_march"
CORNERS = ("slow", "fast")


def run(command, log, env=None, cwd=None):
    try:
        with open(log, "w") as stream:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    except OSError as error:
        raise ReportError(f"can't run {command[0]}: {error.strerror}") from None
    if result.returncode != 0:
        raise ReportError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"can't read {path}: {error.strerror}") from None


def orfs_make(flow_home, out, rtl, target, log):
    command = ["make", "-f", str(flow_home / "Makefile"),
               f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
               f"WORK_HOME={out / 'orfs'}",
               f"BIST_RTL={rtl}",
               "FLOW_VARIANT=base",
               "NUM_CORES=1",
               target]
    env = dict(os.environ, FLOW_HOME=str(flow_home), OMP_NUM_THREADS="1")
    run(command, log, env=env, cwd=out)


def liberty(flow_home, out, rtl, corner):
    """The Liberty files that the flow itself loaded at a corner."""
    variable = f"{corner.upper()}_LIB_FILES"
    log = out / f"{variable.lower()}.txt"
    orfs_make(flow_home, out, rtl, f"print-{variable}", log)
    for line in read(log).splitlines():
        if line.startswith(f"{variable}: "):
            files = line.split(": ", 1)[1].split()
            if not files:
                break
            for name in files:
                if not Path(name).is_file():
                    raise ReportError(f"{variable} names {name}, which is missing")
            return files
    raise ReportError(f"the flow gives no {variable}")


def report_corner(out, results, lib_files, corner):
    report = out / f"timing_{corner}.rpt"
    report.unlink(missing_ok=True)
    env = dict(os.environ,
               BIST_ODB=str(results / "6_final.odb"),
               BIST_SPEF=str(results / "6_final.spef"),
               BIST_LIB=" ".join(lib_files),
               BIST_SDC=str(FLOW_DIR / "constraint.sdc"),
               BIST_REPORT=str(report))
    run(["openroad", "-no_init", "-threads", "1", "-exit", str(FLOW_DIR / "report.tcl")],
        out / f"timing_{corner}.log", env=env, cwd=out)
    return read(report), read(f"{report}.sdc")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / f"{DESIGN}.sv")
    parser.add_argument("--out", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow"))
    args = parser.parse_args()

    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    out = args.out.resolve()
    rtl = args.rtl.resolve()
    if not (flow_home / "Makefile").is_file():
        raise ReportError(f"no OpenROAD-flow-scripts Makefile under {flow_home}")
    if not rtl.is_file():
        raise ReportError(f"no RTL at {rtl}")

    # Flow
    out.mkdir(parents=True, exist_ok=True)
    shutil.rmtree(out / "orfs", ignore_errors=True)
    orfs_make(flow_home, out, rtl, "finish", out / "orfs_flow.log")
    results = out / "orfs" / "results" / PLATFORM / DESIGN / "base"
    logs = out / "orfs" / "logs" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise ReportError(f"the flow wrote no {name}")

    # Router
    violations = bist_reports.route_violations(read(logs / "5_2_route.log"))

    # Timing, one corner a session
    figures = {}
    periods, derates = [], []
    for corner in CORNERS:
        report, constraints = report_corner(out, results, liberty(flow_home, out, rtl, corner), corner)
        bist_reports.setup_is_clean(report)
        markers = bist_reports.marker_count(report)
        if markers > violations:
            raise ReportError(f"the final database holds {markers} DRC markers, the router log {violations} violations")
        periods.append(bist_reports.clock_period(constraints))
        derates.append(bist_reports.derate_pct(constraints))
        figures[f"setup_slack_{corner}_ns"] = bist_reports.worst_slack(report, "setup")
        figures[f"hold_slack_{corner}_ns"] = bist_reports.worst_slack(report, "hold")
    if len(set(periods)) != 1 or len(set(derates)) != 1:
        raise ReportError(f"the corners read different constraints (periods {periods}, derates {derates})")

    print(f"route_violations = {violations}")
    print(f"period_ns = {periods[0]:g}")
    print(f"derate_pct = {derates[0]:g}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {figures[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures[f'hold_slack_{corner}_ns']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except ReportError as error:
        print(f"bist_flow: {error}", file=sys.stderr)
        sys.exit(1)
