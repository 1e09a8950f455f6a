# ----------------------------------------------------------------------------
# test_loopfigures.py  loop bench steps on synthetic loop records
# ----------------------------------------------------------------------------

import json

import numpy as np
import pytest

from model import loopfigures

PERIOD = 4e-9
ENABLE = 10e-9
VDD = 0.7


def square(t, edges, width=2e-9, rise=20e-12):
    """Pulses of the given width starting at each edge, with linear edges."""
    level = np.zeros(t.size)
    for edge in edges:
        level = np.maximum(level, np.clip((t - edge) / rise, 0, 1) * np.clip((edge + width - t) / rise + 1, 0, 1))
    return VDD * level


def loop_record(path, stop=200e-9, step=5e-12, initial=250e-12, final=-3e-12, tau=10e-9,
                spur_rad=0.02, supply_ma=1.5, fb_edges=None, chirp=0.0, slow=(0.0, 1e-9), follow=0.0):
    """Loop record (t ref t fb t vctrl t vbp t ring t supply) of a loop settling from a phase step.
    Every pulse crosses half the supply 10 ps after its listed edge. The ring's frequency moves
    by the share chirp each second. A slow pole (share of the step, time constant) takes its
    share from the fast one, and the ring's tone grows by follow radians for each second of
    error left against the final one."""

    def remaining(when):
        since = np.maximum(when - ENABLE, 0.0)
        share, constant = slow
        return initial * ((1 - share) * np.exp(-since / tau) + share * np.exp(-since / constant))

    t = np.arange(0.0, stop + step / 2, step)
    ref_edges = np.arange(2e-9, stop - 2e-9, PERIOD)
    if fb_edges is None:
        fb_edges = ref_edges + final + remaining(ref_edges)
    tone = spur_rad + follow * remaining(t)
    ring = np.sin(2 * np.pi * 4e9 * (t + chirp * t ** 2 / 2) + tone * np.sin(2 * np.pi * 250e6 * t))
    columns = [square(t, ref_edges), square(t, fb_edges), np.full(t.size, 0.4), np.full(t.size, 0.41),
               0.2 * ring, np.full(t.size, -supply_ma * 1e-3)]
    np.savetxt(path, np.column_stack([value for column in columns for value in (t, column)]), fmt="%.9e")
    return path


@pytest.fixture(scope="module")
def record(tmp_path_factory):
    return loop_record(tmp_path_factory.mktemp("loop") / "loop.txt")


# ---- Figures ---------------------------------------------------------------

def test_figures_of_a_settling_loop(record, tmp_path):
    figures, notes = loopfigures.loop_figures(record, tmp_path / "lock.csv", VDD, ENABLE, PERIOD, 10)
    # 250 ps decaying with 10 ns enters 5 ps after 10 ln 50 = 39.1 ns, at the next reference edge
    assert figures["settle_ns"] == pytest.approx(40.01, abs=1e-3)
    assert figures["ratio"] == 16
    assert figures["spe_ps"] == pytest.approx(-3.0, abs=0.05)
    assert figures["spur_dbc"] == pytest.approx(20 * np.log10(0.01), abs=0.3)
    assert figures["power_mw"] == pytest.approx(1.05, rel=1e-3)
    assert notes[0] == "initial phase error 247.0 ps at 10.01 ns"

    lines = (tmp_path / "lock.csv").read_text().splitlines()
    assert lines[0] == "time_ns,phase_error_ps,vctrl_v"
    assert lines[1] == "10.0100,247.000,0.40000"


def test_figures_sign_of_a_lagging_and_a_leading_loop(tmp_path):
    late = loop_record(tmp_path / "late.txt", final=7e-12)
    early = loop_record(tmp_path / "early.txt", initial=-250e-12, final=-7e-12)
    assert loopfigures.loop_figures(late, tmp_path / "a.csv", VDD, ENABLE, PERIOD, 10)[0]["spe_ps"] == \
        pytest.approx(7.0, abs=0.05)
    figures, notes = loopfigures.loop_figures(early, tmp_path / "b.csv", VDD, ENABLE, PERIOD, 10)
    assert figures["spe_ps"] == pytest.approx(-7.0, abs=0.05)
    assert notes[0].startswith("initial phase error -257.0 ps")


def test_figures_of_a_loop_still_settling(tmp_path):
    slow = loop_record(tmp_path / "slow.txt", stop=120e-9, tau=40e-9)
    figures, notes = loopfigures.loop_figures(slow, tmp_path / "lock.csv", VDD, ENABLE, PERIOD, 10)
    assert any(note.startswith("not settled") for note in notes)
    # without a fitted static error the settle time reads the last cycle, at 114.01 ns
    assert figures["settle_ns"] == pytest.approx(104.01, abs=1e-3)
    # 250 ps decaying with 40 ns comes within a tenth of the step only nine cycles before the
    # end, so the static error and the spur, which rest on the tail fit, are left out
    assert "spur_dbc" not in figures and "spe_ps" not in figures
    assert any(note.startswith("no static error: 9 cycles") for note in notes)
    assert any(note.startswith("no spur") for note in notes)


def test_figures_fail_on_missing_or_garbled_records(tmp_path, cases):
    with pytest.raises(ValueError):
        loopfigures.loop_figures(tmp_path / "absent.txt", tmp_path / "lock.csv", VDD, ENABLE, PERIOD, 10)
    with pytest.raises(ValueError):
        loopfigures.loop_figures(cases / "loopfigures_garbled.txt", tmp_path / "lock.csv", VDD, ENABLE, PERIOD, 10)
    silent = loop_record(tmp_path / "silent.txt", fb_edges=np.array([200e-9]))
    with pytest.raises(ValueError):
        loopfigures.loop_figures(silent, tmp_path / "lock.csv", VDD, ENABLE, PERIOD, 10)


# ---- Steps -----------------------------------------------------------------

def test_reference_delay_leads_the_next_feedback_edge(tmp_path):
    path = loop_record(tmp_path / "start.txt", stop=9.8e-9, fb_edges=np.array([1.3e-9, 5.3e-9, 9.3e-9]))
    delay, following, period = loopfigures.reference_delay(path, VDD, ENABLE, 250e-12)
    assert period == pytest.approx(4e-9, abs=1e-13)
    assert following == pytest.approx(13.31e-9, abs=1e-13)
    assert delay == pytest.approx(13.31e-9 - 250e-12 - 10e-12, abs=1e-13)
    # a negative step puts the reference behind
    assert loopfigures.reference_delay(path, VDD, ENABLE, -250e-12)[0] == pytest.approx(13.55e-9, abs=1e-13)


def test_reference_delay_needs_two_feedback_edges(tmp_path):
    path = loop_record(tmp_path / "one.txt", stop=9.8e-9, fb_edges=np.array([5.3e-9]))
    with pytest.raises(ValueError):
        loopfigures.reference_delay(path, VDD, ENABLE, 250e-12)


def test_state_open_settled_and_drifting(record, tmp_path):
    short = loop_record(tmp_path / "short.txt", stop=60e-9)
    assert loopfigures.loop_state(short, VDD, ENABLE, 10) == ("open",)
    state, settled, static, remaining, move = loopfigures.loop_state(record, VDD, ENABLE, 10)
    assert state == "settled"
    assert settled == pytest.approx(50.01e-9, abs=1e-12)
    assert static == pytest.approx(-3e-12, abs=0.05e-12)
    assert remaining < 0.1e-12 and abs(move) < 0.1e-12
    # 20 ps decaying with 200 ns comes within a tenth of its step too late for a tail fit
    creeping = loop_record(tmp_path / "creep.txt", stop=200e-9, tau=200e-9, initial=20e-12)
    assert loopfigures.loop_state(creeping, VDD, ENABLE, 10) == ("open",)
    # 250 ps decaying with 40 ns is inside the band from 170 ns, 250 exp(-160 / 40) = 4.6 ps,
    # but still holds 250 exp(-216 / 40) = 1.13 ps at its last cycle, 226 ns
    slow = loop_record(tmp_path / "slow.txt", stop=230e-9, tau=40e-9)
    state, settled, static, remaining, _ = loopfigures.loop_state(slow, VDD, ENABLE, 10)
    assert state == "drifting"
    assert settled == pytest.approx(170.01e-9, abs=1e-12)
    assert remaining == pytest.approx(1.13e-12, abs=0.02e-12)
    assert static == pytest.approx(-3e-12, abs=0.05e-12)


def test_command_line_fails_on_bad_input(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        loopfigures.main(["state", str(tmp_path / "absent.txt"), "0.7", "10e-9", "10"])
    assert "loopfigures.py state" in str(stop.value)
    with pytest.raises(SystemExit):
        loopfigures.main(["figures"])


# ---- Two-run form ------------------------------------------------------------

def test_settling_figures_leave_out_ratio_and_power(record, tmp_path):
    figures, notes = loopfigures.loop_figures(record, tmp_path / "lock.csv", VDD, ENABLE, PERIOD, 10, whole=False)
    assert set(figures) == {"settle_ns", "spe_ps", "spur_dbc"}
    assert figures["spe_ps"] == pytest.approx(-3.0, abs=0.05)
    assert figures["spur_dbc"] == pytest.approx(20 * np.log10(0.01), abs=0.3)
    assert any(note.startswith("spur over") for note in notes)


def test_state_waits_for_the_spur_cycles(record):
    # settled from 50 ns of a 200 ns record, 37 reference cycles later
    assert loopfigures.loop_state(record, VDD, ENABLE, 10, spur_cycles=16)[0] == "settled"
    assert loopfigures.loop_state(record, VDD, ENABLE, 10, spur_cycles=40)[0] == "drifting"


# ---- Settling tail ---------------------------------------------------------

@pytest.fixture(scope="module")
def two_signs(tmp_path_factory):
    """A lagging and a leading step of 250 ps on a loop with poles of 20 and 96 ns, the slow one
    an undershoot of 0.12 of the step, around a static error of -2 ps, with a tone of 2 mrad
    once settled and 1 mrad more for each ps of remaining error."""
    folder = tmp_path_factory.mktemp("signs")
    return [loop_record(folder / f"{name}.txt", stop=400e-9, initial=sign * 250e-12, final=-2e-12, tau=20e-9,
                        slow=(-0.12, 96e-9), spur_rad=2e-3, follow=1e9)
            for name, sign in (("lag", 1), ("lead", -1))]


@pytest.mark.parametrize("order", [0, 1])
def test_settling_tail_of_both_signs(two_signs, tmp_path, order):
    path = two_signs[order]
    figures, notes = loopfigures.loop_figures(path, tmp_path / "lock.csv", VDD, ENABLE, PERIOD, 10, whole=False)
    assert figures["spe_ps"] == pytest.approx(-2.0, abs=0.05)
    # 2 mrad alone is 20 log10(1e-3) = -60 dBc, and 3 mrad with 1 ps on it -56.48 dBc
    assert figures["spur_dbc"] == pytest.approx(-56.48, abs=0.3)
    assert any("-60.0 dBc at the static error alone" in note for note in notes)
    assert any(note.startswith("tail fit from cycle") and "time constants 5.0 and 24.0 cycles" in note
               for note in notes)


def test_settling_tail_misread_against_the_last_cycles(two_signs):
    # the last ten cycles, 348 to 384 ns after the enable, still hold 0.55 to 0.80 ps of the
    # slow pole, 30 ps of the step's sign, which moves the tone in opposite ways
    found = []
    for path in two_signs:
        wave = loopfigures.read_loop(path)
        ref = loopfigures.measure.crossings(*wave["ref"], VDD / 2)
        fb = loopfigures.measure.crossings(*wave["fb"], VDD / 2)
        ring = loopfigures.measure.crossings(*wave["ring"], 0.0)
        times, errors = loopfigures.measure.phase_errors(ref[ref > ENABLE], fb)
        left = errors - loopfigures.measure.static_phase_error(errors, 10)
        settled = loopfigures.measure.settle_time(times, errors, tail=10)
        found.append(loopfigures.settled_spur(ring, times, left, settled, PERIOD, spread=0.0)[0])
    assert abs(found[0] - found[1]) > 2


def test_state_of_a_two_pole_tail(two_signs, tmp_path):
    state, _, static, remaining, move = loopfigures.loop_state(two_signs[0], VDD, ENABLE, 10, spur_cycles=16)
    assert state == "settled"
    assert static == pytest.approx(-2e-12, abs=0.05e-12)
    # the last cycle, 384 ns after the enable, holds 30 exp(-384 / 96) = 0.55 ps
    assert remaining == pytest.approx(0.55e-12, abs=0.03e-12)
    assert abs(move) < 0.1e-12
    # cut at 240 ns the last cycle, 224 ns after the enable, holds 30 exp(-224 / 96) = 2.9 ps
    early = loop_record(tmp_path / "early.txt", stop=240e-9, initial=250e-12, final=-2e-12, tau=20e-9,
                        slow=(-0.12, 96e-9))
    state, _, _, remaining, _ = loopfigures.loop_state(early, VDD, ENABLE, 10)
    assert state == "drifting"
    assert remaining == pytest.approx(2.91e-12, abs=0.05e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_short_run_from_lock(tmp_path, sign):
    path = loop_record(tmp_path / "short.txt", stop=62e-9, initial=sign * 40e-12, final=0.0, tau=20e-9)
    figures = loopfigures.short_figures(path, tmp_path / "short.csv", VDD, ENABLE, 10)
    assert figures["ratio"] == 16
    # first at the reference edge of 10 ns, last at 58 ns, 48 ns into the decay
    assert figures["first_ps"] == pytest.approx(sign * 40, abs=0.05)
    assert figures["last_ps"] == pytest.approx(sign * 40 * np.exp(-48 / 20), abs=0.05)
    assert figures["correction"] == "right"
    assert figures["power_mw"] == pytest.approx(1.05, rel=1e-3)


def test_short_run_growing_error_is_wrong(tmp_path):
    ref_edges = np.arange(2e-9, 60e-9, PERIOD)
    errors = np.where(ref_edges > ENABLE, 40e-12 * np.exp((ref_edges - ENABLE) / 40e-9), 40e-12)
    path = loop_record(tmp_path / "grow.txt", stop=62e-9, fb_edges=ref_edges + errors)
    assert loopfigures.short_figures(path, tmp_path / "grow.csv", VDD, ENABLE, 10)["correction"] == "wrong"
    crossed = np.where(ref_edges > ENABLE, -30e-12, 40e-12)
    path = loop_record(tmp_path / "cross.txt", stop=62e-9, fb_edges=ref_edges + crossed)
    assert loopfigures.short_figures(path, tmp_path / "cross.csv", VDD, ENABLE, 10)["correction"] == "wrong"


def test_short_run_overshoot_is_right(tmp_path):
    # ff of the loop bench: 31.1 ps to -3.7 ps after ten cycles
    ref_edges = np.arange(2e-9, 60e-9, PERIOD)
    errors = np.where(ref_edges > ENABLE, 31e-12 * np.exp(-(ref_edges - ENABLE) / 8e-9) - 4e-12, 31e-12)
    path = loop_record(tmp_path / "over.txt", stop=62e-9, fb_edges=ref_edges + errors)
    assert loopfigures.short_figures(path, tmp_path / "over.csv", VDD, ENABLE, 10)["correction"] == "right"


def test_short_run_too_short(tmp_path):
    path = loop_record(tmp_path / "short.txt", stop=40e-9, initial=40e-12, final=0.0)
    with pytest.raises(ValueError):
        loopfigures.short_figures(path, tmp_path / "short.csv", VDD, ENABLE, 10)


def test_ring_fit_of_the_plant(cases):
    fit = loopfigures.ring_fit(cases / "ring_fit_plant.json", 2, 0.41495)
    assert fit["f0"] == 16 * 250e6
    assert fit["f_curve"] == pytest.approx(4.0e9, rel=0.01)
    assert fit["f_curve"] != fit["f0"]
    assert fit["kv"] == pytest.approx(39.1619e9, rel=1e-6)
    assert fit["kp"] == pytest.approx(14.236134e9, rel=1e-6)
    assert 3e-4 < fit["gmb"] < 1e-3
    assert fit["icp1"] == json.loads((cases / "ring_fit_plant.json").read_text())["icp1_a"]
    # K_v of band 7 differs, so a band mix-up shows
    assert loopfigures.ring_fit(cases / "ring_fit_plant.json", 7, 0.41495)["kv"] == pytest.approx(28.508524e9, rel=1e-6)


def test_ring_fit_bad_input(cases, tmp_path):
    with pytest.raises(ValueError):
        loopfigures.ring_fit(cases / "logic_plant_garbled.json", 2, 0.415)
    with pytest.raises(ValueError):
        loopfigures.ring_fit(tmp_path / "absent.json", 2, 0.415)
    with pytest.raises(SystemExit):
        loopfigures.main(["ring", str(cases / "ring_fit_plant.json"), "two", "0.415"])


# ---- Correction of the short run ---------------------------------------------

def errors_record(path, errors):
    """Record whose feedback edges after the enable carry the given phase errors, one for each
    reference edge from 10 ns to 58 ns, and the first of them before."""
    ref_edges = np.arange(2e-9, 60e-9, PERIOD)
    after = ref_edges > ENABLE - 1e-12
    assert np.count_nonzero(after) == len(errors)
    shifts = np.full(ref_edges.size, errors[0])
    shifts[after] = errors
    return loop_record(path, stop=62e-9, fb_edges=ref_edges + shifts)


def loop_errors(first, drift, share, count=13):
    """Per-cycle errors of a loop that takes share of the error off each cycle while a start off
    frequency adds drift; a negative share stands for swapped pumps."""
    errors = [first]
    for _ in range(count - 1):
        errors.append(errors[-1] + drift - share * errors[-1])
    return np.array(errors)


def test_short_run_phase_step_share(tmp_path):
    path = loop_record(tmp_path / "step.txt", stop=62e-9, initial=40e-12, final=0.0, tau=20e-9)
    figures = loopfigures.short_figures(path, tmp_path / "step.csv", VDD, ENABLE, 10)
    # each 4 ns cycle of a 20 ns decay takes 1 - exp(-0.2) of the error off
    assert figures["share"] == pytest.approx(1 - np.exp(-0.2), abs=1e-3)
    assert figures["drift_ps"] == pytest.approx(0.0, abs=0.02)
    assert figures["correction"] == "right"


@pytest.mark.parametrize("sign", [1, -1])
def test_short_run_pull_in_of_a_start_frequency_error(tmp_path, sign):
    # ring 0.5 % fast: 20 ps a cycle, pulled in towards -80 ps by a quarter of the error a cycle
    errors = sign * loop_errors(10e-12, -20e-12, 0.25)
    path = errors_record(tmp_path / "pull.txt", errors)
    figures = loopfigures.short_figures(path, tmp_path / "pull.csv", VDD, ENABLE, 10)
    assert figures["first_ps"] == pytest.approx(sign * 10, abs=0.05)
    assert figures["last_ps"] == pytest.approx(errors[-1] * 1e12, abs=0.05)
    assert abs(figures["last_ps"]) > 5 * abs(figures["first_ps"])
    assert figures["share"] == pytest.approx(0.25, abs=1e-3)
    assert figures["drift_ps"] == pytest.approx(sign * -20, abs=0.05)
    assert figures["correction"] == "right"


@pytest.mark.parametrize("first, drift", [(40e-12, 0.0), (10e-12, -20e-12), (-40e-12, 5e-12)])
def test_short_run_swapped_pumps_are_wrong(tmp_path, first, drift):
    errors = loop_errors(first, drift, -0.2)
    path = errors_record(tmp_path / "swapped.txt", errors)
    figures = loopfigures.short_figures(path, tmp_path / "swapped.csv", VDD, ENABLE, 10)
    assert figures["share"] == pytest.approx(-0.2, abs=1e-3)
    assert figures["correction"] == "wrong"


def test_short_run_error_that_turns_and_grows_is_wrong():
    # falls from 40 ps, then grows again by 6 ps a cycle: the share fits positive
    errors = np.array([40, 30, 22, 16, 12, 9, 7, 6, 6, 7, 9, 13, 19]) * 1e-12
    share, _, right = loopfigures.correction_fit(errors)
    assert share > 0
    assert not right
    # the same fall, leveling off, is right
    assert loopfigures.correction_fit(errors[:9])[2]


def test_correction_fit_bad_input(tmp_path, cases):
    with pytest.raises(ValueError):
        loopfigures.correction_fit(np.array([40e-12, 30e-12, 20e-12]))
    with pytest.raises(ValueError):
        loopfigures.correction_fit(np.array([40e-12, np.nan, 20e-12, 10e-12]))
    with pytest.raises(ValueError):
        loopfigures.short_figures(tmp_path / "absent.txt", tmp_path / "short.csv", VDD, ENABLE, 10)
    with pytest.raises(ValueError):
        loopfigures.short_figures(cases / "loopfigures_garbled.txt", tmp_path / "short.csv", VDD, ENABLE, 10)
    with pytest.raises(SystemExit):
        loopfigures.main(["short", str(tmp_path / "absent.txt"), str(tmp_path / "short.csv"), "0.7", "10e-9", "10"])


# ---- Ring settled before the enable -------------------------------------------

def test_ring_drift_of_a_steady_ring(record):
    # the spur's 0.02 rad at the reference repeats with each feedback period
    wave = loopfigures.read_loop(record)
    assert abs(loopfigures.ring_drift(wave["ring"], PERIOD)) < 1e-6


@pytest.mark.parametrize("chirp", [2.5e5, -2.5e5])
def test_ring_drift_of_a_ring_still_moving(tmp_path, chirp):
    # frequency moving by 2.5e-4 a ns, windows 4 ns apart: the period moves by 1e-3 of itself
    path = loop_record(tmp_path / "moving.txt", stop=9.8e-9, fb_edges=np.array([1.3e-9, 5.3e-9, 9.3e-9]),
                       chirp=chirp)
    wave = loopfigures.read_loop(path)
    assert loopfigures.ring_drift(wave["ring"], PERIOD) == pytest.approx(-chirp * 4e-9, rel=0.02)
    assert loopfigures.reference_delay(path, VDD, ENABLE, 40e-12)[2] == pytest.approx(4e-9, abs=1e-13)
    with pytest.raises(ValueError, match="not settled"):
        loopfigures.reference_delay(path, VDD, ENABLE, 40e-12, settled=1e-4)


def test_reference_delay_on_a_settled_ring(tmp_path, capsys):
    path = loop_record(tmp_path / "steady.txt", stop=9.8e-9, fb_edges=np.array([1.3e-9, 5.3e-9, 9.3e-9]))
    assert loopfigures.reference_delay(path, VDD, ENABLE, 40e-12, settled=1e-4)[1] == \
        pytest.approx(13.31e-9, abs=1e-13)
    loopfigures.main(["refdelay", str(path), "0.7", "10e-9", "40e-12", "1e-4"])
    printed = capsys.readouterr().out
    assert "fb_period = 4.000000e-09" in printed
    assert "ring_drift = " in printed


def test_ring_drift_needs_two_feedback_periods(tmp_path):
    path = loop_record(tmp_path / "brief.txt", stop=6e-9, fb_edges=np.array([1.3e-9, 5.3e-9]))
    with pytest.raises(ValueError):
        loopfigures.ring_drift(loopfigures.read_loop(path)["ring"], PERIOD)
