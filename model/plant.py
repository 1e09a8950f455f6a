# ----------------------------------------------------------------------------
# plant.py  per-cycle PLL plant for the control logic
# ----------------------------------------------------------------------------

import csv
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.loop import BANDS, CycleLoop, check_params, read_params


# ---- Plant -----------------------------------------------------------------

class Plant:
    """The analog loop as the control logic sees it, one reference period a step.

    Every node starts at zero with the bias off. While pd is high the bias
    and the ring are off; the ring starts startup_s after pd falls. While
    hold is high vctrl relaxes to preset_v through tap_ohm on C1. While
    pfd_en is high the detector and pumps act as in model.loop.CycleLoop.
    """

    def __init__(self, params):
        self.loop = CycleLoop(params)
        self.period = self.loop.period
        self.powered = False
        self.previous_edge = None
        self.first_edge = None
        self.cycle = 0

    @classmethod
    def from_json(cls, path):
        return cls(read_params(path))

    def step(self, pd, hold, pfd_en, band):
        """Advance one reference period; feedback rising edges in seconds from its reference edge."""
        for name, level in (("pd", pd), ("hold", hold), ("pfd_en", pfd_en)):
            if level not in (0, 1):
                raise ValueError(f"{name} must be 0 or 1, got {level!r}")
        loop = self.loop
        loop.set_band(band)
        loop.hold = bool(hold)
        loop.set_detector(pfd_en and not pd)

        # bias start-up
        if pd:
            self.powered = False
            loop.set_bias(False)
            loop.ring_on = False
            loop.ring_start_at = None
        elif not self.powered:
            self.powered = True
            loop.ring_start_at = self.cycle * self.period + self.params["startup_s"]
        if loop.ring_on:
            loop.set_bias(True)

        # Both ends are computed as the loop computes its reference edges, so
        # the edge that opens the next period stays with the next call.
        start = self.cycle * self.period
        stop = (self.cycle + 1) * self.period
        edges = self._advance(start, stop)
        self.cycle += 1
        return [edge - start for edge in edges]

    def _advance(self, start, stop):
        loop = self.loop
        edges = []
        # The pumps take their bias with the ring, so the bias switches on at
        # the start-up time inside the period.
        if not loop.pumps_on and loop.ring_start_at is not None and loop.ring_start_at < stop:
            edges += loop.advance(max(loop.ring_start_at, start))
            loop.set_bias(True)
        edges += loop.advance(stop)

        # nearest feedback edge to this period's reference edge
        candidates = [edge for edge in ([self.previous_edge] + edges[:1]) if edge is not None]
        nearest = min(candidates, key=lambda edge: abs(edge - start), default=None)
        if nearest is not None and abs(nearest - start) < self.period / 2:
            self.first_edge = nearest - start
        else:
            self.first_edge = None
        if edges:
            self.previous_edge = edges[-1]
        return edges

    def inject_slip(self, cycles):
        """Shift the divider output by whole feedback cycles (positive: later, so edges are lost)."""
        self.loop.slip(cycles)

    @property
    def params(self):
        return self.loop.params

    @property
    def vctrl(self):
        return self.loop.vctrl

    @property
    def frequency_hz(self):
        return float(self.loop.ring_frequency())

    @property
    def phase_error_s(self):
        """Feedback minus reference edge time at the last reference edge, NaN without a feedback edge near it."""
        return math.nan if self.first_edge is None else self.first_edge


# ---- Parameter files from a ring bench run ----------------------------------

CORNERS = {
    "tt": {"vdd": 0.70,  "rfac": 1.0, "cfac": 1.0},
    "ss": {"vdd": 0.665, "rfac": 1.2, "cfac": 1.2},
    "ff": {"vdd": 0.735, "rfac": 0.8, "cfac": 0.8},
}
TOP_MARGIN = 0.05


def _spice_value(text, pattern, path):
    match = re.search(pattern, text, re.IGNORECASE | re.MULTILINE)
    if match is None:
        raise ValueError(f"{path}: no match for {pattern}")
    number, unit = match.group(1), match.group(2) or ""
    units = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    if unit.lower() not in units:
        raise ValueError(f"{path}: unknown unit {unit!r}")
    return float(number) * units[unit.lower()]


def netlist_values(root, commit=None):
    """C1, C2, pump fins and the preset divider, read from the cells the loop uses,
    in the working tree or at a commit of the project."""
    texts = {}
    for name in ("loop_filter", "pump_filter", "vctrl_preset"):
        path = Path("spice") / f"{name}.sp"
        if commit is None:
            if not (Path(root) / path).is_file():
                raise ValueError(f"{path}: no such file")
            texts[name] = (path, (Path(root) / path).read_text())
            continue
        shown = subprocess.run(["git", "-C", str(root), "show", f"{commit}:{path.as_posix()}"],
                               capture_output=True, text=True)
        if shown.returncode != 0:
            raise ValueError(f"{commit}:{path}: {shown.stderr.strip()}")
        texts[name] = (f"{commit}:{path}", shown.stdout)
    path, text = texts["loop_filter"]
    c1 = _spice_value(text, r"^C1\s+\S+\s+\S+\s+\{([\d.]+)([fpnu]?)\*cfac\}", path)
    c2 = _spice_value(text, r"^C2\s+\S+\s+\S+\s+\{([\d.]+)([fpnu]?)\*cfac\}", path)
    path, text = texts["pump_filter"]
    fins_i = _spice_value(text, r"^xpump_i\s.*charge_pump\s+fins=(\d+)()\s*$", path)
    fins_p = _spice_value(text, r"^xpump_p\s.*charge_pump\s+fins=(\d+)()\s*$", path)
    path, text = texts["vctrl_preset"]
    top = _spice_value(text, r"^Rtop\s+\S+\s+\S+\s+\{([\d.]+)([kmu]?)\*rfac\}", path)
    bottom = _spice_value(text, r"^Rbottom\s+\S+\s+\S+\s+\{([\d.]+)([kmu]?)\*rfac\}", path)
    return {"c1": c1, "c2": c2, "pump_ratio": fins_p / fins_i,
            "preset_share": bottom / (top + bottom), "tap_ohm": top * bottom / (top + bottom)}


def ring_run(directory):
    """Tuning curves, pump currents and figures of one ring bench run folder."""
    directory = Path(directory)
    for name in ("tuning.csv", "dc.csv", "ring_bench.log"):
        if not (directory / name).is_file():
            raise ValueError(f"{directory / name}: no such file")

    bands = {}
    with (directory / "tuning.csv").open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or any(column not in rows[0] for column in ("band", "vctrl", "f_ghz", "in_window")):
        raise ValueError(f"{directory / 'tuning.csv'}: missing columns or rows")
    for row in rows:
        if int(row["in_window"]) != 1:
            continue
        curve = bands.setdefault(str(int(row["band"])), {"vctrl_v": [], "f_hz": []})
        curve["vctrl_v"].append(float(row["vctrl"]))
        curve["f_hz"].append(float(row["f_ghz"]) * 1e9)
    for band in range(BANDS):
        if len(bands.get(str(band), {"vctrl_v": []})["vctrl_v"]) < 2:
            raise ValueError(f"{directory / 'tuning.csv'}: band {band} has fewer than two points in its window")

    with (directory / "dc.csv").open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    pump = {"vctrl_v": [float(row["vctrl"]) for row in rows],
            "up_a": [abs(float(row["i_up"])) for row in rows],
            "dn_a": [abs(float(row["i_down"])) for row in rows]}

    log = (directory / "ring_bench.log").read_text()
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", log))
    needed = [f"kp_b{band}_ghz_per_v" for band in range(BANDS)] + ["gmb_us", "lock_band", "lock_vctrl_v"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise ValueError(f"{directory / 'ring_bench.log'}: no figure {', '.join(missing)}")
    floor = re.search(r"(?m)^fastest condition: vctrl (\S+) V", log)
    if floor is None:
        raise ValueError(f"{directory / 'ring_bench.log'}: no vctrl of the fastest condition")
    corner = re.search(r"(?m)^ring bench, corner (\w+),", log)
    return {"bands": bands, "pump": pump, "figures": {k: float(v) for k, v in figures.items() if _number(v)},
            "floor_v": float(floor.group(1)), "corner": corner.group(1) if corner else None}


def _number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def make_params(corner, directory, root, detector_delay_s, startup_s, source, commit=None, reset_pulse_s=None):
    """Plant parameters of one corner from a ring bench run folder and the loop's cells."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}")
    run = ring_run(directory)
    if run["corner"] is not None and run["corner"] != corner:
        raise ValueError(f"{directory}: the ring bench ran at {run['corner']}, not {corner}")
    values = netlist_values(root, commit)
    vdd, rfac, cfac = (CORNERS[corner][key] for key in ("vdd", "rfac", "cfac"))
    figures = run["figures"]

    lock_vctrl = figures["lock_vctrl_v"]
    up = float(np.interp(lock_vctrl, run["pump"]["vctrl_v"], run["pump"]["up_a"]))
    down = float(np.interp(lock_vctrl, run["pump"]["vctrl_v"], run["pump"]["dn_a"]))
    icp1 = 0.5 * (up + down)
    params = {
        "corner":           corner,
        "generated_by":     source,
        "f_ref_hz":         250e6,
        "n_div":            16,
        "lock_band":        int(figures["lock_band"]),
        "lock_vctrl_v":     lock_vctrl,
        "bands":            run["bands"],
        "kp_hz_per_v":      {str(b): figures[f"kp_b{b}_ghz_per_v"] * 1e9 for b in range(BANDS)},
        "icp1_a":           icp1,
        "icp2_a":           icp1 * values["pump_ratio"],
        "icp1_curve":       run["pump"],
        "gmb_s":            figures["gmb_us"] * 1e-6,
        "c1_f":             values["c1"] * cfac,
        "c2_f":             values["c2"] * cfac,
        "detector_delay_s": detector_delay_s,
        **({} if reset_pulse_s is None else {"reset_pulse_s": reset_pulse_s}),
        "preset_v":         vdd * values["preset_share"],
        "tap_ohm":          values["tap_ohm"] * rfac,
        "startup_s":        startup_s,
        "vctrl_min_v":      run["floor_v"],
        "vctrl_max_v":      vdd - TOP_MARGIN,
        "frequency_scale":  1.0,
    }
    check_params(params)
    return params


def _json(params):
    """JSON with one line for each list of numbers."""
    text = json.dumps(_rounded(params), indent=1)
    return re.sub(r"\[\s+([^\[\]{}]*?)\s+\]", lambda match: "[" + " ".join(match.group(1).split()) + "]", text)


def _rounded(value):
    if isinstance(value, float):
        return float(f"{value:.6g}")
    if isinstance(value, list):
        return [_rounded(item) for item in value]
    if isinstance(value, dict):
        return {key: _rounded(item) for key, item in value.items()}
    return value


# ---- Command line ----------------------------------------------------------

USAGE = ("usage: plant.py params CORNER RING_RUN_DIR OUT.json --delay SECONDS --startup SECONDS"
         " --source TEXT [--pulse SECONDS] [--commit REV]")


def main(arguments):
    if len(arguments) < 10 or arguments[0] != "params":
        raise SystemExit(USAGE)
    corner, directory, out = arguments[1:4]
    options = dict(zip(arguments[4::2], arguments[5::2]))
    if len(arguments) % 2 or not ({"--delay", "--startup", "--source"} <= set(options)
                                  <= {"--delay", "--startup", "--source", "--pulse", "--commit"}):
        raise SystemExit(USAGE)
    root = Path(__file__).resolve().parent.parent
    command = " ".join(["python3 model/plant.py"] + [word for word in arguments if word != options["--source"]]
                       ).replace("--source", "").replace("  ", " ").strip()
    try:
        params = make_params(corner, directory, root, float(options["--delay"]), float(options["--startup"]),
                             f"{command}; {options['--source']}", options.get("--commit"),
                             float(options["--pulse"]) if "--pulse" in options else None)
    except ValueError as problem:
        raise SystemExit(f"plant.py: {problem}") from None
    Path(out).write_text(_json(params) + "\n")
    print(f"{out}: corner {corner}, lock band {params['lock_band']}, vctrl {params['lock_vctrl_v']:.4f} V,"
          f" icp1 {params['icp1_a'] * 1e6:.3f} uA, icp2 {params['icp2_a'] * 1e6:.2f} uA")


if __name__ == "__main__":
    main(sys.argv[1:])
