#!/usr/bin/env python3
"""Run the shortest bench of each block at the corner crossings and the ends of the trim range."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

CORNERS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold_low_rc"
process = "ss"
vdd = 1.62
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ff_hot_high_rc"
process = "ff"
vdd = 1.62
temp = 105
res = "high"
cap = "high"

[[corner]]
name = "ss_hot_low_rc"
process = "ss"
vdd = 1.62
temp = 105
res = "low"
cap = "low"

[[corner]]
name = "ff_cold_high_rc"
process = "ff"
vdd = 1.98
temp = -40
res = "high"
cap = "high"
"""

CROSSINGS = "ss_cold_low_rc,ff_hot_high_rc"
TRIM_ENDS = "ss_hot_low_rc,ff_cold_high_rc"


def config(folder):
    """The macro's configuration with the crossing corners in place of the locked ones."""
    limits = Path("signoff/lna.limits.toml").read_text()
    limits = re.sub(r"(?ms)^# CORNERS\n.*?(?=^# RF ROWS)", "# CORNERS\n" + CORNERS.lstrip() + "\n", limits)
    limits = limits.replace('corners = ["tt", "ss_hot", "ss_cold", "ff_cold"]\n', "")
    own = Path("signoff/lna.toml").read_text().replace('include = "signoff/lna.limits.toml"\n', "")
    path = folder / "crossings.toml"
    path.write_text(limits + "\n" + own)
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/crossings"))
    parser.add_argument("-j", default="6")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    path = config(args.out)

    runs = [
        (["trim", "step", "ac", "noise", "p1db", "testmode"], CROSSINGS),
        (["trim"], TRIM_ENDS),
    ]
    failed = False
    for benches, corners in runs:
        command = ["signoff", "sim", str(path), *benches, "--corner", corners, "--samples", "0", "-j", args.j,
                   "--out", str(args.out / corners.replace(",", "_"))]
        print("$ " + " ".join(command), flush=True)
        failed |= subprocess.run(command).returncode != 0
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
