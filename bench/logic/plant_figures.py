# ----------------------------------------------------------------------------
# plant_figures.py  window counts and search outcome from plant parameters
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.loop import BANDS, TuningCurve, read_params  # noqa: E402

WINDOW = 64


def load_params(path):
    """Checked plant parameters of a JSON file; a missing or garbled file fails."""
    if not Path(path).is_file():
        raise FileNotFoundError(f"no plant parameters at {path}")
    return read_params(path)


def ring_frequency(params, band, vctrl):
    """Ring frequency of a band at vctrl as the plant computes it, proportional path at rest."""
    curve = params["bands"][str(band)]
    bounded = min(max(vctrl, params["vctrl_min_v"]), params["vctrl_max_v"])
    value = TuningCurve(curve["vctrl_v"], curve["f_hz"]).at(bounded)
    return value * float(params["frequency_scale"])


def preset_counts(params):
    """Feedback count of a 64-cycle window for every band at the preset."""
    ratio = WINDOW / (params["n_div"] * params["f_ref_hz"])
    return [ring_frequency(params, band, params["preset_v"]) * ratio for band in range(BANDS)]


def expected_band(counts):
    """Band that the search must keep, and by how many counts it is the nearer.

    Successive approximation from the most significant bit keeps a code while
    its count is at least 64, because a higher code is slower. The kept code
    and its neighbour (the next code, or 110 for 111) are then compared, and
    the one nearer 64 wins; a tie keeps the kept code."""
    if len(counts) != BANDS:
        raise ValueError(f"need {BANDS} counts, got {len(counts)}")
    code = 0
    for bit in (4, 2, 1):
        if counts[code | bit] >= WINDOW:
            code |= bit
    neighbour = code + 1 if code < BANDS - 1 else code - 1
    kept_distance = abs(counts[code] - WINDOW)
    other_distance = abs(counts[neighbour] - WINDOW)
    if other_distance < kept_distance:
        return neighbour, kept_distance - other_distance
    return code, other_distance - kept_distance
