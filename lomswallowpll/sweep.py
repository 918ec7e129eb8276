"""The divider's whole sweep outside CI, at one corner of the specification."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("pll_div", "pll_vco", "pll_bias")
# process, vdd, temperature, rscale, cscale: the specification's corners
CORNERS = {
    "tt": ("TT", 0.70, 25, 1.0, 1.0),
    "ss": ("SS", 0.665, 125, 1.15, 1.10),
    "ff": ("FF", 0.735, -40, 0.85, 0.90),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--wire-div", type=int, default=1, choices=(1, 2))
    parser.add_argument("--jobs", type=int, default=8)
    args = parser.parse_args(argv)
    process, vdd, temperature, rscale, cscale = CORNERS[args.corner]
    folder = ROOT / "build" / "sweep" / f"divider_{args.corner}_wire{args.wire_div}"
    folder.mkdir(parents=True, exist_ok=True)

    models = Path(os.environ["PDK_ROOT"]) / "asap7" / "models" / "ngspice" / f"7nm_{process}.pm"
    (folder / "header.spice").write_text(
        f"* {args.corner}\n.include {models}\n.temp {temperature}\n.param vdd={vdd}\n"
        f".param rscale={rscale}\n.param cscale={cscale}\n.param wire_div={args.wire_div}\n")
    netlists = [ROOT / "build" / "cells" / f"{cell}.sp" for cell in CELLS]
    missing = [str(path) for path in netlists if not path.exists()]
    if missing:
        print("sweep: run make first; missing " + ", ".join(missing), file=sys.stderr)
        return 1
    (folder / "cells.spice").write_text("\n".join(path.read_text() for path in netlists))

    environment = dict(os.environ, SIGNOFF_CORNER=args.corner, SIGNOFF_PROCESS=args.corner,
                       SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temperature), SIGNOFF_RSCALE=str(rscale),
                       SIGNOFF_CSCALE=str(cscale), SIGNOFF_WIRE_DIV=str(args.wire_div),
                       SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"))
    done = subprocess.run([sys.executable, "-m", "lomswallowpll.divider", "--sweep", "--jobs", str(args.jobs)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    (folder / "figures.txt").write_text(done.stdout + done.stderr)
    print(done.stdout + done.stderr, end="")
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())
