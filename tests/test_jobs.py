# ----------------------------------------------------------------------------
# test_jobs.py  bench job runner on small shell commands
# ----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TCLSH = shutil.which("tclsh")


def run_jobs(jobs, limit, after=""):
    """Exit code, stdout and stderr of bench::run_jobs on name and shell command pairs."""
    assert TCLSH, "tclsh is not on PATH"
    pairs = " ".join(f"{{{name}}} {{sh -c {{{command}}}}}" for name, command in jobs)
    script = (f"source {{{ROOT / 'scripts' / 'bench.tcl'}}}\n"
              f"set outputs [bench::run_jobs [list {pairs}] {{{limit}}}]\n"
              "dict for {name output} $outputs { puts \"$name=[string trim $output]\" }\n"
              f"{after}\n")
    done = subprocess.run([TCLSH], input=script, capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout, done.stderr


def test_every_output_in_list_order():
    # the first job ends last, so completion order differs from list order
    jobs = [("first", "sleep 0.6; echo one"), ("second", "echo two"), ("third", "echo three >&2"),
            ("fourth", "sleep 0.2; echo four"), ("fifth", "echo five")]
    code, out, err = run_jobs(jobs, 3)
    assert code == 0, err
    assert out.split() == ["first=one", "second=two", "third=three", "fourth=four", "fifth=five"]


@pytest.mark.parametrize("limit", [1, 2, 3])
def test_limit_holds_concurrency(tmp_path, limit):
    busy = tmp_path / "busy"
    busy.mkdir()
    counts = tmp_path / "counts"
    jobs = [(f"job{index}", f"touch {busy}/job{index}; ls {busy} | wc -l >> {counts}; sleep 0.4; "
             f"rm {busy}/job{index}") for index in range(6)]
    code, out, err = run_jobs(jobs, limit)
    assert code == 0, err
    seen = [int(line) for line in counts.read_text().split()]
    assert len(seen) == 6
    assert max(seen) == limit


def test_failing_job_fails_the_whole(tmp_path):
    late = tmp_path / "late"
    jobs = [("good", "echo fine"), ("broken", "echo broken output; exit 3"), ("late", f"touch {late}")]
    code, out, err = run_jobs(jobs, 1)
    assert code == 1
    assert "broken" in err and "broken output" in err
    assert out == ""
    assert not late.exists()


def test_failing_job_waits_for_running_jobs(tmp_path):
    finished = tmp_path / "finished"
    jobs = [("slow", f"sleep 0.5; touch {finished}"), ("broken", "exit 1")]
    code, out, err = run_jobs(jobs, 2)
    assert code == 1
    assert "broken" in err
    assert finished.exists()


def test_missing_program_fails():
    code, out, err = run_jobs([("absent", "nokit_simulator_absent")], 2)
    assert code == 1
    assert "absent" in err


@pytest.mark.parametrize("limit", [0, -1, "x", ""])
def test_bad_limit_fails(limit):
    code, out, err = run_jobs([("one", "echo one")], limit)
    assert code == 1
    assert "count of jobs" in err


def test_name_given_twice_fails():
    code, out, err = run_jobs([("same", "echo a"), ("same", "echo b")], 2)
    assert code == 1
    assert "twice" in err


def test_job_cpu_is_counted():
    # a busy loop of a fixed count, so the children's CPU time shows in the total
    loop = "i=0; while [ $i -lt 400000 ]; do i=$((i+1)); done; echo $i"
    code, out, err = run_jobs([("busy_a", loop), ("busy_b", loop)], 2,
                              after='puts "cpu=[bench::cpu_seconds]"')
    assert code == 0, err
    assert "busy_a=400000" in out and "busy_b=400000" in out
    cpu = float(out.split("cpu=")[1])
    assert cpu >= 1.0


# ---- Loop bench jobs ---------------------------------------------------------

@pytest.mark.parametrize("job, jobs, message", [("nonsense", "2", "no loop job 'nonsense'"),
                                                ("settle", "2", "settle.job"),
                                                ("nonsense", "0", "LOOP_JOBS '0' is not a count of jobs")])
def test_loop_job_fails_unknown_without_its_spec_or_a_job_count(tmp_path, job, jobs, message):
    assert TCLSH, "tclsh is not on PATH"
    if job == "nonsense":
        (tmp_path / "nonsense.job").write_text("options {}")
    cases = ROOT / "tests" / "cases"
    environment = {"SIGNOFF_HEADER": str(cases / "spacing_cells.sp"), "SIGNOFF_NETLIST": str(cases / "spacing_cells.sp"),
                   "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.7", "SIGNOFF_CORNER": "tt", "SIGNOFF_RFAC": "1",
                   "SIGNOFF_CFAC": "1", "SIGNOFF_WIRE": "1", "LOOP_JOBS": jobs,
                   "PATH": str(Path(TCLSH).parent) + ":/usr/bin:/bin"}
    done = subprocess.run([TCLSH, str(ROOT / "bench" / "loop.tcl"), "job", job], capture_output=True, text=True,
                          timeout=60, env=environment)
    assert done.returncode == 1
    assert message in done.stderr
    assert (tmp_path / f"{job}_bench.log").read_text().startswith(f"{job} bench, corner tt")


# ---- Jobs from specs -------------------------------------------------------------

def run_specs(tmp_path, specs, limit=2, script_body=None):
    """Exit code, stdout, stderr and bench log of bench::run_specs on name and word pairs."""
    assert TCLSH, "tclsh is not on PATH"
    script = tmp_path / "job.tcl"
    body = script_body if script_body is not None else (
        f"source {{{ROOT / 'scripts' / 'bench.tcl'}}}\n"
        "set name [lindex $argv 1]\n"
        "set dir $env(JOB_DIR)\n"
        "set spec [bench::read_text [file join $dir $name.job]]\n"
        "if {[dict get $spec word] eq \"none\"} { exit 0 }\n"
        "if {[dict exists $spec sleep]} { after [dict get $spec sleep] }\n"
        "set f [open [file join $dir ${name}_bench.log] w]\n"
        "puts $f \"$name bench\\nheader\\nnetlist\\n$name ran [dict get $spec word]\"\n"
        "close $f\n"
        "bench::write_text [file join $dir $name.result] [dict create word [dict get $spec word]]\n")
    script.write_text(body)
    pairs = " ".join(f"{{{name}}} {{{spec}}}" for name, spec in specs)
    driver = (f"source {{{ROOT / 'scripts' / 'bench.tcl'}}}\n"
              f"set bench::dir {{{tmp_path}}}\n"
              f"set bench::log [open {{{tmp_path / 'main.log'}}} w]\n"
              f"set results [bench::run_specs {{{script}}} [list {pairs}] {{{limit}}}]\n"
              "dict for {name result} $results { puts \"$name=[dict get $result word]\" }\n")
    environment = {"JOB_DIR": str(tmp_path), "PATH": str(Path(TCLSH).parent) + ":/usr/bin:/bin"}
    done = subprocess.run([TCLSH], input=driver, capture_output=True, text=True, timeout=120, env=environment)
    log = (tmp_path / "main.log").read_text() if (tmp_path / "main.log").exists() else ""
    return done.returncode, done.stdout, done.stderr, log


def test_specs_give_results_and_logs_in_given_order(tmp_path):
    # the first job ends last, yet its result and log come first
    specs = [("first", "word one sleep 500"), ("second", "word two"), ("third", "word three")]
    code, out, err, log = run_specs(tmp_path, specs, limit=3)
    assert code == 0, err
    assert out.split() == ["first=one", "second=two", "third=three"]
    assert log.splitlines() == ["first ran one", "second ran two", "third ran three"]
    assert (tmp_path / "second.job").read_text() == "word two"


def test_spec_without_result_fails(tmp_path):
    code, out, err, log = run_specs(tmp_path, [("good", "word fine"), ("silent", "word none")])
    assert code == 1
    assert "silent: the job left no result" in err
    assert out == ""


def test_stale_result_is_not_taken(tmp_path):
    (tmp_path / "silent.result").write_text("word stale")
    code, out, err, log = run_specs(tmp_path, [("silent", "word none")])
    assert code == 1
    assert "left no result" in err


def test_failing_spec_job_fails(tmp_path):
    code, out, err, log = run_specs(tmp_path, [("broken", "word x")], script_body="puts oops; exit 2\n")
    assert code == 1
    assert "broken" in err and "oops" in err


def test_spec_name_without_spec_fails(tmp_path):
    assert TCLSH, "tclsh is not on PATH"
    driver = (f"source {{{ROOT / 'scripts' / 'bench.tcl'}}}\n"
              f"set bench::dir {{{tmp_path}}}\n"
              "bench::run_specs job.tcl [list alone] 2\n")
    done = subprocess.run([TCLSH], input=driver, capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert "a name without a spec" in done.stderr
