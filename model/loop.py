# ----------------------------------------------------------------------------
# loop.py  phase-domain loop model, per reference cycle
# ----------------------------------------------------------------------------

import bisect
import copy
import json
import math
import sys
from pathlib import Path

import numpy as np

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
# read by the plant of the control logic alone, so a one-band set may lack them
PLANT_ONLY = ("startup_s",)

# numerical settings
QUADRATURE_SPAN   = 0.25e-9
EDGE_TOLERANCE    = 1e-19
EDGE_ITERATIONS   = 80
PUMP_CHUNK        = 1 / 8
LINEAR_STEPS      = {"vctrl": 1e-5, "offset": 1e-5, "phase": 1e-4, "reference": 4e-13}
GRID_POINTS       = 1200
DC_GAIN_TOLERANCE = 1e-3
ZETA_CAP          = 20.0
GAUSS_NODES, GAUSS_WEIGHTS = (values.tolist() for values in np.polynomial.legendre.leggauss(8))


# ---- Parameters ------------------------------------------------------------

def check_params(params, band=None):
    """A validated copy of a parameter set; raises ValueError naming the first bad or missing key.

    A full set holds every band. With band given, the set needs only that
    band's curve and K_p and may lack the keys of PLANT_ONLY, as a set
    measured at one lock point for a step comparison does. Other bands it
    holds are checked all the same.
    """
    if not isinstance(params, dict):
        raise ValueError("parameters must be a JSON object")
    if band is not None and (isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < BANDS):
        raise ValueError(f"band must be 0 to {BANDS - 1}, got {band!r}")
    checked = dict(params)
    for key, kind in REQUIRED.items():
        if key not in params:
            if band is not None and key in PLANT_ONLY:
                continue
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
        if key in checked and checked[key] < 0:
            raise ValueError(f"parameter {key} must not be negative")
    if checked["n_div"] < 1:
        raise ValueError("parameter n_div must be at least 1")
    if not checked["vctrl_min_v"] < checked["vctrl_max_v"]:
        raise ValueError("vctrl_min_v must lie below vctrl_max_v")

    bands = {}
    gains = {}
    for number in range(BANDS):
        key = str(number)
        if band is not None and number != band and key not in params["bands"]:
            continue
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

    if "reset_pulse_s" in params:
        pulse = params["reset_pulse_s"]
        if isinstance(pulse, bool) or not isinstance(pulse, (int, float)) or not pulse >= 0:
            raise ValueError("reset_pulse_s must be a number not below zero")
        checked["reset_pulse_s"] = float(pulse)

    if "kick_limit_s" in params:
        limit = params["kick_limit_s"]
        if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not limit > 0:
            raise ValueError("kick_limit_s must be a positive number")
        checked["kick_limit_s"] = float(limit)

    for name, columns in (("icp1_curve", ("up_a", "dn_a")), ("icp2_curve", ("up_a", "dn_a")),
                          ("gmb_curve", ("gmb_s",))):
        if name in params:
            checked[name] = _curve(params[name], name, columns)

    if "lock_band" in params:
        lock = params["lock_band"]
        if isinstance(lock, bool) or not isinstance(lock, int) or not 0 <= lock < BANDS:
            raise ValueError("lock_band must be a band number 0 to 7")
    return checked


def _curve(curve, name, columns):
    """A table against vctrl: rising vctrl_v and positive magnitudes in each column."""
    if not isinstance(curve, dict):
        raise ValueError(f"{name} must be an object with vctrl_v and {', '.join(columns)}")
    vctrl = _finite_list(curve.get("vctrl_v"), f"{name}.vctrl_v")
    if vctrl.size < 2 or np.any(np.diff(vctrl) <= 0):
        raise ValueError(f"{name} needs at least two rising vctrl_v points")
    table = {"vctrl_v": vctrl.tolist()}
    for column in columns:
        values = np.abs(_finite_list(curve.get(column), f"{name}.{column}"))
        if values.size != vctrl.size:
            raise ValueError(f"{name}.{column} differs in length from vctrl_v")
        table[column] = values.tolist()
    if name == "gmb_curve" and not np.all(np.array(table["gmb_s"]) > 0):
        raise ValueError("gmb_curve.gmb_s must be positive")
    return table


def _finite_list(values, name):
    if not isinstance(values, list) or not values:
        raise ValueError(f"{name} must be a non-empty list of numbers")
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in values):
        raise ValueError(f"{name} holds a value that is not a number")
    array = np.array(values, dtype=float)
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinity")
    return array


def read_json(path):
    """The parameter set of a file as it stands, unchecked."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as problem:
        raise ValueError(f"{path}: not valid JSON ({problem})") from None


def read_params(path, band=None):
    """The checked parameter set of a file, a full set or, with band, one that holds that band."""
    params = read_json(path)
    try:
        return check_params(params, band)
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
            f_low = self.at(low) - target
            f_high = self.at(high) - target
            if f_low == 0:
                return float(low)
            if f_low * f_high > 0:
                continue
            for _ in range(200):
                middle = 0.5 * (low + high)
                f_middle = self.at(middle) - target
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


def _interpolate(x, xs, ys):
    """np.interp for one float on lists, held at the end values outside them."""
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    k = bisect.bisect_right(xs, x) - 1
    return ys[k] + (ys[k + 1] - ys[k]) * (x - xs[k]) / (xs[k + 1] - xs[k])


# ---- Per-cycle loop --------------------------------------------------------

class CycleLoop:
    """Detector, pumps, loop filter and ring of one band, advanced event by event.

    Reference edges fall at whole multiples of the reference period (plus
    reference_shift). The detector is the reset PFD: a reference edge sets
    UP, a feedback edge sets DN, and both clear reset_pulse_s after the
    later one, so each pulse lasts the phase error plus the reset pulse
    (detector_delay_s when the set has no reset_pulse_s). The pumps see UP
    and DN detector_delay_s after the detector's edges. The integral pump
    moves vctrl on C1 (UP lowers it, because a lower vctrl
    speeds this ring). The proportional pump drives the offset of vbp from
    its buffer, which relaxes through g_mB on C2; with kick_limit_s it
    conducts for at most that long after each request rises, as the
    one-shot in front of pump_p allows. The ring runs at
    frequency_scale * (F(vctrl) + K_p * offset), and a feedback edge falls
    each time it has run N cycles.
    """

    def __init__(self, params, band=0, alone=False):
        # alone: the set may hold this band only
        self.params = check_params(params, band if alone else None)
        p = self.params
        self.period = 1.0 / p["f_ref_hz"]
        self.n_div = p["n_div"]
        self.curves = {int(key): TuningCurve(curve["vctrl_v"], curve["f_hz"]) for key, curve in p["bands"].items()}
        self.set_conductance(None)
        self.tau_hold = p["tap_ohm"] * p["c1_f"]
        self.latency = p["detector_delay_s"]
        self.overlap = p.get("reset_pulse_s", p["detector_delay_s"])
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
        self.pumping = {"up": False, "down": False}
        self.since = {"up": 0.0, "down": 0.0}
        self.transitions = []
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
        if int(band) not in self.curves:
            raise ValueError(f"band {band} is not in the parameter set")
        self.band = int(band)
        self.curve = self.curves[self.band]
        self.kp = self.params["kp_hz_per_v"][str(self.band)]

    def set_detector(self, on):
        self.detector_on = bool(on)
        if not self.detector_on:
            self.up = self.down = False
            self.reset_at = None
            self.transitions = []
            self.pumping = {"up": False, "down": False}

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

    def pump_currents(self, vctrl, name="icp1"):
        """UP and DN currents of the integral (icp1) or proportional (icp2) pump at vctrl.

        Without its own curve the proportional pump follows the integral
        pump's curve in the ratio icp2_a / icp1_a.
        """
        curve = self.params.get(f"{name}_curve")
        if curve is None:
            if name == "icp2":
                up, down = self.pump_currents(vctrl)
                return self.pump_ratio * up, self.pump_ratio * down
            return self.params["icp1_a"], self.params["icp1_a"]
        return (_interpolate(vctrl, curve["vctrl_v"], curve["up_a"]),
                _interpolate(vctrl, curve["vctrl_v"], curve["dn_a"]))

    def conductance(self, vctrl):
        curve = self.params.get("gmb_curve")
        if curve is None:
            return self.params["gmb_s"]
        return _interpolate(vctrl, curve["vctrl_v"], curve["gmb_s"])

    def set_conductance(self, vctrl):
        self.gmb = self.params["gmb_s"] if vctrl is None else self.conductance(vctrl)
        self.tau2 = self.params["c2_f"] / self.gmb

    def _currents(self):
        """Net integral and proportional pump currents into C1 and C2 (UP draws charge out)."""
        if not self.pumps_on or not (self.pumping["up"] or self.pumping["down"]):
            return 0.0, 0.0
        up, down = self.pump_currents(self.vctrl)
        integral = (down if self.pumping["down"] else 0.0) - (up if self.pumping["up"] else 0.0)
        kick_up, kick_down = self.pump_currents(self.vctrl, "icp2")
        proportional = (kick_down if self._kicking("down") else 0.0) - (kick_up if self._kicking("up") else 0.0)
        # a pump cannot drive vctrl past its own output range
        if integral < 0 and self.vctrl <= self.vctrl_min:
            integral = 0.0
        if integral > 0 and self.vctrl >= self.vctrl_max:
            integral = 0.0
        return integral, proportional

    def _kicking(self, which):
        limit = self.params.get("kick_limit_s")
        return self.pumping[which] and (limit is None or self.time < self.since[which] + limit)

    def _kick_ends(self):
        limit = self.params.get("kick_limit_s")
        if limit is None:
            return []
        return [self.since[which] + limit for which in ("up", "down")
                if self.pumping[which] and self.since[which] + limit > self.time]

    # ---- segment of constant currents

    def _vctrl_at(self, tau, integral):
        if self.hold:
            final = self.params["preset_v"] + integral * self.params["tap_ohm"]
            return final + (self.vctrl - final) * math.exp(-tau / self.tau_hold)
        return self.vctrl + integral * tau / self.params["c1_f"]

    def _offset_at(self, tau, proportional):
        final = proportional / self.gmb
        return final + (self.offset - final) * math.exp(-tau / self.tau2)

    def _offset_area(self, tau, proportional):
        final = proportional / self.gmb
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
            if self.transitions and self.transitions[0][0] <= self.time:
                _, which, level = self.transitions.pop(0)
                if level and not self.pumping[which]:
                    self.since[which] = self.time
                self.pumping[which] = level
                continue
            if self.reset_at is not None and self.reset_at <= self.time:
                for which in ("up", "down"):
                    self._request(which, False)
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
        if not getattr(self, which):
            self._request(which, True)
        setattr(self, which, True)
        if self.up and self.down and self.reset_at is None:
            self.reset_at = self.time + self.overlap

    def _request(self, which, level):
        self.transitions.append((self.time + self.latency, which, level))
        self.transitions.sort(key=lambda transition: transition[0])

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
            if "gmb_curve" in self.params:
                self.set_conductance(self.vctrl)
            integral, proportional = self._currents()
            end = min(stop, self.next_reference())
            for when in [self.reset_at, self.ring_start_at, self.inserted[0] if self.inserted else None,
                         self.transitions[0][0] if self.transitions else None, *self._kick_ends()]:
                if when is not None:
                    end = min(end, when)
            if integral != 0 or proportional != 0:
                end = min(end, self.time + PUMP_CHUNK * self.period)
            bound = self.time + self._bound_time(integral)
            at_bound = bound < end
            end = min(end, bound)
            tau = end - self.time

            needed = 1.0 - self.phase
            gain = self._phase_gain(tau, integral, proportional)
            if self.ring_on and gain >= needed:
                tau = self._edge_time(needed, tau, integral, proportional)
                self._move(tau, integral, proportional)
                self.time += tau
                self.phase = 0.0
                self._feedback_edge(edges)
                continue

            self.phase += gain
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


# ---- Lock point ------------------------------------------------------------

def lock_vctrl(params, band):
    """vctrl inside the band's tuning points where the ring runs at N times the reference, or None."""
    if str(band) not in params["bands"]:
        raise ValueError(f"band {band} is not in the parameter set")
    curve = TuningCurve(params["bands"][str(band)]["vctrl_v"], params["bands"][str(band)]["f_hz"])
    target = params["n_div"] * params["f_ref_hz"] / params["frequency_scale"]
    return curve.crossing(target)


def lock_bands(params):
    """Bands that can lock, each with its lock-point vctrl, in band order."""
    found = []
    for band in range(BANDS):
        vctrl = lock_vctrl(params, band)
        if vctrl is not None:
            found.append((band, vctrl))
    return found


def locked(params, band, step=0.0, offset=0.0):
    """A running loop at the band's lock point, half a period before the first reference edge,
    whose first feedback edge lags that reference edge by step seconds; vctrl starts offset
    volts from the lock point, which gives a frequency step as well. The set needs that band alone."""
    loop = CycleLoop(params, band, alone=True)
    vctrl = lock_vctrl(loop.params, band)
    if vctrl is None:
        raise ValueError(f"band {band} does not reach {loop.n_div} times the reference inside its points")
    if not abs(step) < loop.period / 2:
        raise ValueError(f"a phase step must be shorter than half a reference period, got {step:g} s")
    loop.vctrl = vctrl + offset
    loop.ring_on = True
    loop.set_bias(True)
    loop.set_detector(True)
    loop.time = -loop.period / 2
    loop.phase = 0.5 - step / loop.period
    return loop


# ---- Per-cycle linear model ------------------------------------------------

def _one_cycle(template, state, shift):
    """State (vctrl, offset, phase) half a period after a reference edge, one period on, with
    that period's reference edge delayed by shift; and the delay of its feedback edge."""
    loop = copy.copy(template)
    loop.since = {"up": 0.0, "down": 0.0}
    loop.pumping = {"up": False, "down": False}
    loop.transitions = []
    loop.inserted = []
    loop.up = loop.down = False
    loop.reset_at = None
    loop.vctrl, loop.offset, loop.phase = (float(value) for value in state)
    loop.time = loop.period / 2
    loop.reference_index = 1
    loop.reference_shift = shift
    edges = loop.advance(1.5 * loop.period)
    if loop.up or loop.down or loop.transitions or any(loop.pumping.values()):
        raise ValueError("a detector pulse is still open half a period after its edge")
    if len(edges) != 1:
        raise ValueError(f"{len(edges)} feedback edges in one reference period of the linearised loop")
    return np.array([loop.vctrl, loop.offset, loop.phase, edges[0] - loop.period])


def cycle_matrices(params, band):
    """A, B, C, D of the loop linearised per reference cycle at its lock point.

    The state is (vctrl, vbp offset, feedback phase in cycles) half a period
    after each reference edge. The input is the delay of the next reference
    edge and the output the delay of the feedback edge paired with it, both
    in seconds, so H(z) = C (zI - A)^-1 B + D. The output is the edge time
    itself rather than the phase state, because the ring's frequency moves
    the edge too; left out, it would add half a period of apparent delay.
    """
    template = locked(params, band)
    steps = np.array([LINEAR_STEPS["vctrl"], LINEAR_STEPS["offset"], LINEAR_STEPS["phase"]])

    # fixed point, which differs from (vctrl, 0, 0.5) when UP and DN differ
    state = np.array([template.vctrl, 0.0, 0.5])
    for _ in range(20):
        jacobian = _jacobian(template, state, steps)[:3]
        residual = _one_cycle(template, state, 0.0)[:3] - state
        state = state - np.linalg.solve(jacobian - np.eye(3), residual)
        if np.all(np.abs(residual) < steps * 1e-6):
            break
    else:
        raise ValueError(f"band {band}: the per-cycle loop has no fixed point near its lock point")

    jacobian = _jacobian(template, state, steps)
    shift = LINEAR_STEPS["reference"]
    column = (_one_cycle(template, state, shift) - _one_cycle(template, state, -shift)) / (2 * shift)
    return jacobian[:3], column[:3], jacobian[3], column[3]


def _jacobian(template, state, steps):
    columns = []
    for k, step in enumerate(steps):
        delta = np.zeros(3)
        delta[k] = step
        columns.append((_one_cycle(template, state + delta, 0.0)
                        - _one_cycle(template, state - delta, 0.0)) / (2 * step))
    return np.column_stack(columns)


# ---- Closed-loop transfer functions ----------------------------------------

def gains(params, band):
    """Loop gains at the band's lock point, as magnitudes: vctrl, K_v, K_p, I_cp1, I_cp2, g_mB."""
    params = check_params(params)
    vctrl = lock_vctrl(params, band)
    if vctrl is None:
        raise ValueError(f"band {band} does not reach {params['n_div']} times the reference inside its points")
    loop = CycleLoop(params, band)
    return {"vctrl":  vctrl,
            "kv":     abs(loop.curve.slope(vctrl)) * params["frequency_scale"],
            "kp":     abs(loop.kp) * params["frequency_scale"],
            "icp1":   0.5 * sum(loop.pump_currents(vctrl)),
            "icp2":   0.5 * sum(loop.pump_currents(vctrl, "icp2")),
            "gmb":    loop.conductance(vctrl)}


def continuous_figures(params, band):
    """omega_n, R_eff, zeta and f_p3 from the loop equations at the band's lock point."""
    params = check_params(params)
    g = gains(params, band)
    omega_n = math.sqrt(g["icp1"] * g["kv"] / (params["n_div"] * params["c1_f"]))
    r_eff = (g["icp2"] / g["icp1"]) * (g["kp"] / g["kv"]) / g["gmb"]
    return {**g,
            "omega_n": omega_n,
            "f_n":     omega_n / (2 * math.pi),
            "r_eff":   r_eff,
            "zeta":    r_eff * params["c1_f"] * omega_n / 2,
            "f_p3":    g["gmb"] / (2 * math.pi * params["c2_f"])}


def _continuous_open_loop(params, band, frequencies, figures=None):
    figures = continuous_figures(params, band) if figures is None else figures
    s = 2j * math.pi * np.asarray(frequencies, dtype=float)
    tau2 = params["c2_f"] / figures["gmb"]
    impedance = 1 / (s * params["c1_f"]) + figures["r_eff"] / (1 + s * tau2)
    return figures["kv"] * figures["icp1"] * impedance / (params["n_div"] * s)


def closed_loop(params, band, frequencies_hz, form="cycle"):
    """Magnitudes of the reference-to-output (low-pass) and ring-to-output (high-pass) transfers.

    Both are phase transfers normalised to the output, so the low-pass is 1
    at low frequency: a reference phase of x seconds gives x seconds at the
    output, and a ring phase disturbance is passed by the high-pass. With
    form "cycle" they come from the per-cycle model linearised at the
    band's lock point (H and 1 - H at z = exp(j 2 pi f T)), valid below half
    the reference frequency; with form "continuous" from the loop equations
    with the C2 pole.
    """
    params = check_params(params)
    frequencies = np.asarray(frequencies_hz, dtype=float)
    if frequencies.ndim != 1 or frequencies.size == 0 or not np.all(np.isfinite(frequencies)):
        raise ValueError("frequencies must be a non-empty list of finite numbers")
    if np.any(frequencies <= 0):
        raise ValueError("frequencies must be positive")
    if form == "continuous":
        open_loop = _continuous_open_loop(params, band, frequencies)
        return np.abs(open_loop / (1 + open_loop)), np.abs(1 / (1 + open_loop))
    if form != "cycle":
        raise ValueError(f"form must be cycle or continuous, got {form!r}")
    if np.any(frequencies > params["f_ref_hz"] / 2):
        raise ValueError("the per-cycle model holds only below half the reference frequency")
    response = _cycle_response(cycle_matrices(params, band), params["f_ref_hz"], frequencies)
    return np.abs(response), np.abs(1 - response)


def _cycle_response(matrices, f_ref, frequencies):
    a, b, c, d = matrices
    z = np.exp(2j * math.pi * np.asarray(frequencies, dtype=float) / f_ref)
    return np.array([c @ np.linalg.solve(point * np.eye(3) - a, b) + d for point in z])


# ---- Bandwidth and damping -------------------------------------------------

def bandwidth(magnitude, low, high):
    """Highest frequency in (low, high) where a low-pass magnitude falls through 1/sqrt(2)."""
    grid = np.geomspace(low, high, GRID_POINTS)
    values = magnitude(grid)
    level = 1 / math.sqrt(2)
    if values[-1] >= level:
        raise ValueError(f"the closed loop is still above -3 dB at {high:g} Hz")
    above = np.flatnonzero(values >= level)
    if above.size == 0:
        raise ValueError(f"the closed loop is below -3 dB already at {low:g} Hz")
    left, right = grid[above[-1]], grid[above[-1] + 1]
    for _ in range(60):
        middle = math.sqrt(left * right)
        if magnitude(np.array([middle]))[0] >= level:
            left = middle
        else:
            right = middle
    return math.sqrt(left * right)


def peak(magnitude, low, high):
    """Largest magnitude in (low, high), refined around the largest grid point."""
    grid = np.geomspace(low, high, GRID_POINTS)
    values = magnitude(grid)
    k = int(np.argmax(values))
    left, right = grid[max(k - 1, 0)], grid[min(k + 1, grid.size - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        first = right - ratio * (right - left)
        second = left + ratio * (right - left)
        if magnitude(np.array([first]))[0] >= magnitude(np.array([second]))[0]:
            right = second
        else:
            left = first
    return max(float(values[k]), float(magnitude(np.array([0.5 * (left + right)]))[0]))


def second_order_peak(zeta):
    """Peak magnitude of the type-II loop (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)."""
    x2 = (math.sqrt(1 + 8 * zeta**2) - 1) / (4 * zeta**2)
    return math.sqrt((1 + 4 * zeta**2 * x2) / ((1 - x2)**2 + 4 * zeta**2 * x2))


def equivalent_damping(peak_magnitude):
    """Damping of the type-II second-order loop with the same closed-loop peak, at most ZETA_CAP."""
    if peak_magnitude <= second_order_peak(ZETA_CAP):
        return ZETA_CAP
    low, high = 1e-3, ZETA_CAP
    for _ in range(100):
        middle = math.sqrt(low * high)
        if second_order_peak(middle) > peak_magnitude:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def band_figures(params, band):
    """Continuous and per-cycle figures of one band at its lock point.

    The damping that the rows use is the equivalent damping: that of the
    textbook type-II second-order loop whose closed-loop peak equals the
    peak of the per-cycle model, so the C2 pole, the sampling and the
    detector timing all count. The damping from the loop equations is kept
    as zeta beside it.
    """
    params = check_params(params)
    figures = continuous_figures(params, band)
    nyquist = params["f_ref_hz"] / 2
    low = 1e-4 * nyquist

    def continuous(frequencies):
        open_loop = _continuous_open_loop(params, band, frequencies, figures)
        return np.abs(open_loop / (1 + open_loop))

    matrices = cycle_matrices(params, band)
    dc = float(np.real(_cycle_response(matrices, params["f_ref_hz"], [0.0])[0]))
    if abs(dc - 1) > DC_GAIN_TOLERANCE:
        raise ValueError(f"band {band}: the linearised per-cycle loop has a DC gain of {dc:.6f}, not 1")

    def per_cycle(frequencies):
        return np.abs(_cycle_response(matrices, params["f_ref_hz"], frequencies))

    top = peak(per_cycle, low, nyquist)
    figures.update({
        "bw_continuous": bandwidth(continuous, low, 100 * nyquist),
        "bw":            bandwidth(per_cycle, low, nyquist),
        "peak_db":       20 * math.log10(top),
        "zeta_eq":       equivalent_damping(top),
        "poles":         np.abs(np.linalg.eigvals(matrices[0])),
    })
    if not np.all(figures["poles"] < 1):
        raise ValueError(f"band {band}: the per-cycle loop is unstable (pole magnitudes {figures['poles']})")
    return figures


def figures(params):
    """Row figures over every band that can lock, with the figures of each band."""
    params = check_params(params)
    bands = lock_bands(params)
    if not bands:
        raise ValueError("no band reaches N times the reference inside its tuning points")
    each = {band: band_figures(params, band) for band, _ in bands}
    return {"bw_min_mhz": min(f["bw"] for f in each.values()) / 1e6,
            "bw_max_mhz": max(f["bw"] for f in each.values()) / 1e6,
            "zeta_min":   min(f["zeta_eq"] for f in each.values()),
            "bands":      each}


# ---- Phase-step response ---------------------------------------------------

TAIL = 10


def trajectory(params, band, step, cycles, offset=0.0):
    """Phase error at the detector (feedback minus reference, seconds) at each of cycles reference
    edges after a phase step from lock, with vctrl at each reference edge. A vctrl offset
    adds a frequency step.

    step is where the first feedback edge would fall if nothing acted on the
    ring. A late edge comes a little earlier than that, because the UP pulse
    opened by the reference edge kicks vbp before the edge arrives.
    """
    if isinstance(cycles, bool) or int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a positive whole number, got {cycles!r}")
    loop = locked(params, band, step, offset)
    references = np.arange(int(cycles)) * loop.period
    edges = []
    vctrl = []
    for reference in references:
        edges += loop.advance(reference)
        vctrl.append(loop.vctrl)
    edges += loop.advance(references[-1] + loop.period / 2)
    if not edges:
        raise ValueError("the model gave no feedback edge")

    # nearest feedback edge to each reference edge, as the loop bench pairs them
    edges = np.array(edges)
    right = np.clip(np.searchsorted(edges, references), 0, edges.size - 1)
    left = np.clip(right - 1, 0, edges.size - 1)
    nearest = np.where(np.abs(edges[left] - references) <= np.abs(edges[right] - references),
                       edges[left], edges[right])
    errors = nearest - references
    if np.any(np.abs(errors) >= loop.period / 2):
        raise ValueError("the model slipped a cycle: a reference edge has no feedback edge within half a period")
    return errors, np.array(vctrl)


def read_transistor(path, period, least=2 * TAIL, times=False):
    """Phase errors (seconds) and vctrl of the transistor loop from the loop bench's CSV, one a
    reference cycle; with times, the reference edge times first."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")
    header = [name.strip() for name in lines[0].split(",")]
    if any(name not in header for name in ("time_ns", "phase_error_ps", "vctrl_v")):
        raise ValueError(f"{path}: needs columns time_ns, phase_error_ps and vctrl_v")
    edges, errors, levels = [], [], []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(header):
            raise ValueError(f"{path}: line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            edges.append(float(fields[header.index("time_ns")]) * 1e-9)
            errors.append(float(fields[header.index("phase_error_ps")]) * 1e-12)
            levels.append(float(fields[header.index("vctrl_v")]))
        except ValueError:
            raise ValueError(f"{path}: line {number} holds a non-numeric field") from None
    edges, errors, levels = np.array(edges), np.array(errors), np.array(levels)
    if errors.size < least:
        raise ValueError(f"{path}: {errors.size} cycles, at least {least} needed")
    if not all(np.all(np.isfinite(values)) for values in (edges, errors, levels)):
        raise ValueError(f"{path}: NaN or infinity")
    spacing = np.diff(edges)
    if np.any(np.abs(spacing - period) > 0.02 * period):
        raise ValueError(f"{path}: the errors are not one reference period apart (a cycle is missing)")
    return (edges, errors, levels) if times else (errors, levels)


def matching_step(params, band, first_error, offset=0.0):
    """Model step whose first error at the detector equals first_error."""
    step = first_error
    for _ in range(EDGE_ITERATIONS):
        first = trajectory(params, band, step, 1, offset)[0][0]
        if abs(first - first_error) < 1e-16:
            return step
        slope = (trajectory(params, band, step + 1e-13, 1, offset)[0][0] - first) / 1e-13
        step -= (first - first_error) / slope
    raise ValueError(f"no model step gives a first error of {first_error:g} s")


def start_offset(params, band, feedback_period):
    """vctrl offset from the band's lock point where the model's ring runs at N over the
    transistor's feedback period before the enable."""
    if not feedback_period > 0:
        raise ValueError("the feedback period must be positive")
    curve = TuningCurve(params["bands"][str(band)]["vctrl_v"], params["bands"][str(band)]["f_hz"])
    start = curve.crossing(params["n_div"] / feedback_period / params["frequency_scale"])
    if start is None:
        raise ValueError(f"band {band} does not run at {params['n_div'] / feedback_period:g} Hz inside its points")
    return start - lock_vctrl(params, band)


def compare(transistor, levels, params, band, feedback_period=None):
    """Largest per-cycle difference of the transistor and model step responses, each less its
    own final mean, as a percentage of the initial error; with the model's step, vctrl offset
    and trajectory.

    The model's vctrl at the first reference edge lies as far from its lock
    point as the transistor's first vctrl lies from the mean of its last
    cycles, so a ring that ran off frequency before the detector was enabled
    gives the model the same frequency step. Its first error at the detector
    is the transistor's too. Both are matched at the first reference edge
    rather than at the start, because an early feedback edge has already
    opened DN there, and a late one is read after the UP kick.

    With feedback_period, the transistor's feedback period before the
    enable, the model's vctrl starts instead where its ring runs at N over
    that period, so the frequency step does not rest on the two K_v agreeing.
    """
    transistor = np.asarray(transistor, dtype=float)
    levels = np.asarray(levels, dtype=float)
    first = float(transistor[0])
    if first == 0:
        raise ValueError("the transistor run starts with no phase error")
    params = check_params(params, band)
    lock = lock_vctrl(params, band)
    if feedback_period is not None:
        offset = start_offset(params, band, feedback_period)
        step = matching_step(params, band, first, offset)
    else:
        target = float(levels[0] - levels[-TAIL:].mean())
        offset = target
        for _ in range(EDGE_ITERATIONS):
            step = matching_step(params, band, first, offset)
            miss = target - (trajectory(params, band, step, 1, offset)[1][0] - lock)
            offset += miss
            if abs(miss) < 1e-10:
                break
        else:
            raise ValueError("no model start matches the transistor's first error and vctrl")
    model, vctrl = trajectory(params, band, step, transistor.size, offset)
    percent, worst = step_difference(transistor, model)
    return percent, worst, step, offset, model, vctrl


# ---- Three short runs ------------------------------------------------------

SIGNS = ("plus", "minus")


def three_run_compare(plus, minus, zero, params, band, feedback_period=None):
    """Model agreement of three short transistor runs from one locked state: a phase step of
    each sign and none. Each signed run less the run without a step, cycle by cycle, is that
    sign's response, with the static error and any drift common to the runs taken out. The
    model gives its own response to a step with the same first difference, likewise less its
    run without a step, from the vctrl where its ring runs at N over feedback_period (or from
    its lock point). Returns the worse sign's percentage and, for each sign, its percentage,
    worst cycle, step at the detector, model step and the two responses.

    Half the difference of the signed runs would hide a loop that answers the two signs
    differently, so each sign is compared on its own."""
    runs = [np.asarray(run, dtype=float) for run in (plus, minus, zero)]
    if any(run.ndim != 1 for run in runs) or len({run.size for run in runs}) != 1:
        raise ValueError("the three runs differ in length")
    if runs[0].size < TAIL:
        raise ValueError(f"{runs[0].size} cycles, at least {TAIL} needed")
    if not all(np.all(np.isfinite(run)) for run in runs):
        raise ValueError("a run holds NaN or infinity")
    params = check_params(params, band)
    offset = 0.0 if feedback_period is None else start_offset(params, band, feedback_period)
    cycles = runs[0].size
    base = trajectory(params, band, 0.0, cycles, offset)[0]

    signs = {}
    for sign, run, direction in zip(SIGNS, runs[:2], (1, -1)):
        response = run - runs[2]
        if not direction * response[0] > 0:
            raise ValueError(f"the {sign} run starts {response[0] * 1e12:+.3g} ps from the run without a step, "
                             f"not on its own side")
        step = matching_step(params, band, response[0] + base[0], offset)
        model = trajectory(params, band, step, cycles, offset)[0] - base
        percent, worst = short_difference(response, model)
        signs[sign] = {"percent": percent, "worst": worst, "first": float(response[0]), "step": step,
                       "response": response, "model": model}
    return max(entry["percent"] for entry in signs.values()), signs


def one_shot_margin(params, first):
    """One-shot limit less the detector's pulse for a step of first seconds (the step plus
    the reset pulse), or None when the set holds no limit."""
    limit = params.get("kick_limit_s")
    if limit is None:
        return None
    return limit - (abs(first) + params.get("reset_pulse_s", params["detector_delay_s"]))


def short_difference(response, model):
    """Largest per-cycle difference of a short transistor response and the model's, as a
    percentage of the transistor's first error; with the cycle where it falls."""
    response = np.asarray(response, dtype=float)
    model = np.asarray(model, dtype=float)[:response.size]
    if response.ndim != 1 or response.shape != model.shape:
        raise ValueError("the model trajectory is shorter than the transistor's")
    if response.size < TAIL:
        raise ValueError(f"{response.size} cycles, at least {TAIL} needed")
    if not np.all(np.isfinite(response)) or not np.all(np.isfinite(model)):
        raise ValueError("a trajectory holds NaN or infinity")
    if response[0] == 0:
        raise ValueError("the transistor run starts with no phase error")
    difference = response - model
    worst = int(np.argmax(np.abs(difference)))
    return 100 * abs(difference[worst]) / abs(response[0]), worst


def step_difference(transistor, model):
    """Largest per-cycle difference of two phase-error trajectories, each less the mean of its last
    TAIL cycles, as a percentage of the transistor's first error; with the cycle where it falls."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.ndim != 1 or transistor.shape != model.shape:
        raise ValueError("the two trajectories differ in length")
    if transistor.size < 2 * TAIL:
        raise ValueError(f"{transistor.size} cycles, at least {2 * TAIL} needed")
    if not np.all(np.isfinite(transistor)) or not np.all(np.isfinite(model)):
        raise ValueError("a trajectory holds NaN or infinity")
    if transistor[0] == 0:
        raise ValueError("the transistor run starts with no phase error")
    difference = (transistor - transistor[-TAIL:].mean()) - (model - model[-TAIL:].mean())
    worst = int(np.argmax(np.abs(difference)))
    return 100 * abs(difference[worst]) / abs(transistor[0]), worst


# ---- Command line ----------------------------------------------------------

USAGE = """usage: loop.py figures PARAMS.json
       loop.py step PARAMS.json STEP_PS CYCLES OUT.csv [--band B] [--offset MV]
       loop.py compare TRAN.csv PARAMS.json [--band B] [--fb-period S] [--out MODEL.csv]
       loop.py three PLUS.csv MINUS.csv ZERO.csv PARAMS.json [--band B] [--fb-period S] [--out MODEL.csv]"""


def _band_of(path, options):
    """Band of --band, or else the lock_band of the parameter file."""
    if "--band" in options:
        text = options["--band"]
        if not text.isdigit() or not 0 <= int(text) < BANDS:
            raise ValueError(f"--band must be 0 to {BANDS - 1}, got {text!r}")
        return int(text)
    params = read_json(path)
    band = params.get("lock_band") if isinstance(params, dict) else None
    if band is None:
        raise ValueError(f"{path}: no --band given and the parameters hold no lock_band")
    if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < BANDS:
        raise ValueError(f"{path}: lock_band must be a band number 0 to 7")
    return band


def _write_trajectory(path, period, errors, vctrl):
    with open(path, "w") as handle:
        handle.write("time_ns,phase_error_ps,vctrl_v\n")
        for k, (error, level) in enumerate(zip(errors, vctrl)):
            handle.write(f"{k * period * 1e9:.4f},{error * 1e12:.3f},{level:.5f}\n")


def main(arguments):
    if not arguments:
        raise SystemExit(USAGE)
    command, rest = arguments[0], arguments[1:]
    positional = []
    options = {}
    words = iter(rest)
    for word in words:
        if word.startswith("--"):
            options[word] = next(words, None)
        else:
            positional.append(word)
    known = {"figures": (1, set()), "step": (4, {"--band", "--offset"}),
             "compare": (2, {"--band", "--out", "--fb-period"}), "three": (4, {"--band", "--out", "--fb-period"})}
    if (command not in known or len(positional) != known[command][0]
            or not set(options) <= known[command][1] or None in options.values()):
        raise SystemExit(USAGE)
    try:
        if command == "figures":
            result = figures(read_params(positional[0]))
            print(f"bw_min_mhz = {result['bw_min_mhz']:.4g}")
            print(f"bw_max_mhz = {result['bw_max_mhz']:.4g}")
            print(f"zeta_min = {result['zeta_min']:.4g}")
            for band, f in result["bands"].items():
                print(f"# band {band}: vctrl {f['vctrl']:.4f} V, K_v {f['kv'] / 1e9:.2f} GHz/V,"
                      f" K_p {f['kp'] / 1e9:.2f} GHz/V, I_cp1 {f['icp1'] * 1e6:.3f} uA,"
                      f" I_cp2 {f['icp2'] * 1e6:.2f} uA")
                print(f"#   equations: f_n {f['f_n'] / 1e6:.3f} MHz, R_eff {f['r_eff'] / 1e3:.2f} kOhm,"
                      f" zeta {f['zeta']:.3f}, f_p3 {f['f_p3'] / 1e6:.1f} MHz,"
                      f" bandwidth {f['bw_continuous'] / 1e6:.3f} MHz")
                print(f"#   per cycle: bandwidth {f['bw'] / 1e6:.3f} MHz, peak {f['peak_db']:.3f} dB,"
                      f" equivalent zeta {f['zeta_eq']:.3f}")
            params = read_params(positional[0])
            missing = [band for band in range(BANDS) if band not in result["bands"]]
            if missing:
                print(f"# bands that cannot lock at {params['corner']}: {' '.join(map(str, missing))}")
        elif command == "step":
            band = _band_of(positional[0], options)
            params = read_params(positional[0], band)
            step = float(positional[1]) * 1e-12
            cycles = int(positional[2])
            offset = float(options.get("--offset", "0")) * 1e-3
            errors, vctrl = trajectory(params, band, step, cycles, offset)
            _write_trajectory(positional[3], 1 / params["f_ref_hz"], errors, vctrl)
            print(f"# band {band}, step {step * 1e12:.1f} ps, vctrl {offset * 1e3:+.3f} mV from lock,"
                  f" {cycles} cycles written to {positional[3]}")
        elif command == "compare":
            band = _band_of(positional[1], options)
            params = read_params(positional[1], band)
            transistor, levels = read_transistor(positional[0], 1 / params["f_ref_hz"])
            period = float(options["--fb-period"]) if "--fb-period" in options else None
            percent, worst, step, offset, model, vctrl = compare(transistor, levels, params, band, period)
            if "--out" in options:
                _write_trajectory(options["--out"], 1 / params["f_ref_hz"], model, vctrl)
            print(f"model_err_pct = {percent:.4g}")
            print(f"# band {band}, first error {transistor[0] * 1e12:.1f} ps (model step {step * 1e12:.1f} ps),"
                  f" vctrl {offset * 1e3:+.3f} mV from lock"
                  f" ({'from the feedback period' if period else 'from the vctrl record'}), {transistor.size} cycles,"
                  f" largest difference at cycle {worst}")
        else:
            band = _band_of(positional[3], options)
            params = read_params(positional[3], band)
            reference = 1 / params["f_ref_hz"]
            records = [read_transistor(path, reference, TAIL, times=True) for path in positional[:3]]
            edges = [record[0] for record in records]
            if len({edge.size for edge in edges}) != 1:
                raise ValueError("the three runs hold different numbers of cycles")
            if np.max(np.abs(edges[0] - edges[2])) > reference / 4 or np.max(np.abs(edges[1] - edges[2])) > reference / 4:
                raise ValueError("the reference edges of the three runs do not pair cycle by cycle")
            period = float(options["--fb-period"]) if "--fb-period" in options else None
            percent, signs = three_run_compare(*(record[1] for record in records), params, band, period)
            if "--out" in options:
                with open(options["--out"], "w") as handle:
                    handle.write("cycle,plus_ps,model_plus_ps,minus_ps,model_minus_ps\n")
                    for k in range(edges[0].size):
                        handle.write(f"{k}," + ",".join(f"{signs[sign][key][k] * 1e12:.3f}"
                                                          for sign in SIGNS for key in ("response", "model")) + "\n")
            print(f"model_err_pct = {percent:.4g}")
            for sign in SIGNS:
                entry = signs[sign]
                margin = one_shot_margin(params, entry["first"])
                clip = ("no one-shot limit in the set" if margin is None else
                        f"{margin * 1e12:.1f} ps inside the one-shot's limit with the reset pulse" if margin > 0 else
                        f"{-margin * 1e12:.1f} ps beyond the one-shot's limit with the reset pulse, clipped in the model")
                print(f"# {sign}: {entry['percent']:.2f} % at cycle {entry['worst']}, step at the detector"
                      f" {entry['first'] * 1e12:+.2f} ps (model step {entry['step'] * 1e12:+.2f} ps), {clip}")
                print(f"model_err_{sign}_pct = {entry['percent']:.4g}")
            print(f"# band {band}, model vctrl from {'the feedback period' if period else 'its lock point'},"
                  f" {edges[0].size} cycles")
    except ValueError as problem:
        raise SystemExit(f"loop.py: {problem}") from None


if __name__ == "__main__":
    main(sys.argv[1:])
