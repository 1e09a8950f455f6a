# ----------------------------------------------------------------------------
# pump.py  charge pump figures from ngspice wrdata output
# ----------------------------------------------------------------------------
"""Figures of the charge pump bench.

Currents are taken as delivered by the pump into its output (positive raises
the output), so UP reads negative and DN positive.
"""

import sys

import numpy as np


def read_table(path, columns):
    """Rows of a wrdata file as an array with exactly `columns` columns."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    if not lines:
        raise ValueError(f"{path} is empty")
    for number, fields in enumerate(lines, 1):
        if len(fields) != columns:
            raise ValueError(f"{path} line {number}: {len(fields)} columns, expected {columns}")
    try:
        return np.array([[float(x) for x in fields] for fields in lines])
    except ValueError as error:
        raise ValueError(f"{path}: non-numeric field") from error


def mismatch(i_up, i_dn):
    """(|I_up| - |I_dn|) over their mean, elementwise."""
    up = np.abs(np.asarray(i_up, dtype=float))
    dn = np.abs(np.asarray(i_dn, dtype=float))
    mean = (up + dn) / 2
    if np.any(mean <= 0):
        raise ValueError("zero pump current")
    return (up - dn) / mean


def match_window(volts, ratio, tolerance=0.10):
    """Widest contiguous span of volts over which |ratio| <= tolerance."""
    volts = np.asarray(volts, dtype=float)
    ratio = np.asarray(ratio, dtype=float)
    if volts.size != ratio.size or volts.size < 2:
        raise ValueError("need matching arrays of at least two points")
    if np.any(np.diff(volts) <= 0):
        raise ValueError("volts must rise")
    inside = np.abs(ratio) <= tolerance
    best = None
    start = None
    for k, flag in enumerate(np.append(inside, False)):
        if flag and start is None:
            start = k
        elif not flag and start is not None:
            if best is None or volts[k - 1] - volts[start] > best[1] - best[0]:
                best = (volts[start], volts[k - 1])
            start = None
    if best is None:
        raise ValueError("currents never match within tolerance")
    return best


def charge(t, current, start, stop):
    """Integral of current over [start, stop] by the trapezoid rule."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.size != current.size or t.size < 2:
        raise ValueError("need matching arrays of at least two points")
    if np.any(np.diff(t) < 0):
        raise ValueError("time must not fall")
    slack = 1e-6 * (t[-1] - t[0])
    if start < t[0] - slack or stop > t[-1] + slack or stop <= start:
        raise ValueError("window outside the waveform")
    start, stop = max(start, t[0]), min(stop, t[-1])
    grid = np.union1d(t[(t > start) & (t < stop)], [start, stop])
    return float(np.trapezoid(np.interp(grid, t, current), grid))


def floor_voltage(volts, i_up, fraction=0.01):
    """Lowest output at which the UP current is still `fraction` of its largest."""
    volts = np.asarray(volts, dtype=float)
    up = np.abs(np.asarray(i_up, dtype=float))
    if volts.size != up.size or volts.size < 2 or np.any(np.diff(volts) <= 0):
        raise ValueError("need rising volts and matching currents")
    alive = np.nonzero(up >= fraction * up.max())[0]
    if alive.size == 0 or up.max() <= 0:
        raise ValueError("no UP current")
    return float(volts[alive[0]])


# ---- bench report -----------------------------------------------------------

def replica_middle(dc_path, limit=0.010):
    """Middle of the vctrl span where vbp stays within `limit` of vctrl."""
    dc = read_table(dc_path, 18)
    vctrl, vbp = dc[:, 0], dc[:, 17]
    tuned = vctrl[np.abs(vbp - vctrl) <= limit]
    if tuned.size == 0:
        raise ValueError("replica bias never holds vbp on vctrl")
    return float((tuned[0] + tuned[-1]) / 2)


def report(dc_path, tran_path, tstop, period, vctrl_tran):
    """Print the bench figures; dc and tran files as written by bench/pump.tcl."""
    dc = read_table(dc_path, 18)
    vctrl = dc[:, 0]
    idle, up, dn = dc[:, 1], dc[:, 3], dc[:, 5]
    up_p, dn_p = dc[:, 7], dc[:, 9]
    vbn, mirror = dc[:, 11], dc[:, 13]
    supply = dc[:, 15]
    vbp = dc[:, 17]

    tuned = np.abs(vbp - vctrl) <= 0.010
    if not np.any(tuned):
        raise ValueError("replica bias never holds vbp on vctrl")
    ratio = mismatch(up, dn)
    low, high = match_window(vctrl[tuned], ratio[tuned])
    print("# vctrl_v  vbn_v  mirror_v  i_up_ua  i_dn_ua  match_pct  idle_na  pump_p_up_ua  pump_p_dn_ua")
    for k in np.nonzero(tuned)[0]:
        print(f"# {vctrl[k]:.3f}  {vbn[k]:.3f}  {mirror[k]:.3f}  {-up[k]*1e6:7.3f}  {dn[k]*1e6:7.3f}"
              f"  {ratio[k]*100:6.1f}  {idle[k]*1e9:8.2f}  {-up_p[k]*1e6:8.2f}  {dn_p[k]*1e6:8.2f}")
    print(f"replica_window_low_v = {vctrl[tuned][0]:.3f}")
    print(f"replica_window_high_v = {vctrl[tuned][-1]:.3f}")
    print(f"match_window_low_v = {low:.3f}")
    print(f"match_window_high_v = {high:.3f}")
    floor = floor_voltage(vctrl, up)
    print(f"up_floor_v = {floor:.3f}")

    tran = read_table(tran_path, 4)
    t = tran[:, 0]
    if t[-1] < tstop * (1 - 1e-6):
        raise ValueError(f"transient stopped at {t[-1]:.4g} s, before {tstop:.4g} s")
    k = int(np.argmin(np.abs(vctrl - vctrl_tran)))
    icp = (abs(up[k]) + abs(dn[k])) / 2
    icp_p = (abs(up_p[k]) + abs(dn_p[k])) / 2
    q = charge(t, tran[:, 1], tstop - period, tstop)
    q_p = charge(t, tran[:, 3], tstop - period, tstop)
    print(f"offset_vctrl_v = {vctrl[k]:.3f}")
    print(f"offset_charge_fc = {q*1e15:.4f}")
    print(f"offset_equiv_ps = {q/icp*1e12:.2f}")
    print(f"pump_p_offset_charge_fc = {q_p*1e15:.4f}")
    print(f"pump_i_ua = {icp*1e6:.3f}")
    print(f"pump_p_ua = {icp_p*1e6:.3f}")
    print(f"pump_power_uw = {supply[k]*1e6:.2f}")


if __name__ == "__main__":
    try:
        if len(sys.argv) == 3 and sys.argv[1] == "middle":
            print(f"vctrl = {replica_middle(sys.argv[2]):.4f}")
        elif len(sys.argv) == 7 and sys.argv[1] == "report":
            report(sys.argv[2], sys.argv[3], float(sys.argv[4]), float(sys.argv[5]), float(sys.argv[6]))
        else:
            sys.exit("usage: pump.py middle DC_FILE | report DC_FILE TRAN_FILE TSTOP PERIOD VCTRL")
    except ValueError as error:
        sys.exit(f"pump: {error}")
