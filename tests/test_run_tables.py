# ----------------------------------------------------------------------------
# test_run_tables.py  crossings and wire-load tables from hand-made runs
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CROSSINGS = ROOT / "scripts" / "crossings_table.py"
WIRE = ROOT / "scripts" / "wire_table.py"
STAMP = 1_797_000_000  # 2026-12-11 14:40 UTC


def run(script, *arguments, folder=ROOT):
    return subprocess.run([sys.executable, str(script), *map(str, arguments)], cwd=folder,
                          capture_output=True, text=True)


def cells(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("| ") and not line.startswith("| Bench |") and not line.startswith("| Row |"):
            row = [cell.strip() for cell in line.strip("|").split("|")]
            found[tuple(row[:2])] = row[2:]
    return found


# ---- Crossings -------------------------------------------------------------

def crossings(cases, folder="runs_crossings", points="ss_cold ff_hot"):
    return run(CROSSINGS, cases / folder, "--benches", "ring model", "--points", points,
               "--limits", cases / "runs_limits.toml")


def test_crossings_known_table(cases):
    done = crossings(cases)
    assert done.returncode == 0, done.stderr
    table = cells(done.stdout)

    # a max row, a min row and an equality row, each unmet at one point
    assert table["ring", "fmin_ghz (ring_low)"] == ["1.5", "3.5 (unmet)", "≤ 3.2 GHz"]
    assert table["ring", "fmax_ghz (ring_high)"] == ["4.6 (unmet)", "12.2", "≥ 4.8 GHz"]
    assert table["ring", "div_ratio_fast (divider_fastest)"] == ["16", "15 (unmet)", "= 16"]
    assert table["model", "zeta_min (damping)"] == ["0.65 (unmet)", "failed", "≥ 0.7"]
    assert table["model", "window_low_v"] == ["0.37", "0.36", "—"]
    assert table["model", "lock_band"] == ["no figure", "failed", "—"]

    # corner-bound and stretch rows stay out of the crossings
    assert not any("jitter" in key[1] or "spur" in key[1] for key in table)

    # the failed run is listed with its reason, not the runner's line
    assert table["model", "ff_hot"][2:] == ["1", "124", "model bench: preset 0.4500 V lies outside the window"
                                           " 0.3600 to 0.4200 V"]
    assert table["ring", "ss_cold"][:2] == ["1a2b3c4", "2026-12-21 10:01 UTC"]
    assert "Failed runs: model at ff_hot." in done.stdout
    assert "Rows unmet: ring_low at ff_hot, ring_high at ss_cold, divider_fastest at ff_hot, damping at ss_cold." \
        in done.stdout
    assert "run records in tests/cases/runs_crossings" in done.stdout


def test_crossings_missing_run_fails(cases):
    done = crossings(cases, points="ss_cold ss_rc")
    assert done.returncode == 1
    assert "ring_ss_rc.run: no run record" in done.stderr


def test_crossings_missing_output_fails(cases, tmp_path):
    shutil.copytree(cases / "runs_crossings", tmp_path / "runs")
    (tmp_path / "runs" / "ring_ff_hot.out").unlink()
    done = run(CROSSINGS, tmp_path / "runs", "--benches", "ring", "--points", "ff_hot",
               "--limits", cases / "runs_limits.toml")
    assert done.returncode == 1
    assert "ring_ff_hot.out: no bench output" in done.stderr


@pytest.mark.parametrize("point, message", [
    ("ss_cold", "line 2 is not 'name = value'"),
    ("ff_hot", "exit or cpu_s is not a number"),
    ("ss_rc", "fmax_ghz = fast is not a number"),
])
def test_crossings_garbled_fails(cases, point, message):
    done = run(CROSSINGS, cases / "runs_garbled", "--benches", "ring", "--points", point,
               "--limits", cases / "runs_limits.toml")
    assert done.returncode == 1
    assert message in done.stderr


def test_crossings_missing_limits_fails(cases):
    done = run(CROSSINGS, cases / "runs_crossings", "--benches", "ring", "--points", "ss_cold",
               "--limits", cases / "no_such_limits.toml")
    assert done.returncode == 1
    assert "no limits file" in done.stderr


# ---- Wire loads --------------------------------------------------------------

def wire(cases, *source, folder=ROOT):
    return run(WIRE, "--wire2", cases / "runs_wire2", *source, "--benches", "ring model", "--corners", "tt ss",
               "--limits", cases / "runs_limits.toml", folder=folder)


def test_wire_table_from_runs(cases):
    done = wire(cases, "--wire1", cases / "runs_wire1")
    assert done.returncode == 0, done.stderr
    table = cells(done.stdout)

    # figure, margin, figure, margin, change, limit
    assert table["ring_low", "tt"] == ["1.3", "1.9", "1.2", "2", "0.1", "≤ 3.2 GHz"]
    assert table["ring_high", "ss"] == ["4.95", "0.15", "4.75", "-0.05", "-0.2", "≥ 4.8 GHz"]
    assert table["divider_fastest", "ss"] == ["16", "0", "16", "0", "0", "= 16"]
    assert table["jitter", "tt"] == ["9.7", "-5.7", "10.1", "-6.1", "-0.4", "≤ 4 ps"]
    assert ("jitter", "ss") not in table
    assert table["damping", "ss"] == ["1.83", "1.13", "failed", "failed", "—", "≥ 0.7"]
    assert not any(key[0] == "spur_stretch" for key in table)
    assert "Wire 1 from bench runs in tests/cases/runs_wire1 at commit 5e6f7a8" in done.stdout
    assert "Wire 2 from bench runs in tests/cases/runs_wire2" in done.stdout


def test_wire_table_from_report_takes_worst_in_either_order(cases, tmp_path):
    shutil.copytree(cases / "runs_report", tmp_path / "pll")
    os.utime(tmp_path / "pll" / "report.json", (STAMP, STAMP))
    done = wire(cases, "--report", "pll/report.json", "--commit", "9abcdef", folder=tmp_path)
    assert done.returncode == 0, done.stderr
    table = cells(done.stdout)

    # values.csv lists each pair in both orders
    assert table["ring_low", "tt"][:2] == ["3", "0.2"]
    assert table["ring_low", "ss"][:2] == ["3.1", "0.1"]
    assert table["ring_high", "tt"][:2] == ["5", "0.2"]
    assert table["ring_high", "ss"][:2] == ["4.85", "0.05"]
    assert table["divider_fastest", "tt"][:2] == ["15", "-1"]
    assert table["divider_fastest", "ss"][:2] == ["15", "-1"]
    assert table["ring_high", "ss"][4] == "-0.1"
    assert "of 2026-12-11 14:40 UTC at commit 9abcdef, verdict OPEN" in done.stdout


def test_wire_table_missing_wire2_run_fails(cases, tmp_path):
    shutil.copytree(cases / "runs_wire2", tmp_path / "wire2")
    (tmp_path / "wire2" / "ring_tt.run").unlink()
    done = run(WIRE, "--wire2", tmp_path / "wire2", "--wire1", cases / "runs_wire1", "--benches", "ring",
               "--corners", "tt", "--limits", cases / "runs_limits.toml")
    assert done.returncode == 1
    assert "ring_tt.run: no run record" in done.stderr


def test_wire_table_missing_report_fails(cases):
    done = wire(cases, "--report", cases / "no_report.json", "--commit", "9abcdef")
    assert done.returncode == 1
    assert "no signoff report" in done.stderr


def test_wire_table_report_needs_commit(cases):
    done = wire(cases, "--report", cases / "runs_report" / "report.json")
    assert done.returncode == 1
    assert "--report needs --commit" in done.stderr


def test_wire_table_garbled_output_fails(cases):
    done = run(WIRE, "--wire2", cases / "runs_garbled", "--wire1", cases / "runs_garbled", "--benches", "ring",
               "--corners", "ss_cold", "--limits", cases / "runs_limits.toml")
    assert done.returncode == 1
    assert "line 2 is not 'name = value'" in done.stderr


# ---- Bench output ------------------------------------------------------------------

def test_loop_output_with_its_run_line_is_read(tmp_path):
    sys.path.insert(0, str(ROOT / "scripts"))
    import run_records
    path = tmp_path / "loop_tt.out"
    path.write_text("settle_ns = 233.7\nspur_dbc = -60.32\n"
                    "figures by run: settle_ns spur_dbc from the settling run (settle.log)\n")
    assert run_records.read_figures(path) == {"settle_ns": "233.7", "spur_dbc": "-60.32"}
    path.write_text("settle_ns = 233.7\nfigures by run:\n")
    with pytest.raises(run_records.Missing, match="line 2"):
        run_records.read_figures(path)
    path.write_text("settle_ns = 233.7\nfigures of run: settle_ns\n")
    with pytest.raises(run_records.Missing, match="line 2"):
        run_records.read_figures(path)
