"""Readers of the OpenROAD reports that bist_flow.py turns into figures."""

import math
import re


class ReportError(Exception):
    pass


# Sections of report.tcl's output

def sections(text):
    found = {}
    name = None
    for line in text.splitlines():
        heading = re.fullmatch(r"== (.+)", line.strip())
        if heading:
            name = heading.group(1)
            if name in found:
                raise ReportError(f"section '{name}' appears twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    return {key: "\n".join(lines).strip() for key, lines in found.items()}


def section(text, name):
    found = sections(text)
    if name not in found:
        raise ReportError(f"no '{name}' section")
    return found[name]


def worst_slack(text, check):
    """The worst slack in ns of a setup ("setup") or hold ("hold") section."""
    side = {"setup": "max", "hold": "min"}[check]
    body = section(text, check)
    values = re.findall(rf"^worst slack {side} (\S+)$", body, re.MULTILINE)
    if len(values) != 1:
        raise ReportError(f"expected one 'worst slack {side}' line in the {check} section, found {len(values)}")
    try:
        slack = float(values[0])
    except ValueError:
        raise ReportError(f"unreadable {check} slack '{values[0]}'") from None
    # OpenSTA prints INF when nothing is constrained
    if not math.isfinite(slack):
        raise ReportError(f"{check} slack is {values[0]}, so no path is timed")
    return slack


def setup_is_clean(text):
    body = section(text, "check_setup")
    if body:
        raise ReportError(f"check_setup reports: {body.splitlines()[0].strip()}")


def marker_count(text):
    body = section(text, "routing markers")
    counts = re.findall(r"^markers (\d+)$", body, re.MULTILINE)
    if len(counts) != 1:
        raise ReportError("no marker count in the routing markers section")
    return int(counts[0])


# Detailed router log

def route_violations(text):
    """Violations left after the router's last iteration."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not counts:
        raise ReportError("the detailed-route log gives no violation count")
    return int(counts[-1])


# Constraints as written back by write_sdc

def clock_period(sdc):
    periods = re.findall(r"^create_clock\s.*-period\s+(\S+)", sdc, re.MULTILINE)
    if not periods:
        raise ReportError("no create_clock in the constraints")
    try:
        period = float(periods[0])
    except ValueError:
        raise ReportError(f"unreadable clock period '{periods[0]}'") from None
    if not period > 0:
        raise ReportError(f"clock period {periods[0]} is not positive")
    return period


def derate_pct(sdc):
    """The OCV derate in percent that covers cell and net delays, early and late.

    Only design-wide derates count. A derate limited to rise, fall, clock or
    data paths, or to some objects, covers too little, so it is ignored and
    the derate must then come from a design-wide line as well.
    """
    derates = {}
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        options = [word for word in words[1:] if word.startswith("-")]
        values = [word for word in words[1:] if not word.startswith("-")]
        if len(values) != 1 or set(options) & {"-rise", "-fall", "-clock", "-data"}:
            continue
        try:
            value = float(values[0])
        except ValueError:
            raise ReportError(f"unreadable derate in '{line.strip()}'") from None
        sides = [side for side in ("early", "late") if f"-{side}" in options]
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in options]
        if not kinds and "-cell_check" not in options:
            kinds = ["cell_delay", "net_delay"]
        for side in sides or ["early", "late"]:
            for kind in kinds:
                derates[(kind, side)] = value

    margins = []
    for kind in ("cell_delay", "net_delay"):
        for side, sign in (("early", -1), ("late", 1)):
            if (kind, side) not in derates:
                raise ReportError(f"no {side} derate on {kind.replace('_', ' ')}s")
            margins.append(sign * (derates[(kind, side)] - 1) * 100)
    return round(min(margins), 6)
