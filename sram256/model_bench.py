"""Model bench: block runs, the fit, and the extracted column's own read access at one corner."""
import json
import os
import resource
import sys
from pathlib import Path

from sram256 import blocks, model

# margins are printed at nominal and at this many sigma of mismatch
SIGMA = 3.0


def figures(fitted, vdd, temp_c, column_ns):
    """(name, value) pairs printed by the bench, the agreement first."""
    access = fitted.access_ns(vdd, temp_c)
    yield "access_error_pct", abs(access - column_ns) / column_ns * 100
    yield "t_access_ns", access
    yield "t_access_column_ns", column_ns
    yield "t_access_3sigma_ns", fitted.access_ns(vdd, temp_c, SIGMA)
    for name, method in (("write1_margin_mv", fitted.write1_margin_mv),
                         ("write1_wordline_margin_mv", fitted.write1_wordline_margin_mv),
                         ("write0_margin_mv", fitted.write0_margin_mv)):
        yield name, method(vdd, temp_c)
        yield name.replace("_mv", "_3sigma_mv"), method(vdd, temp_c, SIGMA)
    # hold is specified at 1.08 V at every corner
    yield "hold_margin_mv", fitted.hold_margin_mv(1.08, temp_c)
    yield "hold_margin_3sigma_mv", fitted.hold_margin_mv(1.08, temp_c, SIGMA)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        settings = blocks.Settings(
            folder=folder,
            header=Path(os.environ["SIGNOFF_HEADER"]),
            netlist=Path(os.environ["SIGNOFF_NETLIST"]),
            vdd=float(os.environ["SIGNOFF_VDD"]),
            vddp=float(os.environ["SIGNOFF_VDDP"]),
            temp_c=float(os.environ["SIGNOFF_TEMP"]),
        )
    except (KeyError, ValueError) as error:
        print(f"model_bench: needs the signoff environment ({error})", file=sys.stderr)
        return 2

    try:
        measured = blocks.measure(settings)
        fitted = model.fit(measured)
        fitted.save(folder / "model.json")
        column = blocks.column_access(settings)
        (folder / "column_access.json").write_text(json.dumps(column, indent=1) + "\n")
        for name, value in figures(fitted, settings.vdd, settings.temp_c, column["t_access_ns"]):
            print(f"{name} = {value:.4g}", flush=True)
    except (blocks.BlockError, model.ModelError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    cpu = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    used = cpu.ru_utime + cpu.ru_stime + children.ru_utime + children.ru_stime
    print(f"model_bench: {used:.1f} s CPU", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
