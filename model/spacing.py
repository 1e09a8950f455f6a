# ----------------------------------------------------------------------------
# spacing.py  ring phase spacing and device mismatch decks
# ----------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.measure import crossings, read_wrdata

PHASES = 8
STAGES = 4
PERIOD = 250e-12
SIGMA_ONE_FIN = 0.015
HYSTERESIS = 0.005
LEAST_CYCLES = 3


# ---- Mismatch netlist --------------------------------------------------------

def read_subckts(paths):
    """Subcircuits of SPICE files as name -> (ports, parameters, body lines), names lower case."""
    subckts = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise ValueError(f"{path}: no such file")
        lines = []
        for raw in path.read_text(errors="replace").splitlines():
            line = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("*") else ""
            if line.lstrip().startswith("+") and lines:
                lines[-1] += " " + line.lstrip()[1:].strip()
            elif line.strip():
                lines.append(line.strip())

        current = None
        for line in lines:
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise ValueError(f"{path}: .subckt {words[1]} inside .subckt {current[0]}")
                if len(words) < 2:
                    raise ValueError(f"{path}: .subckt without a name")
                ports = [word for word in words[2:] if "=" not in word]
                parameters = [word for word in words[2:] if "=" in word]
                current = (words[1].lower(), ports, parameters, [])
            elif keyword == ".ends":
                if current is None:
                    raise ValueError(f"{path}: .ends outside a subcircuit")
                name, ports, parameters, body = current
                if name in subckts:
                    raise ValueError(f"{path}: subcircuit {name} defined twice")
                subckts[name] = (ports, parameters, body)
                current = None
            elif current is not None:
                current[3].append(line)
        if current is not None:
            raise ValueError(f"{path}: .subckt {current[0]} has no .ends")
    return subckts


def instance_cell(words):
    """Subcircuit named on an instance line, the last word that is not a parameter."""
    names = [word for word in words[1:] if "=" not in word]
    if len(names) < 2:
        raise ValueError(f"instance {words[0]} names no subcircuit")
    return names[-1].lower()


def fin_count(words):
    for word in words:
        found = re.fullmatch(r"nfin=(\d+)", word, re.IGNORECASE)
        if found:
            return int(found.group(1))
    raise ValueError(f"device {words[0]} has no whole-number nfin")


def mismatch_netlist(subckts, top, seed, sigma=SIGMA_ONE_FIN):
    """Text of top and every subcircuit below it, copied once for each instance, with a
    delvtrand of sigma / sqrt(nfin) drawn for every device; seed 0 gives every device zero.

    Returns the text, the name of the copy of top and a list of (device path, nfin, delvtrand).
    """
    if seed < 0:
        raise ValueError("the seed must not be negative")
    top = top.lower()
    if top not in subckts:
        raise ValueError(f"no subcircuit {top}")
    generator = np.random.default_rng(seed)
    devices = []
    blocks = []

    def copy(name, path):
        ports, parameters, body = subckts[name]
        unique = name if not path else f"{name}__{path}"
        lines = []
        for line in body:
            words = line.split()
            kind = words[0][0].lower()
            if kind == "x":
                cell = instance_cell(words)
                if cell not in subckts:
                    raise ValueError(f"{name}: instance {words[0]} of unknown subcircuit {cell}")
                inner = f"{path}_{words[0].lower()}" if path else words[0].lower()
                position = max(index for index, word in enumerate(words) if word.lower() == cell)
                words[position] = copy(cell, inner)
                lines.append(" ".join(words))
            elif kind == "n":
                fins = fin_count(words)
                if any(word.lower().startswith("delvtrand=") for word in words):
                    raise ValueError(f"{name}: device {words[0]} already carries a delvtrand")
                shift = 0.0 if seed == 0 else sigma / math.sqrt(fins) * generator.standard_normal()
                devices.append((f"{path}.{words[0].lower()}" if path else words[0].lower(), fins, shift))
                lines.append(f"{line} delvtrand={shift:.6e}")
            elif kind == "m":
                raise ValueError(f"{name}: device {words[0]} is not a BSIM-CMG instance")
            else:
                lines.append(line)
        header = " ".join([".subckt", unique, *ports, *parameters])
        blocks.append("\n".join([header, *lines, f".ends {unique}"]))
        return unique

    name = copy(top, "")
    if not devices:
        raise ValueError(f"{top} holds no device")
    return "\n\n".join(blocks) + "\n", name, devices


# ---- Phase spacing ---------------------------------------------------------

def hysteresis_edges(t, v, level=HYSTERESIS):
    """Rising and falling zero crossings of v that each pass from beyond -level to beyond +level."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    state = np.where(v < -level, -1, np.where(v > level, 1, 0))
    marked = np.flatnonzero(state)
    edges = {"rise": [], "fall": []}
    for first, second in zip(marked[:-1], marked[1:]):
        if state[first] == state[second]:
            continue
        edge = "rise" if state[second] > 0 else "fall"
        edges[edge].append(crossings(t[first:second + 1], v[first:second + 1], 0.0, edge)[-1])
    return np.array(edges["rise"]), np.array(edges["fall"])


def phase_events(t, outputs, start):
    """Phase crossings from start on, as an array of cycles by eight phases.

    Phase k (k < 4) is the rising crossing of stage k's output p_k - n_k, phase k + 4 its
    falling crossing. Every crossing after the first phase-0 crossing from start must come
    in phase order, or the record fails.
    """
    if len(outputs) != STAGES:
        raise ValueError(f"{len(outputs)} stage outputs, expected {STAGES}")
    labelled = []
    for stage, v in enumerate(outputs):
        rise, fall = hysteresis_edges(t, v)
        labelled += [(edge, stage) for edge in rise] + [(edge, stage + STAGES) for edge in fall]
    labelled = sorted(item for item in labelled if item[0] >= start)
    first = next((index for index, (_, phase) in enumerate(labelled) if phase == 0), None)
    if first is None:
        raise ValueError(f"no phase-0 crossing after {start:g} s")
    labelled = labelled[first:]
    whole = (len(labelled) - 1) // PHASES
    if whole < 1:
        raise ValueError("no whole cycle of crossings")
    labelled = labelled[:whole * PHASES + 1]
    for index, (edge, phase) in enumerate(labelled):
        if phase != index % PHASES:
            raise ValueError(f"crossing at {edge:g} s is phase {phase}, expected phase {index % PHASES}")
    return np.array([edge for edge, _ in labelled])


def spacing_errors(events, period=PERIOD):
    """Spacing of each adjacent phase pair less period / 8, by cycle, with each cycle's
    spacings scaled to the period.

    The bench runs the ring at a fixed vctrl, where mismatch moves its frequency a little;
    in the loop that offset is tuned out, so each measured cycle is scaled to the period.
    """
    events = np.asarray(events, dtype=float)
    if events.ndim != 1 or events.size < PHASES + 1 or (events.size - 1) % PHASES:
        raise ValueError("the crossings do not make whole cycles")
    if np.any(np.diff(events) <= 0):
        raise ValueError("the crossings are not in time order")
    if not period > 0:
        raise ValueError("the period must be positive")
    cycles = (events.size - 1) // PHASES
    spacing = np.diff(events).reshape(cycles, PHASES)
    measured = spacing.sum(axis=1, keepdims=True)
    return spacing * period / measured - period / PHASES, measured[:, 0]


def record_spacing(path, start, period=PERIOD):
    """Worst spacing error, its pair, the cycles, and the mean measured period of a record
    (wrdata t d0 t d1 t d2 t d3, d_k = p_k - n_k), from start on."""
    names = [f"d{stage}" for stage in range(STAGES)]
    wave = read_wrdata(path, names)
    t = wave["d0"][0]
    for name in names[1:]:
        if wave[name][0].size != t.size or np.any(wave[name][0] != t):
            raise ValueError(f"{path}: the time of {name} differs from that of d0")
    if not t[0] <= start < t[-1]:
        raise ValueError(f"{path}: start {start:g} s lies outside the record")
    events = phase_events(t, [wave[name][1] for name in names], start)
    errors, measured = spacing_errors(events, period)
    if errors.shape[0] < LEAST_CYCLES:
        raise ValueError(f"{path}: {errors.shape[0]} whole cycles after {start:g} s, need {LEAST_CYCLES}")
    cycle, pair = np.unravel_index(np.argmax(np.abs(errors)), errors.shape)
    raw = np.diff(events).reshape(errors.shape) - period / PHASES
    return {"err_ps": abs(errors[cycle, pair]) * 1e12, "signed_ps": errors[cycle, pair] * 1e12,
            "pair": int(pair), "cycles": int(errors.shape[0]), "period_ps": float(measured.mean()) * 1e12,
            "raw_ps": float(np.max(np.abs(raw))) * 1e12}


def worst_of(figures):
    """Largest of per-seed figures given as SEED=PS pairs, and its seed."""
    if not figures:
        raise ValueError("no seed figures")
    parsed = []
    for pair in figures:
        seed, sign, value = pair.partition("=")
        try:
            seed, value = int(seed), float(value)
        except ValueError:
            raise ValueError(f"bad seed figure {pair!r}") from None
        if not sign or not math.isfinite(value) or value < 0:
            raise ValueError(f"bad seed figure {pair!r}")
        parsed.append((value, seed))
    value, seed = max(parsed)
    return value, seed


# ---- Command line ----------------------------------------------------------

USAGE = ("usage: spacing.py mismatch OUT DEVICES.csv TOP SEED SIGMA FILE... | measure WAVE START"
         " | worst SEED=PS...")


def main(arguments):
    if not arguments:
        raise SystemExit(USAGE)
    step = arguments[0]
    try:
        if step == "mismatch" and len(arguments) >= 7:
            out, table, top, seed, sigma = arguments[1:6]
            text, name, devices = mismatch_netlist(read_subckts(arguments[6:]), top, int(seed), float(sigma))
            Path(out).write_text(f"* {top} with device mismatch of seed {seed}, written by model/spacing.py\n\n"
                                 + text)
            rows = "".join(f"{path},{fins},{shift:.6e}\n" for path, fins, shift in devices)
            Path(table).write_text("device,nfin,delvtrand\n" + rows)
            print(f"top = {name}")
            print(f"devices = {len(devices)}")
        elif step == "measure" and len(arguments) == 3:
            result = record_spacing(arguments[1], float(arguments[2]))
            print(f"err_ps = {result['err_ps']:.4f}")
            print(f"signed_ps = {result['signed_ps']:.4f}")
            print(f"pair = {result['pair']}")
            print(f"cycles = {result['cycles']}")
            print(f"period_ps = {result['period_ps']:.4f}")
            print(f"raw_ps = {result['raw_ps']:.4f}")
        elif step == "worst" and len(arguments) >= 2:
            value, seed = worst_of(arguments[1:])
            print(f"err_ps = {value:.4f}")
            print(f"seed = {seed}")
        else:
            raise SystemExit(f"spacing.py: bad arguments {arguments}\n{USAGE}")
    except ValueError as problem:
        raise SystemExit(f"spacing.py {step}: {problem}") from None


if __name__ == "__main__":
    main(sys.argv[1:])
