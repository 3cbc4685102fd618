"""cocotb module of bench logic: every case against the RTL, results written as JSON to $LOGIC_RESULTS."""

import json
import os
import sys
import traceback
from pathlib import Path

import cocotb

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches.logic import cases  # noqa: E402


@cocotb.test()
async def bench(dut):
    results = []
    for label, function, arguments in cases.all_cases():
        try:
            case = await function(dut, *arguments)
            results.append({"case": case.name, "checks": case.checks})
        except Exception:
            # a case that crashes counts as one failed check and the bench goes on
            results.append({"case": label, "checks": [("case ran to its end", False, traceback.format_exc())]})
        Path(os.environ["LOGIC_RESULTS"]).write_text(json.dumps(results, indent=1) + "\n")
