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

from model.loop import BANDS, check_params, read_json  # noqa: E402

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


# ---- Held bench range ends ---------------------------------------------------------

END_BANDS = (0, BANDS - 1)
HELD_LINE = re.compile(
    r"^held_b(?P<band>\d)_(?P<pulse>up|dn)_end: (?:UP|DN) from vctrl (?P<start>\S+) V, (?P<state>\w+), "
    r"count (?P<count>\d+) over .*?, ring (?P<ghz>\S+) GHz, swing .*?, vctrl (?P<vctrl>\S+) V, vbp ", re.M)


def held_ends(path):
    """Ring frequency and vctrl of bands 0 and 7 held at both ends of the pump's
    range, from a held bench log: {(band, pulse): {"f_hz", "vctrl_v", "state"}}."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    text = path.read_text()
    ends = {}
    for match in HELD_LINE.finditer(text):
        try:
            ghz, vctrl = float(match["ghz"]), float(match["vctrl"])
        except ValueError:
            raise ValueError(f"{path}: unread figures in {match.group(0)!r}") from None
        if not ghz >= 0 or not 0 <= vctrl < 2:
            raise ValueError(f"{path}: figures out of range in {match.group(0)!r}")
        ends[(int(match["band"]), match["pulse"])] = {"f_hz": ghz * 1e9, "vctrl_v": vctrl, "state": match["state"]}
    missing = [f"held_b{band}_{pulse}_end" for band in END_BANDS for pulse in ("up", "dn") if (band, pulse) not in ends]
    if missing:
        raise ValueError(f"{path}: no line for {', '.join(missing)}")
    if not re.search(r"(?m)^cpu: total \S+ s$", text):
        raise ValueError(f"{path}: the held bench did not finish")
    return ends


# ---- Clamped curves -----------------------------------------------------------------

def end_frequencies(curves, first, last, index):
    """Range-end frequency of every band from those of bands 0 and 7. The bias is
    the same in every band at a range end, so each band is placed between the
    two in proportion to where its frequency at the window end (index 0 or -1
    of its curve) lies between theirs."""
    low, high = curves["0"]["f_hz"][index], curves[str(BANDS - 1)]["f_hz"][index]
    if low == high:
        raise ValueError("bands 0 and 7 run at the same frequency at the window end")
    return [first + (last - first) * (curves[str(band)]["f_hz"][index] - low) / (high - low)
            for band in range(BANDS)]


def clamp_curves(params, ends):
    """Copy of params whose band curves end at the held bench's range ends.

    Each curve gains a point at the vctrl of each held range end with the
    frequency found there, and vctrl_min_v and vctrl_max_v move to those
    points, so the plant never reads a curve beyond what a ring ran at. A
    range-end frequency on the wrong side of the window's own end is held at
    the window's end, which keeps each curve monotone."""
    clamped = json.loads(json.dumps(params))
    curves = clamped["bands"]
    bottom = sum(ends[(band, "up")]["vctrl_v"] for band in END_BANDS) / len(END_BANDS)
    top = sum(ends[(band, "dn")]["vctrl_v"] for band in END_BANDS) / len(END_BANDS)
    fast = end_frequencies(curves, ends[(0, "up")]["f_hz"], ends[(BANDS - 1, "up")]["f_hz"], 0)
    slow = end_frequencies(curves, ends[(0, "dn")]["f_hz"], ends[(BANDS - 1, "dn")]["f_hz"], -1)
    for band in range(BANDS):
        curve = curves[str(band)]
        if not bottom < curve["vctrl_v"][0] < curve["vctrl_v"][-1] < top:
            raise ValueError(f"band {band}: window {curve['vctrl_v'][0]} to {curve['vctrl_v'][-1]} V "
                             f"does not lie inside the held range {bottom:.4f} to {top:.4f} V")
        curve["vctrl_v"] = [bottom] + curve["vctrl_v"] + [top]
        curve["f_hz"] = ([max(fast[band], curve["f_hz"][0])] + curve["f_hz"]
                         + [min(max(slow[band], 0.0), curve["f_hz"][-1])])
    clamped["vctrl_min_v"] = bottom
    clamped["vctrl_max_v"] = top
    return check_params(clamped)


# ---- Plant file ------------------------------------------------------------------------

def plant(corner, run_dir, commit, cells, date, dirty=False, root=ROOT):
    """Plant parameters of one corner from the runs of make plant in run_dir."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}")
    run_dir = Path(run_dir)
    params = check_params(read_json(run_dir / "model" / "PARAMS.json"))
    if params["corner"] != corner:
        raise ValueError(f"{run_dir / 'model'}: the model bench ran at {params['corner']}, not {corner}")
    origin = params["generated_by"]
    if f"commit {commit}" not in origin or ("local changes" in origin and not dirty):
        raise ValueError(f"{run_dir / 'model'}: PARAMS.json comes from {origin!r}, not commit {commit}")
    if cells_digest(root) != cells:
        raise ValueError("the cells differ from those the benches ran on")
    ends = held_ends(run_dir / "held" / "held_bench.log")
    clamped = clamp_curves(params, ends)

    folder = run_dir.resolve().relative_to(Path(root).resolve()).as_posix() if run_dir.resolve().is_relative_to(
        Path(root).resolve()) else run_dir.name
    clamped["generated_by"] = (
        f"make plant CORNER={corner} (scripts/plant.tcl and model/plant_file.py) at commit {commit}"
        f"{' with local changes to spice' if dirty else ''}, {date}: PARAMS.json of the model bench in "
        f"{folder}/model and the range ends of the held bench in {folder}/held, every band's curve clamped "
        f"at the held range ends; generated, not edited by hand")
    clamped["runs"] = {
        "model": f"{folder}/model, {origin}",
        "held": f"{folder}/held, bench/held.tcl, corner {corner}, commit {commit}, {date}",
    }
    clamped["held_range_ends"] = {f"b{band}_{pulse}": {"ghz": round(ends[(band, pulse)]["f_hz"] / 1e9, 4),
                                                        "vctrl_v": ends[(band, pulse)]["vctrl_v"],
                                                        "state": ends[(band, pulse)]["state"]}
                                  for band in END_BANDS for pulse in ("up", "dn")}
    clamped["cells"] = {"digest": cells, "files": cell_files(root)}
    return clamped


def stale(path, root=ROOT):
    """Reasons why a plant file no longer matches the cells, empty when it does."""
    params = read_json(path)
    recorded = params.get("cells")
    if not isinstance(recorded, dict) or not isinstance(recorded.get("digest"), str) \
            or not isinstance(recorded.get("files"), list):
        return [f"{path}: no record of the cells it was made from"]
    reasons = []
    present = cell_files(root)
    if sorted(recorded["files"]) != present:
        reasons.append(f"{path}: cells added or removed since the plant was written "
                       f"({sorted(set(present) ^ set(recorded['files']))})")
    elif cells_digest(root, present) != recorded["digest"]:
        reasons.append(f"{path}: the cells changed since the plant was written; run make plant "
                       f"CORNER={params.get('corner')}")
    return reasons


def _json(params):
    """JSON with one line for each list of numbers."""
    text = json.dumps(params, indent=1)
    return re.sub(r"\[\s+([^\[\]{}]*?)\s+\]", lambda match: "[" + " ".join(match.group(1).split()) + "]", text)


# ---- Command line --------------------------------------------------------------------

USAGE = ("usage: plant_file.py digest\n"
         "       plant_file.py write CORNER RUN_DIR OUT.json --commit HASH --cells DIGEST --date TEXT [--dirty]\n"
         "       plant_file.py stale PLANT.json ...")


def main(arguments):
    if arguments == ["digest"]:
        print(cells_digest())
        return 0
    if len(arguments) >= 2 and arguments[0] == "stale":
        reasons = [reason for path in arguments[1:] for reason in stale(path)]
        for reason in reasons:
            print(reason, file=sys.stderr)
        return 1 if reasons else 0
    if len(arguments) in (10, 11) and arguments[0] == "write":
        corner, run_dir, out = arguments[1:4]
        options = dict(zip(arguments[4:10:2], arguments[5:10:2]))
        dirty = arguments[10:] == ["--dirty"]
        if set(options) == {"--commit", "--cells", "--date"} and (len(arguments) == 10 or dirty):
            try:
                params = plant(corner, run_dir, options["--commit"], options["--cells"], options["--date"], dirty)
            except ValueError as problem:
                print(f"plant_file.py: {problem}", file=sys.stderr)
                return 1
            Path(out).write_text(_json(params) + "\n")
            ends = params["held_range_ends"]
            print(f"{out}: corner {corner}, band 0 at {ends['b0_up']['ghz']} GHz from vctrl "
                  f"{params['vctrl_min_v']:.4f} V, band 7 at {ends['b7_dn']['ghz']} GHz to vctrl "
                  f"{params['vctrl_max_v']:.4f} V, lock band {params['lock_band']}")
            return 0
    print(USAGE, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
