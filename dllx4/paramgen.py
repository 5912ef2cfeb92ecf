# ============================================================================
# paramgen.py   corner parameter sets of the loop model
# ============================================================================
import argparse
import json
import os
import subprocess
import sys

from dllx4 import blocks, spice
from dllx4.model import PARAMS, load

CONFIG  = "signoff/dllx4.toml"
BENCH   = "params"
CORNERS = ("tt", "ss", "ff")


def corner_run():
    """Bench side: block simulations of this corner into dllx4/params/CORNER.json."""
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in CORNERS:
        raise spice.SimulationError(f"SIGNOFF_CORNER is {corner!r}, not one of {', '.join(CORNERS)}")
    tree = {"generated": f"by python -m dllx4.paramgen (signoff bench {BENCH}) from the block "
                         f"simulations of dllx4.blocks at corner {corner}; do not edit"}
    tree |= blocks.parameters(corner)
    path = PARAMS / f"{corner}.json"
    path.write_text(json.dumps(tree, indent=1) + "\n")
    params = load(path)
    spice.figure("vpre_v", params.vpre)
    spice.figure("cf_ff", params.cf * 1e15)
    spice.figure("detector_offset_ps", params.offset * 1e12)
    spice.figure("reset_pulse_ps", params.reset * 1e12)


def main():
    parser = argparse.ArgumentParser(description="write dllx4/params/CORNER.json for each corner")
    parser.add_argument("--corner-run", action="store_true",
                        help="run as the signoff bench of one corner")
    parser.add_argument("--config", default=CONFIG, help="signoff configuration with the params bench")
    parser.add_argument("--corners", default=",".join(CORNERS))
    args = parser.parse_args()
    if args.corner_run:
        corner_run()
        return
    for corner in args.corners.split(","):
        done = subprocess.run(["signoff", "sim", args.config, BENCH, "--corner", corner])
        if done.returncode != 0 or not (PARAMS / f"{corner}.json").is_file():
            sys.exit(f"parameter set {corner} failed")


if __name__ == "__main__":
    main()
