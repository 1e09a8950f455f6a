# ----------------------------------------------------------------------------
# lock_case.py  lock from reset on one plant parameter file
# ----------------------------------------------------------------------------

import os

from harness import case, us
from logic_cases import LOCK_LIMIT, lock_from_reset
from plant_figures import load_params


@case
async def lock_from_reset_case(dut, record):
    params = load_params(os.environ["LOGIC_PLANT"])
    loop, taken = await lock_from_reset(dut, record, params, "plant")
    if taken is not None:
        record.figures["lock_us"] = round(us(taken, params), 4)
        record.figures["band"] = loop.outputs["band"]
