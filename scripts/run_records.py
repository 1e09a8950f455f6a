# ----------------------------------------------------------------------------
# run_records.py  bench run records of scripts/offcorner.tcl and locked rows
# ----------------------------------------------------------------------------

import math
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RECORD_KEYS = ("set", "bench", "point", "corner", "overrides", "command", "commit", "started", "exit", "cpu_s")


class Missing(Exception):
    """An input or a section of one is absent or unreadable."""


# ---- Run records -----------------------------------------------------------

def read_record(path):
    """Fields of a BENCH_POINT.run file; a missing file, key or garbled line fails."""
    path = Path(path)
    if not path.is_file():
        raise Missing(f"{path}: no run record")
    record = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = re.fullmatch(r"(\w+) = (.+)", line)
        if not match:
            raise Missing(f"{path}: line {number} is not 'key = value': {line!r}")
        record[match[1]] = match[2].strip()
    absent = [key for key in RECORD_KEYS if key not in record]
    if absent:
        raise Missing(f"{path}: no {', '.join(absent)}")
    try:
        record["exit"] = int(record["exit"])
        record["cpu_s"] = float(record["cpu_s"])
    except ValueError:
        raise Missing(f"{path}: exit or cpu_s is not a number") from None
    return record


def read_figures(path):
    """{name: text} of a bench's stdout, one 'name = value' a line; any other line fails.

    The loop bench also prints one line that names the run of each figure,
    "figures by run: ...", which is skipped.
    """
    path = Path(path)
    if not path.is_file():
        raise Missing(f"{path}: no bench output")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if re.fullmatch(r"figures by run: \S.*", line):
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if not match:
            raise Missing(f"{path}: line {number} is not 'name = value': {line!r}")
        figures[match[1]] = match[2]
    return figures


def numeric(figures, name, where):
    """Figure name as a finite number, or None when the bench did not print it."""
    if name not in figures:
        return None
    try:
        value = float(figures[name])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise Missing(f"{where}: {name} = {figures[name]} is not a number")
    return value


def failure_reason(path):
    """Last line of a failed bench's stderr that says why, or a plain note that it gave none."""
    path = Path(path)
    if not path.is_file():
        raise Missing(f"{path}: no stderr record")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    reasons = [line for line in lines if not line.startswith("bench ") or " failed: " not in line]
    chosen = reasons[-1] if reasons else (lines[-1] if lines else "no message")
    return chosen.replace("|", "\\|")


def read_run(folder, bench, point):
    """Record, figures and, for a failed run, the reason of folder/BENCH_POINT."""
    stem = Path(folder) / f"{bench}_{point}"
    record = read_record(stem.with_suffix(".run"))
    if record["bench"] != bench or record["point"] != point:
        raise Missing(f"{stem}.run records {record['bench']} at {record['point']}, not {bench} at {point}")
    figures = read_figures(stem.with_suffix(".out"))
    reason = failure_reason(stem.with_suffix(".err")) if record["exit"] != 0 else ""
    return {"record": record, "figures": figures, "reason": reason}


def project_path(path):
    """Path inside the project, or as given when relative; never an absolute path of the machine."""
    path = Path(path)
    try:
        return path.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        pass
    if path.is_absolute():
        raise Missing(f"{path}: lies outside the project")
    return path.as_posix()


# ---- Limits ----------------------------------------------------------------

def read_limits(path):
    """Corner names and [[spec]] rows of the locked limits."""
    path = Path(path)
    if not path.is_file():
        raise Missing(f"{path}: no limits file")
    try:
        with open(path, "rb") as stream:
            limits = tomllib.load(stream)
    except tomllib.TOMLDecodeError as error:
        raise Missing(f"{path}: {error}") from None
    if not limits.get("corner") or not limits.get("spec"):
        raise Missing(f"{path}: needs [[corner]] and [[spec]] entries")
    for spec in limits["spec"]:
        if "name" not in spec or not re.fullmatch(r"\w+\.\w+", spec.get("figure", "")):
            raise Missing(f"{path}: a [[spec]] entry lacks a name or a figure BENCH.NAME")
        if "min" not in spec and "max" not in spec:
            raise Missing(f"{path}: row {spec['name']} has no limit")
    return [corner["name"] for corner in limits["corner"]], limits["spec"]


def bench_rows(specs, bench):
    """Rows whose figure the bench prints, in the order of the limits file."""
    return [spec for spec in specs if spec["figure"].split(".")[0] == bench and not spec.get("stretch")]


def margin(spec, value):
    """Distance of value inside the row's limit, negative outside."""
    sides = [value - spec["min"]] if "min" in spec else []
    sides += [spec["max"] - value] if "max" in spec else []
    return min(sides)


def worst(spec, values):
    """The value of least margin."""
    if not values:
        raise Missing(f"row {spec['name']}: no values")
    return min(values, key=lambda value: margin(spec, value))


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"= {low:g}{unit}" if low == high else f"{low:g} to {high:g}{unit}"
    if high is not None:
        return f"≤ {high:g}{unit}"
    return f"≥ {low:g}{unit}"


def number(value):
    return f"{value:.4g}"
