# ----------------------------------------------------------------------------
# harness.py  pll_ctrl closed around the per-cycle plant
# ----------------------------------------------------------------------------

import json
import os
import random
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.plant import Plant  # noqa: E402

TRIAL_WAIT = 16

ADDR_CTRL    = 0
ADDR_STATUS  = 1
ADDR_BAND    = 2
ADDR_COUNT   = 3
ADDR_LOCKCFG = 4
ADDR_TIMEOUT = 5

STATUS_SEARCH_DONE = 0x01
STATUS_LOCKED      = 0x02
STATUS_LOST_LOCK   = 0x04
STATUS_BAND_FAIL   = 0x08


# ---- Plant parameters ----------------------------------------------------------

def plant_path(corner):
    return ROOT / "tests" / "cases" / f"plant_{corner}.json"


# ---- Case record -----------------------------------------------------------------

class Case:
    """Counts the checks of one case and their failures."""

    def __init__(self, name, log):
        self.name = name
        self.log = log
        self.checks = 0
        self.failed = 0
        self.misses = []
        self.figures = {}

    def check(self, condition, text):
        self.checks += 1
        if condition:
            self.log.info("pass: %s", text)
        else:
            self.failed += 1
            self.misses.append(text)
            self.log.error("FAIL: %s", text)
        return condition

    def save(self):
        path = os.environ.get("LOGIC_RESULTS")
        if not path:
            raise RuntimeError("LOGIC_RESULTS is not set")
        record = {"case": self.name, "checks": self.checks, "failed": self.failed,
                  "misses": self.misses, "figures": self.figures}
        with open(path, "a") as handle:
            handle.write(json.dumps(record) + "\n")


def case(function):
    """cocotb test that records its checks; an exception counts as one failed check."""

    async def run(dut):
        record = Case(function.__name__, dut._log)
        try:
            await function(dut, record)
        except Exception as error:
            record.failed += 1
            record.misses.append(f"stopped: {error!r}")
            dut._log.error("FAIL: stopped: %r", error)
        record.save()
        assert record.failed == 0, f"{record.failed} of {record.checks} checks failed"

    run.__name__ = function.__name__
    run.__qualname__ = function.__qualname__
    run.__doc__ = function.__doc__
    return cocotb.test()(run)


# ---- Loop ---------------------------------------------------------------------------

class Loop:
    """Steps the logic and the plant one reference period at a time."""

    def __init__(self, dut, params):
        self.dut = dut
        self.params = params
        self.plant = Plant(params)
        self.period = round(1e12 / params["f_ref_hz"])
        self.half = self.period // 2
        self.cycle = 0
        self.bus = None
        self.release = False
        self.fb_events = []
        self.fb_level = 0
        self.last_rise = None
        self.outputs = {}
        self.history = []
        self.jitter = None
        self.rises = []
        self.fb_dead = False

    # -- set-up
    async def reset(self, cycles=4):
        dut = self.dut
        dut.ref_clk.value = 0
        dut.fb_clk.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.write.value = 0
        dut.read.value = 0
        dut.rst_n.value = 0
        self.fb_level = 0
        await Timer(self.half, unit="ps")
        for _ in range(cycles):
            await self.step()

        # Release falls at the next falling edge of the reference, clear of
        # the rising edge that the synchroniser samples on. The history starts
        # there, and the bus is live once the synchroniser has let go.
        self.release = True
        self.history = []
        self.rises = []
        self.cycle = 0
        await self.run(3)

    # -- one reference period
    async def step(self):
        dut = self.dut
        start = get_sim_time(unit="ps")
        dut.ref_clk.value = 1
        await ReadOnly()
        outputs = {
            "pd": int(dut.pd.value),
            "hold": int(dut.hold.value),
            "pfd_en": int(dut.pfd_en.value),
            "band": int(dut.band.value),
            "locked": int(dut.locked.value),
            "band_fail": int(dut.band_fail.value),
            "rdata": int(dut.rdata.value),
            "state": int(dut.state.value),
        }
        self.outputs = outputs
        self.history.append(outputs)
        edges = self.plant.step(outputs["pd"], outputs["hold"], outputs["pfd_en"], outputs["band"])
        if self.fb_dead:
            edges = []
        outputs["edges"] = len(edges)
        outputs["edge_s"] = edges
        self.cycle += 1

        # feedback edges of this period
        for edge in edges:
            rise = start + min(max(round(edge * 1e12), 1), self.period - 1)
            if self.jitter is not None:
                rise += self.period + self.jitter()
            self.rises.append((len(self.history) - 1, (rise - start + self.half) % self.period - self.half))
            self._add_rise(rise, start)

        events = [(start + self.half, "ref", 0)]
        events += [(time, "fb", level) for time, level in self.fb_events if time < start + self.period]
        self.fb_events = [(time, level) for time, level in self.fb_events if time >= start + self.period]
        events.sort(key=lambda event: (event[0], event[1] == "ref"))

        # Nothing may be written in the read-only phase, so every event lies
        # at least a picosecond after the edge.
        now = start
        for time, kind, level in events:
            target = max(time, start + 1)
            if target > now:
                await Timer(target - now, unit="ps")
                now = target
            if kind == "ref":
                dut.ref_clk.value = 0
                self._drive_bus()
                if self.release:
                    dut.rst_n.value = 1
                    self.release = False
            else:
                dut.fb_clk.value = level
                self.fb_level = level
        await Timer(start + self.period - now, unit="ps")

    def _add_rise(self, rise, start):
        frequency = float(getattr(self.plant, "frequency_hz", 0.0) or 0.0)
        if frequency > 0:
            width = round(0.5e12 * self.params["n_div"] / frequency)
        else:
            width = self.half

        # A rise that comes before the pending fall pulls that fall back to
        # halfway, since the divider output cannot rise while it is high.
        pending = [time for time, level in self.fb_events if level == 0]
        if pending and pending[-1] >= rise:
            earliest = max(start + 1, (self.last_rise or start) + 1)
            fall = min(max((pending[-1] + rise) // 2, earliest), rise - 1)
            if fall < earliest:
                return
            self.fb_events = [(time, level) for time, level in self.fb_events if time < fall]
            self.fb_events.append((fall, 0))
        self.fb_events.append((rise, 1))
        self.fb_events.append((rise + max(width, 1), 0))
        self.last_rise = rise

    def _drive_bus(self):
        dut = self.dut
        if self.bus is None:
            dut.write.value = 0
            dut.read.value = 0
            return
        kind, address, data = self.bus
        dut.addr.value = address
        dut.wdata.value = data
        dut.write.value = 1 if kind == "write" else 0
        dut.read.value = 1 if kind == "read" else 0

    # -- runs
    async def run(self, cycles):
        for _ in range(cycles):
            await self.step()

    async def run_until(self, condition, limit):
        """Steps until condition(outputs) holds; returns the steps taken or None."""
        for count in range(1, limit + 1):
            await self.step()
            if condition(self.outputs):
                return count
        return None

    # -- register bus
    async def write(self, address, data):
        self.bus = ("write", address, data)
        await self.step()
        self.bus = None

    async def read(self, address):
        self.bus = ("read", address, 0)
        await self.step()
        self.bus = None
        await self.step()
        return self.outputs["rdata"]

    # -- feedback jitter
    def jitter_feedback(self, spread, seed=1):
        """Moves each divider edge `spread` ps earlier or later at random.

        An edge cannot be placed in a period already simulated, so every edge
        is also delayed by one reference period. The logic sees the same
        edges a cycle late, and an edge near the reference edge then lands on
        either side of it."""
        chooser = random.Random(seed)
        self.jitter = lambda: chooser.choice((-spread, spread))

    def rise_offsets(self, start):
        """Divider rises as driven for the plant's edges from history index
        `start` on, in ps from the nearest reference edge."""
        return [offset for index, offset in self.rises if index >= start]

    # -- plant changes
    def set_scale(self, scale):
        """Changes the ring's frequency scale in the running plant."""
        loop = getattr(self.plant, "loop", None)
        if loop is None or not hasattr(loop, "scale"):
            raise AttributeError("the plant exposes no frequency scale to change while running")
        loop.scale = scale
        self.params["frequency_scale"] = scale


def us(cycles, params):
    return cycles / params["f_ref_hz"] * 1e6
