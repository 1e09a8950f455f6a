# ----------------------------------------------------------------------------
# test_faults.py  planted fault patches against a project copy
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
PATCHES = sorted(FAULTS.glob("*.patch"))


# ---- Helpers ---------------------------------------------------------------

def patched_files(patch):
    return sorted({line[len("+++ b/"):].split("\t")[0].strip()
                   for line in patch.read_text().splitlines() if line.startswith("+++ b/")})


def project_copy(tmp_path, files):
    copy = tmp_path / "copy"
    for name in files:
        target = copy / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, target)
    return copy


def apply(patch, copy):
    # --forward and --batch keep patch from asking, or from reversing an applied patch
    return subprocess.run(["patch", "-p1", "--forward", "--batch", "--no-backup-if-mismatch",
                           "-d", str(copy), "-i", str(patch)], capture_output=True, text=True)


def subckt_ports(text, name):
    match = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", text)
    if match is None:
        raise ValueError(f"no subckt {name}")
    return match.group(1).split()


def bank_gates(ring_text, load_text):
    """Ring net on the gate of each band_load switch, per bank instance."""
    ports = subckt_ports(load_text, "band_load")
    switches = {name: line.split()[2] for line in load_text.splitlines()
                if (name := line.split()[0] if line.split() else "").lower().startswith("nm")}
    gates = {}
    for line in ring_text.splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("xband") or fields[-1] != "band_load":
            continue
        nets = dict(zip(ports, fields[1:-1]))
        gates[fields[0]] = {switch: nets.get(gate, gate) for switch, gate in switches.items()}
    if not gates:
        raise ValueError("no band_load instance in the ring")
    return gates


# ---- Every patch -------------------------------------------------------------

def test_patches_are_found():
    assert FAULTS / "band_load_slip.patch" in PATCHES
    assert FAULTS / "flow_hold.patch" in PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_test_bug(patch):
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_applies_to_a_copy(patch, tmp_path):
    files = patched_files(patch)
    assert files
    copy = project_copy(tmp_path, files)
    done = apply(patch, copy)
    assert done.returncode == 0, done.stdout + done.stderr
    assert not list(copy.rglob("*.rej"))
    assert any((copy / name).read_text() != (ROOT / name).read_text() for name in files)


# ---- band_load slip -------------------------------------------------------------

def test_band_load_slip_turns_bit_2_on_in_every_bank(tmp_path):
    patch = FAULTS / "band_load_slip.patch"
    copy = project_copy(tmp_path, ["spice/band_load.sp", "spice/ring.sp"])
    ring = (ROOT / "spice" / "ring.sp").read_text()

    before = bank_gates(ring, (ROOT / "spice" / "band_load.sp").read_text())
    assert len(before) == 4
    for gates in before.values():
        assert {gates["Nm0p"], gates["Nm1p"], gates["Nm2p"], gates["Nm2n"]} == {"band0", "band1", "band2"}
        assert gates["Nm2p"] == gates["Nm2n"] == "band2"

    assert apply(patch, copy).returncode == 0
    after = bank_gates(ring, (copy / "spice" / "band_load.sp").read_text())
    for gates in after.values():
        assert gates["Nm0p"] == gates["Nm0n"] == "band0"
        assert gates["Nm1p"] == gates["Nm1n"] == "band1"
        assert gates["Nm2p"] == gates["Nm2n"] == "vdd"


def test_band_load_slip_fails_on_a_changed_port_list(tmp_path):
    copy = project_copy(tmp_path, ["spice/band_load.sp"])
    path = copy / "spice" / "band_load.sp"
    path.write_text(path.read_text().replace("band1 band2 vdd vss", "band1 band2 vss vdd"))
    assert apply(FAULTS / "band_load_slip.patch", copy).returncode != 0


def test_band_load_slip_fails_without_its_file(tmp_path):
    copy = tmp_path / "copy"
    copy.mkdir()
    assert apply(FAULTS / "band_load_slip.patch", copy).returncode != 0


def test_bank_gates_fails_without_a_bank():
    with pytest.raises(ValueError):
        bank_gates("Xstage0 a b c delay_cell\n", (ROOT / "spice" / "band_load.sp").read_text())


# ---- flow without hold repair ------------------------------------------------

def test_flow_hold_leaves_out_every_hold_repair(tmp_path):
    files = ["flow/config.mk", "flow/post_cts.tcl"]
    copy = project_copy(tmp_path, files)
    assert re.search(r"(?m)^repair_timing_helper$", (ROOT / "flow" / "post_cts.tcl").read_text())
    assert "SKIP_INCREMENTAL_REPAIR" not in (ROOT / "flow" / "config.mk").read_text()

    assert apply(FAULTS / "flow_hold.patch", copy).returncode == 0
    assert re.search(r"(?m)^repair_timing_helper -setup$", (copy / "flow" / "post_cts.tcl").read_text())
    assert re.search(r"(?m)^export SKIP_INCREMENTAL_REPAIR = 1$", (copy / "flow" / "config.mk").read_text())
