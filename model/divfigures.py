# ----------------------------------------------------------------------------
# divfigures.py  detector, divider and phase buffer bench figures
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.measure import crossings, divide_counts, duty_cycle, edge_delay, last_pulse, read_wrdata, supply_power


def detector(path, vdd):
    """Widths of the last UP and DN pulses, reference-to-UP delay and the skews of UP to UPB,
    DN to DNB and UP to DN, in seconds."""
    wave = read_wrdata(path, ["ref", "fb", "up", "upb", "dn", "dnb"])
    half = vdd / 2
    (up_at, up_width), (dn_at, dn_width) = last_pulse(*wave["up"], half), last_pulse(*wave["dn"], half)
    upb_at = last_pulse(*wave["upb"], half, "low")[0]
    dnb_at = last_pulse(*wave["dnb"], half, "low")[0]
    delay = edge_delay(crossings(*wave["ref"], half, "rise"), [up_at])
    return {"up": up_width, "dn": dn_width, "clk_to_up": delay, "up_upb": abs(up_at - upb_at),
            "dn_dnb": abs(dn_at - dnb_at), "up_dn": abs(up_at - dn_at)}


def divider(path, vdd):
    """Converter input cycles in each divider period after the first; none when the
    divider gave fewer than four edges, as it does above its top frequency."""
    wave = read_wrdata(path, ["diff", "clk", "fb"])
    output = crossings(*wave["fb"], vdd / 2, "rise")
    if output.size < 4:
        return []
    return divide_counts(crossings(*wave["diff"], 0.0, "rise"), output)


def buffers(path, vdd, period, cycles=8):
    """Delays of both buffers, their duty cycles and the power of eight, over the last cycles.
    The record holds one buffer of each polarity, so eight take four times its supply power."""
    wave = read_wrdata(path, ["diff", "p", "n", "ib"])
    t = wave["diff"][0]
    start = t[-1] - cycles * period

    def late(name, edge):
        found = crossings(*wave[name], vdd / 2, edge)
        return found[found > start]

    return {"delay_p": edge_delay(crossings(*wave["diff"], 0.0, "rise"), late("p", "rise")),
            "delay_n": edge_delay(crossings(*wave["diff"], 0.0, "fall"), late("n", "rise")),
            "duty_p": duty_cycle(late("p", "rise"), late("p", "fall"), period),
            "duty_n": duty_cycle(late("n", "rise"), late("n", "fall"), period),
            "power8": 4 * supply_power(t, wave["ib"][1], vdd, start, t[-1])}


# ---- Command line ----------------------------------------------------------

USAGE = "usage: divfigures.py detector WAVE VDD | divider WAVE VDD | buffers WAVE VDD PERIOD"


def main(arguments):
    if not arguments:
        raise SystemExit(USAGE)
    step = arguments[0]
    try:
        if step == "detector" and len(arguments) == 3:
            for name, value in detector(arguments[1], float(arguments[2])).items():
                print(f"{name}_ps = {value * 1e12:.1f}")
        elif step == "divider" and len(arguments) == 3:
            counts = divider(arguments[1], float(arguments[2]))
            print(f"counts = {','.join(str(count) for count in counts) or 'none'}")
            print(f"exact = {int(set(counts) == {16})}")
        elif step == "buffers" and len(arguments) == 4:
            figures = buffers(arguments[1], float(arguments[2]), float(arguments[3]))
            print(f"buf_delay_p_ps = {figures['delay_p'] * 1e12:.1f}")
            print(f"buf_delay_n_ps = {figures['delay_n'] * 1e12:.1f}")
            print(f"buf_skew_ps = {abs(figures['delay_p'] - figures['delay_n']) * 1e12:.1f}")
            print(f"buf_duty_p_pct = {figures['duty_p'] * 100:.1f}")
            print(f"buf_duty_n_pct = {figures['duty_n'] * 100:.1f}")
            print(f"buf_power8_mw = {figures['power8'] * 1e3:.3f}")
        else:
            raise SystemExit(f"divfigures.py: bad arguments {arguments}\n{USAGE}")
    except ValueError as problem:
        raise SystemExit(f"divfigures.py {step}: {problem}") from None


if __name__ == "__main__":
    main(sys.argv[1:])
