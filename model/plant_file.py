# ----------------------------------------------------------------------------
# plant_file.py  logic plant from the model and held benches
# ----------------------------------------------------------------------------

import hashlib
import json
import re
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.loop import BANDS, TuningCurve, check_params, read_json  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")


# ---- Cells ---------------------------------------------------------------------

def cell_files(root=ROOT):
    """The cells behind the plant: every netlist of spice/, which scripts/netlist.tcl
    puts into the deck of every bench."""
    files = sorted(path.relative_to(root).as_posix() for path in (Path(root) / "spice").glob("*.sp"))
    if not files:
        raise ValueError(f"no cells under {Path(root) / 'spice'}")
    return files


def cells_digest(root=ROOT, files=None):
    """SHA-256 over the lines 'HASH  PATH' of the cells, in path order, as sha256sum writes them."""
    files = cell_files(root) if files is None else sorted(files)
    lines = []
    for name in files:
        path = Path(root) / name
        if not path.is_file():
            raise ValueError(f"{name}: no such cell file")
        lines.append(f"{hashlib.sha256(path.read_bytes()).hexdigest()}  {name}\n")
    return hashlib.sha256("".join(lines).encode()).hexdigest()


# ---- Command line --------------------------------------------------------------------

USAGE = "usage: plant_file.py digest"


def main(arguments):
    if arguments == ["digest"]:
        print(cells_digest())
        return 0
    print(USAGE, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
