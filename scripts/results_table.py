#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# results_table.py  README and datasheet results tables from signoff
# ----------------------------------------------------------------------------

import argparse
import csv
import datetime
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- results:begin -->"
END = "<!-- results:end -->"
SHEET_BEGIN = ".. results:begin"
SHEET_END = ".. results:end"
ROOT = Path(__file__).resolve().parent.parent

# ---- Run and source of each figure ---------------------------------------------
# Keyed by figure, or by the bench that prints it where all its figures share
# one run. A figure of a bench not listed here fails the datasheet table.

RUNS = {
    "ring":               ("ring bench, tuning points",                    "schematic"),
    "held":               ("held bench, held runs",                        "schematic"),
    "spacing":            ("spacing bench, 30 mismatch seeds",             "schematic"),
    "loop.settle_ns":     ("loop bench, settling run",                     "schematic, behavioural ring and divider"),
    "loop.spe_ps":        ("loop bench, settling run",                     "schematic, behavioural ring and divider"),
    "loop.spur_dbc":      ("loop bench, settling run",                     "schematic, behavioural ring and divider"),
    "loop.ratio":         ("loop bench, short run without a step",         "schematic"),
    "loop.power_mw":      ("loop bench, short run without a step",         "schematic"),
    "loop.model_err_pct": ("loop bench, short runs against the model",     "model against schematic"),
    "model":              ("model bench, per-cycle model",                 "model"),
    "model.lock_us":      ("model bench, pll_ctrl on the plant",           "model with logic"),
    "model.rj_ps":        ("model bench, ISF and .noise",                  "model, estimate"),
    "logic":              ("logic bench",                                  "logic simulation"),
    "cosim":              ("co-simulation bench, pll_ctrl in ngspice",     "model with logic"),
    "flow":               ("flow bench, OpenROAD",                         "routed logic"),
    "lanes":              ("lanes bench",                                  "schematic"),
    "ripple":             ("ripple bench, transistor loop",                "schematic"),
}


class Missing(Exception):
    """An input or a section of one is absent or unreadable."""


# ---- Inputs ----------------------------------------------------------------

def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise Missing(f"{path}: no signoff report")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise Missing(f"{path}: not JSON ({error})") from None
    for key in ("name", "verdict", "figures", "checks"):
        if key not in report:
            raise Missing(f"{path}: no '{key}' section")
    if not isinstance(report["checks"], dict) or not isinstance(report["figures"], dict):
        raise Missing(f"{path}: 'checks' and 'figures' must be tables")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise Missing(f"{path}: no 'checks.spec.items' section (was the spec check run?)")
    return report


def read_values(path):
    """{row: {corner: [values]}} from the spec check's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise Missing(f"{path}: no per-corner values of the spec check")
    values = {}
    with open(path, newline="") as stream:
        table = csv.DictReader(stream)
        if not {"row", "where", "value"} <= set(table.fieldnames or []):
            raise Missing(f"{path}: needs columns row, where and value")
        for number, line in enumerate(table, start=2):
            try:
                value = float(line["value"])
                corner = line["where"].split()[0]
            except (AttributeError, IndexError, TypeError, ValueError):
                raise Missing(f"{path}: line {number} is not row, where, value") from None
            values.setdefault(line["row"], {}).setdefault(corner, []).append(value)
    return values


def read_limits(path):
    path = Path(path)
    if not path.is_file():
        raise Missing(f"{path}: no limits file")
    with open(path, "rb") as stream:
        limits = tomllib.load(stream)
    if not limits.get("corner") or not limits.get("spec"):
        raise Missing(f"{path}: needs [[corner]] and [[spec]] entries")
    return [corner["name"] for corner in limits["corner"]], limits["spec"]


def read_pending(path):
    """Keys of signoff/pending, NAME:CHECK[:ITEM]; a missing file holds none."""
    path = Path(path)
    if not path.is_file():
        return []
    keys = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and not words[0].startswith("#"):
            keys.append(words[0])
    return keys


def current_commit():
    """Short hash of the project's checked-out commit."""
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise Missing(f"git: {error}") from None
    if done.returncode != 0 or not re.fullmatch(r"[0-9a-f]{4,40}", done.stdout.strip()):
        raise Missing(f"git rev-parse --short HEAD: {done.stderr.strip() or done.stdout.strip()}")
    return done.stdout.strip()


def project_path(path):
    """Path of a file in the project, or as given when relative; never an absolute path of the machine."""
    path = Path(path)
    try:
        return path.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        pass
    if path.is_absolute() or ".." in path.parts:
        raise Missing(f"{path}: the report lies outside the project")
    return path.as_posix()


# ---- Rows ------------------------------------------------------------------

def matches(pattern, name):
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


def is_pending(keys, config, row):
    for key in keys:
        name, check, item = (key.split(":", 2) + ["", ""])[:3]
        if matches(name, config) and check == "spec" and matches(item or "*", row):
            return True
    return False


def margin(spec, value):
    sides = [value - spec["min"]] if "min" in spec else []
    sides += [spec["max"] - value] if "max" in spec else []
    return min(sides, default=0.0)


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"= {low:g}{unit}" if low == high else f"{low:g} to {high:g}{unit}"
    if high is not None:
        return f"≤ {high:g}{unit}"
    if low is not None:
        return f"≥ {low:g}{unit}"
    return "none"


def status_of(spec, item, corners_values, pending):
    if spec.get("stretch"):
        numbers = [value for values in corners_values.values() for value in values]
        if not numbers:
            return "not run (stretch)"
        return ("met" if min(margin(spec, value) for value in numbers) >= 0 else "unmet") + " (stretch)"
    if item is not None and item["status"] == "pass":
        return "met"
    if pending or (item is not None and "pending" in item):
        return "pending"
    if item is None:
        return "not run"
    return "unmet (out of reach)" if item.get("may_stand") else "unmet"


def run_of(spec):
    """(run, source) of a row, from the figure or the bench that prints it."""
    figure = spec.get("figure", "")
    bench = figure.split(".")[0]
    if figure in RUNS:
        return RUNS[figure]
    if bench in RUNS:
        return RUNS[bench]
    raise Missing(f"row {spec.get('name')}: no run or source known for figure '{figure}'")


def rows_of(report, values, corners, specs, pending_keys):
    """One list of cells a row: name, description, a figure a corner, limit and status."""
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    rows = []
    for spec in specs:
        name = spec["name"]
        found = values.get(name, {})

        # the worst corner value must be the one the report holds
        numbers = [value for values_at in found.values() for value in values_at]
        figure = report["figures"].get(f"spec.{name}")
        if numbers and figure is not None:
            worst = min(numbers, key=lambda value: margin(spec, value))
            if not math.isclose(worst, figure, rel_tol=1e-9, abs_tol=1e-12):
                raise Missing(f"values.csv gives {worst:g} for {name}, the report {figure:g}: not the same run")

        cells = []
        for corner in corners:
            if spec.get("corners") and corner not in spec["corners"]:
                cells.append("—")
            elif corner in found:
                cells.append(f"{min(found[corner], key=lambda value: margin(spec, value)):.4g}")
            else:
                cells.append("no figure")
        status = status_of(spec, items.get(name), found, is_pending(pending_keys, report["name"], name))
        rows.append([name, spec.get("about", "") or name, *cells, limit_text(spec), status])
    return rows


def run_line(report, report_path, commit):
    stamp = datetime.datetime.fromtimestamp(Path(report_path).stat().st_mtime, datetime.timezone.utc)
    return (f"Signoff run of {report['name']} at commit {commit} on {stamp:%Y-%m-%d %H:%M} UTC, verdict"
            f" {report['verdict']}. This table is generated by scripts/results_table.py from"
            f" {project_path(report_path)}.")


LEGEND = ("A dash marks a corner that the row does not cover. \"no figure\" marks a corner for which"
          " the signoff run recorded no value, because the row's bench is not built or the row gave no"
          " value at another corner, which leaves it without figures at every corner.")


def table(report, values, corners, specs, pending_keys, report_path, commit):
    lines = [
        run_line(report, report_path, commit),
        "",
        "| Row | Description | " + " | ".join(corners) + " | Limit | Status |",
        "|---|---|" + "---|" * len(corners) + "---|---|",
    ]
    for cells in rows_of(report, values, corners, specs, pending_keys):
        lines.append("| " + " | ".join(cell.replace("|", "\\|") for cell in cells) + " |")
    lines += ["", LEGEND]
    return "\n".join(lines)


def rst_cell(text):
    """A list-table cell; a leading mark that RST reads as a list is escaped."""
    text = " ".join(str(text).split()) or "none"
    if re.match(r"[-*+•‣⁃](\s|$)", text):
        text = "\\" + text
    return text


def sheet_table(report, values, corners, specs, pending_keys, report_path, commit):
    rows = rows_of(report, values, corners, specs, pending_keys)
    header = ["Row", "Description", *corners, "Limit", "Status", "Run", "Source"]
    widths = [10, 24, *[6] * len(corners), 9, 8, 14, 11]
    # blank lines keep the table out of the marker comments
    lines = [
        "",
        run_line(report, report_path, commit) + " The run column names the bench that printed each figure and"
        " its run within the bench, and the source column says whether the figure comes from the model, the"
        " schematic, a logic simulation or the routed logic.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: " + " ".join(str(width) for width in widths),
        "",
    ]
    specs_by_name = {spec["name"]: spec for spec in specs}
    for cells in [header] + [row + list(run_of(specs_by_name[row[0]])) for row in rows]:
        lines.append(f"   * - {rst_cell(cells[0])}")
        lines += [f"     - {rst_cell(cell)}" for cell in cells[1:]]
    lines += ["", LEGEND, ""]
    return "\n".join(lines)


# ---- README and datasheet ------------------------------------------------------

def replace_block(document, text, begin=BEGIN, end=END):
    """The document's text with the block between its marker lines replaced; nothing is written."""
    document = Path(document)
    if not document.is_file():
        raise Missing(f"{document}: no such document")
    content = document.read_text()
    lines = content.split("\n")
    if (content.count(begin) != 1 or content.count(end) != 1 or lines.count(begin) != 1
            or lines.count(end) != 1 or lines.index(begin) > lines.index(end)):
        raise Missing(f"{document}: needs one line {begin} followed by one line {end}")
    return "\n".join(lines[:lines.index(begin) + 1] + text.split("\n") + lines[lines.index(end):])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the README and datasheet results tables from a signoff report.")
    parser.add_argument("report", nargs="?", default="build/signoff/pll/report.json")
    parser.add_argument("readme", nargs="?", default="README.md")
    parser.add_argument("--values", help="per-corner values (default: spec/values.csv beside the report)")
    parser.add_argument("--limits", default="signoff/pll.limits.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--commit", help="commit of the signoff run (default: git rev-parse --short HEAD)")
    parser.add_argument("--datasheet", help="datasheet whose table between its own markers is rewritten too")
    args = parser.parse_args(argv)

    try:
        report = read_report(args.report)
        values = read_values(args.values or Path(args.report).parent / "spec" / "values.csv")
        corners, specs = read_limits(args.limits)
        commit = args.commit or current_commit()
        if not re.fullmatch(r"[0-9a-f]{4,40}", commit):
            raise Missing(f"--commit {commit}: not a commit hash")
        pending = read_pending(args.pending)
        documents = {args.readme: replace_block(
            args.readme, table(report, values, corners, specs, pending, args.report, commit))}
        if args.datasheet:
            documents[args.datasheet] = replace_block(
                args.datasheet, sheet_table(report, values, corners, specs, pending, args.report, commit),
                SHEET_BEGIN, SHEET_END)

        # both documents are written only once both tables are made
        for path, text in documents.items():
            Path(path).write_text(text)
    except (Missing, OSError, tomllib.TOMLDecodeError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
