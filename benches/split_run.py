"""ngspice run of a rewritten deck in one of signoff's run folders, for the design studies."""
import os
import shutil
import subprocess
from pathlib import Path


def run_split(run, deck, cells):
    """Write split.sp and cells_split.spice into run, simulate, and return ngspice's output and status."""
    (run / "cells_split.spice").write_text(cells)
    (run / "split.sp").write_text(deck)

    # the kit's OSDI models load from its .spiceinit, which must sit beside the deck
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(kit, run / ".spiceinit")
    environment = os.environ | {"PDK": "ihp-sg13g2"}
    result = subprocess.run(["ngspice", "-b", "split.sp"], cwd=run, capture_output=True, text=True, env=environment)
    (run / "split.log").write_text(result.stdout + result.stderr)
    return result.stdout, result.returncode
