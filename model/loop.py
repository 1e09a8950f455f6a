# ----------------------------------------------------------------------------
# loop.py  phase-domain loop model, per reference cycle
# ----------------------------------------------------------------------------

import bisect
import json
import math
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.measure import phase_errors

BANDS = 8

REQUIRED = {
    "corner":           str,
    "generated_by":     str,
    "f_ref_hz":         float,
    "n_div":            int,
    "bands":            dict,
    "kp_hz_per_v":      dict,
    "icp1_a":           float,
    "icp2_a":           float,
    "gmb_s":            float,
    "c1_f":             float,
    "c2_f":             float,
    "detector_delay_s": float,
    "preset_v":         float,
    "tap_ohm":          float,
    "startup_s":        float,
    "vctrl_min_v":      float,
    "vctrl_max_v":      float,
    "frequency_scale":  float,
}
POSITIVE = ("f_ref_hz", "icp1_a", "icp2_a", "gmb_s", "c1_f", "c2_f", "tap_ohm", "frequency_scale")
NOT_NEGATIVE = ("detector_delay_s", "startup_s", "preset_v")

# numerical settings
QUADRATURE_SPAN  = 0.25e-9
GAUSS_NODES, GAUSS_WEIGHTS = (values.tolist() for values in np.polynomial.legendre.leggauss(8))
EDGE_TOLERANCE   = 1e-19
EDGE_ITERATIONS  = 80
PUMP_CHUNK       = 1 / 8
LINEAR_STEPS     = {"vctrl": 1e-5, "offset": 1e-5, "phase": 1e-4, "reference": 4e-13}
GRID_POINTS      = 1200
DC_GAIN_TOLERANCE = 1e-3
ZETA_CAP         = 20.0


# ---- Parameters ------------------------------------------------------------

def check_params(params):
    """A validated copy of a parameter set; raises ValueError naming the first bad or missing key."""
    if not isinstance(params, dict):
        raise ValueError("parameters must be a JSON object")
    checked = dict(params)
    for key, kind in REQUIRED.items():
        if key not in params:
            raise ValueError(f"parameter {key} is missing")
        value = params[key]
        if kind is str:
            if not isinstance(value, str) or not value.strip():
                raise ValueError(f"parameter {key} must be a non-empty string")
        elif kind is dict:
            if not isinstance(value, dict):
                raise ValueError(f"parameter {key} must be an object keyed by band")
        else:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"parameter {key} must be a finite number")
            if kind is int and value != int(value):
                raise ValueError(f"parameter {key} must be a whole number")
            checked[key] = kind(value)
    for key in POSITIVE:
        if not checked[key] > 0:
            raise ValueError(f"parameter {key} must be positive")
    for key in NOT_NEGATIVE:
        if checked[key] < 0:
            raise ValueError(f"parameter {key} must not be negative")
    if checked["n_div"] < 1:
        raise ValueError("parameter n_div must be at least 1")
    if not checked["vctrl_min_v"] < checked["vctrl_max_v"]:
        raise ValueError("vctrl_min_v must lie below vctrl_max_v")

    bands = {}
    gains = {}
    for band in range(BANDS):
        key = str(band)
        curve = params["bands"].get(key)
        if not isinstance(curve, dict) or "vctrl_v" not in curve or "f_hz" not in curve:
            raise ValueError(f"band {key} needs vctrl_v and f_hz")
        vctrl = _finite_list(curve["vctrl_v"], f"bands.{key}.vctrl_v")
        frequency = _finite_list(curve["f_hz"], f"bands.{key}.f_hz")
        if vctrl.size != frequency.size or vctrl.size < 2:
            raise ValueError(f"band {key}: vctrl_v and f_hz differ in length or hold fewer than two points")
        if np.any(np.diff(vctrl) <= 0):
            raise ValueError(f"band {key}: vctrl_v is not rising")
        bands[key] = {"vctrl_v": vctrl.tolist(), "f_hz": frequency.tolist()}
        gain = params["kp_hz_per_v"].get(key)
        if isinstance(gain, bool) or not isinstance(gain, (int, float)) or not math.isfinite(gain):
            raise ValueError(f"kp_hz_per_v.{key} is missing or not a finite number")
        gains[key] = float(gain)
    checked["bands"] = bands
    checked["kp_hz_per_v"] = gains

    if "icp1_curve" in params:
        curve = params["icp1_curve"]
        if not isinstance(curve, dict):
            raise ValueError("icp1_curve must be an object with vctrl_v, up_a and dn_a")
        vctrl = _finite_list(curve.get("vctrl_v"), "icp1_curve.vctrl_v")
        up = np.abs(_finite_list(curve.get("up_a"), "icp1_curve.up_a"))
        down = np.abs(_finite_list(curve.get("dn_a"), "icp1_curve.dn_a"))
        if not vctrl.size == up.size == down.size or vctrl.size < 2 or np.any(np.diff(vctrl) <= 0):
            raise ValueError("icp1_curve needs rising vctrl_v and currents of the same length")
        checked["icp1_curve"] = {"vctrl_v": vctrl.tolist(), "up_a": up.tolist(), "dn_a": down.tolist()}

    if "lock_band" in params:
        band = params["lock_band"]
        if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < BANDS:
            raise ValueError("lock_band must be a band number 0 to 7")
    return checked


def _finite_list(values, name):
    if not isinstance(values, list) or not values:
        raise ValueError(f"{name} must be a non-empty list of numbers")
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in values):
        raise ValueError(f"{name} holds a value that is not a number")
    array = np.array(values, dtype=float)
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinity")
    return array


def read_params(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    try:
        params = json.loads(path.read_text())
    except json.JSONDecodeError as problem:
        raise ValueError(f"{path}: not valid JSON ({problem})") from None
    try:
        return check_params(params)
    except ValueError as problem:
        raise ValueError(f"{path}: {problem}") from None


# ---- Tuning curve ----------------------------------------------------------

class TuningCurve:
    """Ring frequency against vctrl: monotone cubic (PCHIP) inside the points, end slopes outside."""

    def __init__(self, vctrl, frequency):
        self.x = np.asarray(vctrl, dtype=float)
        self.y = np.asarray(frequency, dtype=float)
        self.d = _pchip_slopes(self.x, self.y)
        self.xs, self.ys, self.ds = self.x.tolist(), self.y.tolist(), self.d.tolist()

    def value(self, v):
        v = np.asarray(v, dtype=float)
        x, y, d = self.x, self.y, self.d
        k = np.clip(np.searchsorted(x, v) - 1, 0, x.size - 2)
        h = x[k + 1] - x[k]
        s = (v - x[k]) / h
        inside = ((2 * s**3 - 3 * s**2 + 1) * y[k] + (s**3 - 2 * s**2 + s) * h * d[k]
                  + (-2 * s**3 + 3 * s**2) * y[k + 1] + (s**3 - s**2) * h * d[k + 1])
        below = y[0] + d[0] * (v - x[0])
        above = y[-1] + d[-1] * (v - x[-1])
        return np.where(v < x[0], below, np.where(v > x[-1], above, inside))

    def at(self, v):
        """value() for one float, without NumPy."""
        x, y, d = self.xs, self.ys, self.ds
        if v <= x[0]:
            return y[0] + d[0] * (v - x[0])
        if v >= x[-1]:
            return y[-1] + d[-1] * (v - x[-1])
        k = bisect.bisect_right(x, v) - 1
        h = x[k + 1] - x[k]
        s = (v - x[k]) / h
        return ((2 * s**3 - 3 * s**2 + 1) * y[k] + (s**3 - 2 * s**2 + s) * h * d[k]
                + (-2 * s**3 + 3 * s**2) * y[k + 1] + (s**3 - s**2) * h * d[k + 1])

    def slope(self, v):
        x, y, d = self.x, self.y, self.d
        if v <= x[0]:
            return float(d[0])
        if v >= x[-1]:
            return float(d[-1])
        k = int(np.clip(np.searchsorted(x, v) - 1, 0, x.size - 2))
        h = x[k + 1] - x[k]
        s = (v - x[k]) / h
        return float(((6 * s**2 - 6 * s) * y[k] + (3 * s**2 - 4 * s + 1) * h * d[k]
                      + (-6 * s**2 + 6 * s) * y[k + 1] + (3 * s**2 - 2 * s) * h * d[k + 1]) / h)

    def crossing(self, target):
        """vctrl inside the points where the curve meets target, or None."""
        for k in range(self.x.size - 1):
            low, high = self.x[k], self.x[k + 1]
            f_low = float(self.value(low)) - target
            f_high = float(self.value(high)) - target
            if f_low == 0:
                return float(low)
            if f_low * f_high > 0:
                continue
            for _ in range(200):
                middle = 0.5 * (low + high)
                f_middle = float(self.value(middle)) - target
                if (f_middle > 0) == (f_low > 0):
                    low, f_low = middle, f_middle
                else:
                    high = middle
                if high - low < 1e-15:
                    break
            return 0.5 * (low + high)
        return None


def _pchip_slopes(x, y):
    h = np.diff(x)
    delta = np.diff(y) / h
    if x.size == 2:
        return np.array([delta[0], delta[0]])
    d = np.zeros_like(y)
    for k in range(1, x.size - 1):
        if delta[k - 1] * delta[k] > 0:
            w1 = 2 * h[k] + h[k - 1]
            w2 = h[k] + 2 * h[k - 1]
            d[k] = (w1 + w2) / (w1 / delta[k - 1] + w2 / delta[k])
    d[0] = _pchip_end(h[0], h[1], delta[0], delta[1])
    d[-1] = _pchip_end(h[-1], h[-2], delta[-1], delta[-2])
    return d


def _pchip_end(h0, h1, delta0, delta1):
    slope = ((2 * h0 + h1) * delta0 - h0 * delta1) / (h0 + h1)
    if np.sign(slope) != np.sign(delta0):
        return 0.0
    if np.sign(delta0) != np.sign(delta1) and abs(slope) > abs(3 * delta0):
        return 3 * delta0
    return slope


# ---- Per-cycle loop --------------------------------------------------------

class CycleLoop:
    """Detector, pumps, loop filter and ring of one band, advanced event by event.

    Reference edges fall at whole multiples of the reference period (plus
    reference_shift). The detector is the reset PFD: a reference edge sets
    UP, a feedback edge sets DN, and both clear detector_delay_s after the
    later one, so each pulse lasts the phase error plus the detector delay.
    The integral pump moves vctrl on C1 (UP lowers it, because a lower vctrl
    speeds this ring). The proportional pump drives the offset of vbp from
    its buffer, which relaxes through g_mB on C2. The ring runs at
    frequency_scale * (F(vctrl) + K_p * offset), and a feedback edge falls
    each time it has run N cycles.
    """

    def __init__(self, params, band=0):
        self.params = check_params(params)
        p = self.params
        self.period = 1.0 / p["f_ref_hz"]
        self.n_div = p["n_div"]
        self.curves = {band_number: TuningCurve(p["bands"][str(band_number)]["vctrl_v"],
                                                p["bands"][str(band_number)]["f_hz"])
                       for band_number in range(BANDS)}
        self.tau2 = p["c2_f"] / p["gmb_s"]
        self.tau_hold = p["tap_ohm"] * p["c1_f"]
        self.pump_ratio = p["icp2_a"] / p["icp1_a"]
        self.vctrl_min = p["vctrl_min_v"]
        self.vctrl_max = p["vctrl_max_v"]
        self.scale = p["frequency_scale"]
        self.set_band(band)

        # state
        self.time = 0.0
        self.vctrl = 0.0
        self.offset = 0.0
        self.phase = 0.0
        self.up = False
        self.down = False
        self.reset_at = None
        self.reference_index = 0
        self.reference_shift = 0.0
        self.ring_on = False
        self.pumps_on = False
        self.ring_start_at = None
        self.hold = False
        self.detector_on = False
        self.inserted = []

    # ---- controls

    def set_band(self, band):
        if isinstance(band, bool) or int(band) != band or not 0 <= band < BANDS:
            raise ValueError(f"band must be 0 to {BANDS - 1}, got {band!r}")
        self.band = int(band)
        self.curve = self.curves[self.band]
        self.kp = self.params["kp_hz_per_v"][str(self.band)]

    def set_detector(self, on):
        self.detector_on = bool(on)
        if not self.detector_on:
            self.up = self.down = False
            self.reset_at = None

    def set_bias(self, on):
        self.pumps_on = bool(on)
        if not self.pumps_on:
            self.offset = 0.0

    def next_reference(self):
        return self.reference_index * self.period + self.reference_shift

    # ---- ring and pumps

    def ring_frequency(self, vctrl=None, offset=None):
        vctrl = self.vctrl if vctrl is None else vctrl
        offset = self.offset if offset is None else offset
        if not self.ring_on:
            return 0.0
        bounded = min(max(vctrl, self.vctrl_min), self.vctrl_max)
        return max(self.scale * (self.curve.at(bounded) + self.kp * offset), 0.0)

    def pump_currents(self, vctrl):
        """UP and DN currents of the integral pump at vctrl."""
        curve = self.params.get("icp1_curve")
        if curve is None:
            return self.params["icp1_a"], self.params["icp1_a"]
        return (float(np.interp(vctrl, curve["vctrl_v"], curve["up_a"])),
                float(np.interp(vctrl, curve["vctrl_v"], curve["dn_a"])))

    def _currents(self):
        """Net integral and proportional pump currents into C1 and C2 (UP draws charge out)."""
        if not self.pumps_on or not (self.up or self.down):
            return 0.0, 0.0
        up, down = self.pump_currents(self.vctrl)
        integral = (down if self.down else 0.0) - (up if self.up else 0.0)
        proportional = self.pump_ratio * integral
        # a pump cannot drive vctrl past its own output range
        if integral < 0 and self.vctrl <= self.vctrl_min:
            integral = 0.0
        if integral > 0 and self.vctrl >= self.vctrl_max:
            integral = 0.0
        return integral, proportional

    # ---- segment of constant currents

    def _vctrl_at(self, tau, integral):
        if self.hold:
            final = self.params["preset_v"] + integral * self.params["tap_ohm"]
            return final + (self.vctrl - final) * math.exp(-tau / self.tau_hold)
        return self.vctrl + integral * tau / self.params["c1_f"]

    def _offset_at(self, tau, proportional):
        final = proportional / self.params["gmb_s"]
        return final + (self.offset - final) * math.exp(-tau / self.tau2)

    def _offset_area(self, tau, proportional):
        final = proportional / self.params["gmb_s"]
        return final * tau + (self.offset - final) * self.tau2 * -math.expm1(-tau / self.tau2)

    def _bound_time(self, integral):
        """Time until a pump-driven vctrl reaches the end of the pump's range, or infinity."""
        if integral == 0:
            return math.inf
        bound = self.vctrl_min if integral < 0 else self.vctrl_max
        if (bound - self.vctrl) * integral <= 0:
            return math.inf
        if self.hold:
            final = self.params["preset_v"] + integral * self.params["tap_ohm"]
            if (final - bound) * integral <= 0:
                return math.inf
            return self.tau_hold * math.log((self.vctrl - final) / (bound - final))
        return (bound - self.vctrl) * self.params["c1_f"] / integral

    def _phase_gain(self, tau, integral, proportional):
        """Feedback cycles run in the first tau seconds of the segment."""
        if not self.ring_on or tau <= 0:
            return 0.0
        steady = integral == 0 and (not self.hold or self.vctrl == self.params["preset_v"])

        # F(vctrl) is exact when vctrl stands still and by Gauss-Legendre
        # otherwise; the offset term is always exact.
        if steady:
            bounded = min(max(self.vctrl, self.vctrl_min), self.vctrl_max)
            tuning = self.curve.at(bounded) * tau
            lowest = min(self.ring_frequency(self.vctrl, self.offset),
                         self.ring_frequency(self.vctrl, self._offset_at(tau, proportional)))
        else:
            tuning = 0.0
            lowest = math.inf
            for node, weight in zip(GAUSS_NODES, GAUSS_WEIGHTS):
                when = 0.5 * tau * (1 + node)
                vctrl = self._vctrl_at(when, integral)
                bounded = min(max(vctrl, self.vctrl_min), self.vctrl_max)
                tuning += 0.5 * tau * weight * self.curve.at(bounded)
                lowest = min(lowest, self.ring_frequency(vctrl, self._offset_at(when, proportional)))
        if lowest > 0:
            return self.scale * (tuning + self.kp * self._offset_area(tau, proportional)) / self.n_div

        # The ring stops somewhere in the segment, so the clipped frequency
        # is integrated on a fine grid instead.
        pieces = max(1, math.ceil(tau / min(QUADRATURE_SPAN, self.tau2 / 4)))
        total = 0.0
        for piece in range(pieces):
            for node, weight in zip(GAUSS_NODES, GAUSS_WEIGHTS):
                when = tau * (piece + 0.5 * (1 + node)) / pieces
                frequency = self.ring_frequency(self._vctrl_at(when, integral), self._offset_at(when, proportional))
                total += 0.5 * tau / pieces * weight * frequency
        return total / self.n_div

    def _edge_time(self, needed, limit, integral, proportional):
        """Time within the segment at which the ring has run `needed` feedback cycles."""
        low, high = 0.0, limit
        frequency = self.ring_frequency() / self.n_div
        guess = needed / frequency if frequency > 0 else 0.5 * limit
        tau = min(max(guess, low), high)
        for _ in range(EDGE_ITERATIONS):
            error = self._phase_gain(tau, integral, proportional) - needed
            if error < 0:
                low = tau
            else:
                high = tau
            rate = self.ring_frequency(self._vctrl_at(tau, integral), self._offset_at(tau, proportional)) / self.n_div
            step = tau - error / rate if rate > 0 else -1.0
            if not low < step < high:
                step = 0.5 * (low + high)
            if abs(step - tau) < EDGE_TOLERANCE or high - low < EDGE_TOLERANCE:
                return step
            tau = step
        raise RuntimeError("feedback edge time did not converge")

    def _move(self, tau, integral, proportional):
        self.vctrl = self._vctrl_at(tau, integral)
        if self.pumps_on:
            self.offset = self._offset_at(tau, proportional)

    # ---- events

    def _events_now(self, edges):
        while True:
            if self.reset_at is not None and self.reset_at <= self.time:
                self.up = self.down = False
                self.reset_at = None
                continue
            if self.next_reference() <= self.time:
                self.reference_index += 1
                if self.detector_on:
                    self._detector_edge("up")
                continue
            if self.ring_start_at is not None and self.ring_start_at <= self.time:
                self.ring_start_at = None
                self.ring_on = True
                continue
            if self.inserted and self.inserted[0] <= self.time:
                self.inserted.pop(0)
                self._feedback_edge(edges)
                continue
            return

    def _detector_edge(self, which):
        setattr(self, which, True)
        if self.up and self.down and self.reset_at is None:
            self.reset_at = self.time + self.params["detector_delay_s"]

    def _feedback_edge(self, edges):
        edges.append(self.time)
        if self.detector_on:
            self._detector_edge("down")

    def advance(self, stop):
        """Run to time stop; returns the feedback edge times on the way."""
        edges = []
        while self.time < stop:
            # events at stop itself belong to the next call, after its controls are set
            self._events_now(edges)
            integral, proportional = self._currents()
            end = min(stop, self.next_reference())
            for when in (self.reset_at, self.ring_start_at, self.inserted[0] if self.inserted else None):
                if when is not None:
                    end = min(end, when)
            if integral != 0 or proportional != 0:
                end = min(end, self.time + PUMP_CHUNK * self.period)
            bound = self.time + self._bound_time(integral)
            at_bound = bound < end
            end = min(end, bound)
            tau = end - self.time

            needed = 1.0 - self.phase
            if self.ring_on and self._phase_gain(tau, integral, proportional) >= needed:
                tau = self._edge_time(needed, tau, integral, proportional)
                self._move(tau, integral, proportional)
                self.time += tau
                self.phase = 0.0
                self._feedback_edge(edges)
                continue

            self.phase += self._phase_gain(tau, integral, proportional)
            self._move(tau, integral, proportional)
            if at_bound:
                self.vctrl = (self.params["vctrl_min_v"] if integral < 0 else self.params["vctrl_max_v"])
            self.time = end
        return edges

    def slip(self, cycles):
        """Shift the feedback by whole cycles: later for positive cycles, earlier for negative."""
        if isinstance(cycles, bool) or int(cycles) != cycles:
            raise ValueError(f"a slip is a whole number of cycles, got {cycles!r}")
        cycles = int(cycles)
        if cycles > 0:
            self.phase -= cycles
        elif cycles < 0:
            # The divider cannot run ahead of the ring, so the extra edges
            # come one ring cycle apart from now.
            frequency = float(self.ring_frequency())
            if frequency <= 0:
                raise ValueError("the ring is not running, so the divider cannot slip ahead")
            start = max([self.time] + self.inserted)
            self.inserted.extend(start + k / frequency for k in range(1, -cycles + 1))
