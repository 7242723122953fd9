import json
import os
from pathlib import Path

import cocotb

from harness import CAUSES, Lane
from medrx.model import Figures

FIGURES = Figures.load(os.environ["LOGIC_FIGURES"])
RESULTS = Path(os.environ["LOGIC_RESULTS"])
SEED = int(os.environ.get("LOGIC_SEED", "1"))
LIMIT = 40 + 8 + 64 * 64 + 256 * 64 + 64


@cocotb.test()
async def train(dut):
    lane = Lane(dut, FIGURES, seed=SEED)
    lane.start()
    await lane.reset()
    locked = await lane.wait_for(dut.locked, 1, LIMIT) and not int(dut.fault.value)
    status = await lane.status()
    cause = await lane.read("fault") & 0xF
    outcome = {"locked": bool(locked), "state": status["state"],
               "cause": CAUSES[cause] if cause < len(CAUSES) else cause,
               "codes": lane.codes(), "clk250_cycles": lane.cycle}
    RESULTS.write_text(json.dumps(outcome, indent=1) + "\n")
