# ----------------------------------------------------------------------------
# test_plant_file.py  tests of the plant generator and its cell record
# ----------------------------------------------------------------------------

import hashlib
import json
import shutil
import subprocess

import pytest

from model.loop import BANDS
from model.plant import Plant
from model.plant_file import (CORNERS, ROOT, cell_files, cells_digest, clamp_curves, end_frequencies,
                              held_ends, plant, stale)


def linear(cases):
    return json.loads((cases / "plant_linear.json").read_text())


def tree(tmp_path, cells):
    for name, text in cells.items():
        path = tmp_path / "spice" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return tmp_path


def ring_at(params, band, vctrl):
    """Ring frequency of the plant's curve in one band, proportional path at rest."""
    loop = Plant(params).loop
    loop.ring_on = True
    loop.set_band(band)
    return loop.ring_frequency(vctrl, 0.0)


# ---- Committed plants ------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_committed_plant_matches_the_cells(corner):
    path = ROOT / "tests" / "cases" / f"plant_cells_{corner}.json"
    assert stale(path) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_plant_names_its_generator_and_runs(corner):
    params = json.loads((ROOT / "tests" / "cases" / f"plant_cells_{corner}.json").read_text())
    assert params["generated_by"].startswith(f"make plant CORNER={corner} ")
    assert f"plant_{corner}/model" in params["runs"]["model"]
    assert f"plant_{corner}/held" in params["runs"]["held"]


# ---- Held range ends -------------------------------------------------------

def test_held_ends_read_each_end(cases):
    ends = held_ends(cases / "plant_held_ends.log")
    assert set(ends) == {(0, "up"), (0, "dn"), (7, "up"), (7, "dn")}
    assert ends[(0, "up")]["f_hz"] == pytest.approx(11.65e9)
    assert ends[(7, "up")]["f_hz"] == pytest.approx(7.0e9)
    assert ends[(0, "dn")]["vctrl_v"] == pytest.approx(0.67)
    assert ends[(7, "dn")] == {"f_hz": 0.0, "vctrl_v": 0.67, "state": "stopped"}


@pytest.mark.parametrize("name", ["plant_held_ends_garbled.log", "plant_held_ends_unfinished.log",
                                  "no_such_held.log"])
def test_held_ends_bad_log_fails(cases, name):
    with pytest.raises(ValueError):
        held_ends(cases / name)


def test_held_ends_missing_run_fails(cases, tmp_path):
    text = (cases / "plant_held_ends.log").read_text()
    path = tmp_path / "held_bench.log"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("held_b7_dn_end")))
    with pytest.raises(ValueError, match="held_b7_dn_end"):
        held_ends(path)


# ---- Clamped curves --------------------------------------------------------

def test_end_frequencies_place_each_band_between_the_ends():
    curves = {str(band): {"f_hz": [10.0 - 5.0 * band / 7, 1.0]} for band in range(BANDS)}
    assert end_frequencies(curves, 20.0, 8.0, 0) == pytest.approx([20.0 - 12.0 * band / 7 for band in range(BANDS)])
    assert end_frequencies(curves, 8.0, 20.0, 0) == pytest.approx([8.0 + 12.0 * band / 7 for band in range(BANDS)])


def test_clamped_curve_stops_at_the_held_ring(cases):
    params = linear(cases)
    ends = held_ends(cases / "plant_held_ends.log")
    clamped = clamp_curves(params, ends)
    assert clamped["vctrl_min_v"] == pytest.approx(0.01)
    assert clamped["vctrl_max_v"] == pytest.approx(0.67)

    # Unclamped down to 0 V, the straight line of band 0 reads 20.2 GHz.
    assert ring_at(dict(params, vctrl_min_v=0.0), 0, 0.0) == pytest.approx(20.186e9, rel=1e-4)
    for vctrl in (0.0, 0.01):
        assert ring_at(clamped, 0, vctrl) == pytest.approx(11.65e9, rel=1e-9)
        assert ring_at(clamped, 7, vctrl) == pytest.approx(7.0e9, rel=1e-9)
    assert ring_at(clamped, 0, 0.7) == pytest.approx(1.0e9, rel=1e-9)
    assert ring_at(clamped, 7, 0.7) == 0.0
    middle = ring_at(clamped, 3, 0.0)
    assert 7.0e9 < middle < 11.65e9

    # inside the window nothing moves
    for band in range(BANDS):
        assert ring_at(clamped, band, 0.4075) == pytest.approx(ring_at(params, band, 0.4075), rel=1e-9)


def test_clamp_keeps_a_curve_monotone(cases, tmp_path):
    text = (cases / "plant_held_ends.log").read_text().replace("ring 11.650 GHz", "ring 5.000 GHz")
    path = tmp_path / "held_bench.log"
    path.write_text(text)
    clamped = clamp_curves(linear(cases), held_ends(path))
    assert clamped["bands"]["0"]["f_hz"][0] == pytest.approx(8.49e9)


def test_window_outside_the_held_range_fails(cases, tmp_path):
    text = (cases / "plant_held_ends.log").read_text().replace("vctrl 0.0100 V, vbp", "vctrl 0.3500 V, vbp")
    path = tmp_path / "held_bench.log"
    path.write_text(text)
    with pytest.raises(ValueError, match="held range"):
        clamp_curves(linear(cases), held_ends(path))


# ---- Cells -----------------------------------------------------------------

def test_digest_is_that_of_sha256sum(tmp_path):
    root = tree(tmp_path, {"b.sp": "y\n", "a.sp": "x\n"})
    lines = "".join(f"{hashlib.sha256(text.encode()).hexdigest()}  spice/{name}\n"
                    for name, text in (("a.sp", "x\n"), ("b.sp", "y\n")))
    assert cells_digest(root) == hashlib.sha256(lines.encode()).hexdigest()
    if shutil.which("sha256sum"):
        listed = subprocess.run(["sha256sum", "spice/a.sp", "spice/b.sp"], cwd=root, capture_output=True,
                                text=True, check=True).stdout
        assert cells_digest(root) == hashlib.sha256(listed.encode()).hexdigest()


def test_digest_follows_every_cell(tmp_path):
    root = tree(tmp_path, {"a.sp": "x\n", "b.sp": "y\n", "behavioural/c.sp": "z\n"})
    assert cell_files(root) == ["spice/a.sp", "spice/b.sp"]
    before = cells_digest(root)
    assert cells_digest(root, ["spice/b.sp", "spice/a.sp"]) == before
    (root / "spice" / "a.sp").write_text("x \n")
    assert cells_digest(root) != before


def test_digest_without_cells_fails(tmp_path):
    with pytest.raises(ValueError):
        cells_digest(tmp_path)
    root = tree(tmp_path, {"a.sp": "x\n"})
    with pytest.raises(ValueError, match="b.sp"):
        cells_digest(root, ["spice/a.sp", "spice/b.sp"])


def test_stale_plant_is_found(tmp_path):
    root = tree(tmp_path, {"a.sp": "x\n", "b.sp": "y\n"})
    path = tmp_path / "plant_tt.json"
    path.write_text(json.dumps({"corner": "tt", "cells": {"digest": cells_digest(root),
                                                          "files": cell_files(root)}}))
    assert stale(path, root) == []
    (root / "spice" / "b.sp").write_text("y changed\n")
    assert "changed" in stale(path, root)[0]
    (root / "spice" / "b.sp").write_text("y\n")
    (root / "spice" / "c.sp").write_text("z\n")
    assert "added or removed" in stale(path, root)[0]
    path.write_text(json.dumps({"corner": "tt"}))
    assert "no record" in stale(path, root)[0]


# ---- Plant file ------------------------------------------------------------

def runs(cases, tmp_path, origin="bench/model.tcl, corner tt, commit abc1234, 2026-12-23 12:00 UTC"):
    root = tree(tmp_path, {"a.sp": "x\n"})
    run = root / "build" / "run" / "plant_tt"
    (run / "model").mkdir(parents=True)
    (run / "held").mkdir()
    params = linear(cases)
    params["generated_by"] = origin
    (run / "model" / "PARAMS.json").write_text(json.dumps(params))
    shutil.copy(cases / "plant_held_ends.log", run / "held" / "held_bench.log")
    return root, run


def test_plant_names_generator_runs_and_cells(cases, tmp_path):
    root, run = runs(cases, tmp_path)
    params = plant("tt", run, "abc1234", cells_digest(root), "2026-12-23 12:00 UTC", root=root)
    assert params["generated_by"].startswith("make plant CORNER=tt ")
    assert "commit abc1234" in params["generated_by"]
    assert params["runs"]["model"].startswith("build/run/plant_tt/model, bench/model.tcl")
    assert params["runs"]["held"].startswith("build/run/plant_tt/held, ")
    assert params["cells"] == {"digest": cells_digest(root), "files": ["spice/a.sp"]}
    assert params["held_range_ends"]["b0_up"]["ghz"] == pytest.approx(11.65)
    assert params["vctrl_min_v"] == pytest.approx(0.01)


def test_plant_from_other_runs_fails(cases, tmp_path):
    root, run = runs(cases, tmp_path)
    digest = cells_digest(root)
    with pytest.raises(ValueError, match="not commit"):
        plant("tt", run, "fff0000", digest, "now", root=root)
    with pytest.raises(ValueError, match="not ss"):
        plant("ss", run, "abc1234", digest, "now", root=root)
    with pytest.raises(ValueError, match="cells differ"):
        plant("tt", run, "abc1234", "0" * 64, "now", root=root)
    (run / "held" / "held_bench.log").unlink()
    with pytest.raises(ValueError, match="no such file"):
        plant("tt", run, "abc1234", digest, "now", root=root)


def test_plant_from_a_changed_tree_needs_dirty(cases, tmp_path):
    root, run = runs(cases, tmp_path, "bench/model.tcl, corner tt, commit abc1234 with local changes, now")
    with pytest.raises(ValueError, match="not commit"):
        plant("tt", run, "abc1234", cells_digest(root), "now", root=root)
    params = plant("tt", run, "abc1234", cells_digest(root), "now", dirty=True, root=root)
    assert "with local changes" in params["generated_by"]


# ---- Command line ----------------------------------------------------------

def run_cli(*arguments):
    return subprocess.run(["python3", str(ROOT / "model" / "plant_file.py"), *arguments],
                          capture_output=True, text=True)


def test_cli_stale_and_usage(cases, tmp_path):
    assert run_cli("stale", *(str(cases / f"plant_cells_{corner}.json") for corner in CORNERS)).returncode == 0
    record = tmp_path / "plant_tt.json"
    record.write_text(json.dumps({"corner": "tt", "cells": {"digest": "0" * 64, "files": cell_files()}}))
    failed = run_cli("stale", str(record))
    assert failed.returncode == 1 and "changed" in failed.stderr
    assert run_cli("write", "tt").returncode == 2
    assert run_cli().returncode == 2


def test_cli_write_from_missing_runs_fails(tmp_path):
    done = run_cli("write", "tt", str(tmp_path), str(tmp_path / "out.json"), "--commit", "abc1234",
                   "--cells", cells_digest(), "--date", "now")
    assert done.returncode == 1 and "no such file" in done.stderr
    assert not (tmp_path / "out.json").exists()
