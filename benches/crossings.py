"""Command benches at a passive corner that no locked corner holds, with the kit header of vigil.kit."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vigil import kit  # noqa: E402

CELLS = ["detector", "trim_array", "hysteresis", "glitch_filter", "output_driver"]

parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument("benches", nargs="+", help="bench names, as in benches/NAME.py")
parser.add_argument("--process", required=True, choices=["tt", "ss", "ff"])
parser.add_argument("--temp", type=float, required=True)
parser.add_argument("--vdd", type=float, required=True)
parser.add_argument("--res", required=True, choices=["typ", "low", "high"])
parser.add_argument("--cap", required=True, choices=["typ", "low", "high"])
parser.add_argument("--out", type=Path, required=True)
args = parser.parse_args()

# Header and netlist as sign-off hands them to a command bench
args.out.mkdir(parents=True, exist_ok=True)
header = args.out / "header.spice"
header.write_text(kit.header(args.process, args.temp, args.res, args.cap, args.vdd))
netlist = args.out / "cells.spice"
netlist.write_text("".join((ROOT / "ip" / f"{cell}.spice").read_text() for cell in CELLS))

status = 0
for bench in args.benches:
    folder = args.out / bench
    folder.mkdir(exist_ok=True)
    environment = dict(os.environ, SIGNOFF_HEADER=str(header.resolve()), SIGNOFF_NETLIST=str(netlist.resolve()),
                       SIGNOFF_DIR=str(folder.resolve()), SIGNOFF_TEMP=f"{args.temp:g}", SIGNOFF_VDD=f"{args.vdd:g}",
                       SIGNOFF_PROCESS=args.process, SIGNOFF_CORNER=f"{args.process}_res_{args.res}_cap_{args.cap}")
    print(f"{bench} at {args.process}, res {args.res}, cap {args.cap}, {args.temp:g} C, {args.vdd:g} V", flush=True)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / f"{bench}.py")], cwd=ROOT, env=environment)
    if done.returncode != 0:
        print(f"{bench} failed with exit code {done.returncode}", flush=True)
        status = 1
sys.exit(status)
