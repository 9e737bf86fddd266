#!/usr/bin/env python3
"""flow bench: the trim decoder placed and routed by the stock OpenROAD flow, violations and slack."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

from nepta.flow import CORNERS, ROUTE_METRICS, FlowError, figures, slacks

WORK = Path("build/flow")


def main():
    # make leaves the flow alone when the netlist, config and SDC have not changed
    if subprocess.run(["make", "-s", "flow"]).returncode:
        print("flow: make flow failed", file=sys.stderr)
        return 1

    try:
        result = figures(WORK)
        for corner in CORNERS:
            worst = slacks(WORK / f"sta_{corner}.rpt")
            print(f"{corner} corner: setup slack {worst['max']:.4f} ns, hold slack {worst['min']:.4f} ns")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # the run keeps what it judged
    record = os.environ.get("SIGNOFF_DIR")
    if record:
        for path in [WORK / ROUTE_METRICS] + [WORK / f"sta_{corner}.rpt" for corner in CORNERS]:
            shutil.copy(path, Path(record) / path.name)

    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
