# ----------------------------------------------------------------------------
# simulate.py  Verilator build and cocotb run of pll_ctrl
# ----------------------------------------------------------------------------

import json
import os
import re
from pathlib import Path

import cocotb_tools.runner
from cocotb_tools.runner import get_runner

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
SOURCES = ["reset_sync.sv", "fb_counter.sv", "gray_sync.sv", "pll_ctrl.sv"]

# Up to eight benches share the machine, so the C++ build takes two jobs.
cocotb_tools.runner.MAX_PARALLEL_BUILD_JOBS = 2


def case_names(module):
    """Names of the @case functions of a case module, in file order."""
    text = (HERE / f"{module}.py").read_text()
    names = re.findall(r"^@case\s*\nasync def (\w+)\(", text, re.M)
    if not names:
        raise ValueError(f"no cases in {module}.py")
    return names


def run(run_dir, module, cases=None, extra_env=None):
    """Builds pll_ctrl in RUN_DIR/sim_build, runs the cases and returns their
    records by name. A case that left no record is absent from the result."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    results = run_dir / f"{module}.jsonl"
    if results.exists():
        results.unlink()

    runner = get_runner("verilator")
    runner.build(
        sources=[ROOT / "rtl" / name for name in SOURCES],
        hdl_toplevel="pll_ctrl",
        build_dir=run_dir / "sim_build",
        timescale=("1ps", "1ps"),
        always=True,
        log_file=run_dir / "verilator_build.log",
    )

    env = {
        "LOGIC_RESULTS": str(results),
        "PYTHONPATH": os.pathsep.join(filter(None, [os.environ.get("PYTHONPATH"), str(HERE), str(ROOT)])),
        "OPENBLAS_NUM_THREADS": "1",
        "OMP_NUM_THREADS": "1",
    }
    env.update(extra_env or {})
    runner.test(
        test_module=module,
        hdl_toplevel="pll_ctrl",
        testcase=cases,
        build_dir=run_dir / "sim_build",
        test_dir=run_dir,
        results_xml=str(run_dir / f"{module}.xml"),
        extra_env=env,
        seed=1,
        log_file=run_dir / f"{module}.log",
    )

    records = {}
    if results.exists():
        for line in results.read_text().splitlines():
            record = json.loads(line)
            records[record["case"]] = record
    return records
