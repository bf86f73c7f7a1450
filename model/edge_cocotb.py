"""cocotb test that runs one job of model.edge.run against edge_top."""

import json
import os
from pathlib import Path

import cocotb

from model import edge


@cocotb.test()
async def edge_loop(dut):
    job = json.loads(Path(os.environ["PORTEM_EDGE_JOB"]).read_text())
    parameters = edge.Parameters.from_dict(job["parameters"])
    scenario = edge.Scenario.from_dict(job["scenario"])
    record = await edge.drive(dut, parameters, scenario)
    record.save(job["output"])
