#!/usr/bin/env python3
"""Largest bond-wire inductance on vdd, vss and vss_rf at which every RF row still holds, at each corner."""

import argparse
import csv
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ROWS = {"ac": ("s11", "gain", "gain_edges", "stability"), "noise": ("nf",)}
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
BONDS_NH = (0.5, 0.6, 0.7, 0.8, 0.9, 1.0)


def locked_limits(path=ROOT / "signoff/lna.limits.toml"):
    """min and max of each swept row, as the specification's locked rows give them."""
    specs = {spec["name"]: spec for spec in tomllib.loads(Path(path).read_text()).get("spec", [])}
    limits = {}
    for name in (row for rows in ROWS.values() for row in rows):
        if name not in specs:
            raise SystemExit(f"no locked row {name} in {path}")
        limits[name] = (specs[name].get("min"), specs[name].get("max"))
    return limits


def read_values(path):
    """{(row, corner, bond_nh): value} from a values.csv of `signoff sim ... --at bond_h=...`."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise SystemExit(f"{path} has no row, where and value columns")
        for line in reader:
            words = line["where"].split()
            if len(words) != 2 or not words[1].startswith("bond_h=") or not words[1].endswith("n"):
                raise SystemExit(f"{path}: unreadable place {line['where']!r}")
            try:
                bond = float(words[1][len("bond_h="):-1])
                value = float(line["value"])
            except ValueError:
                raise SystemExit(f"{path}: unreadable line {line}") from None
            values[(line["row"], words[0], bond)] = value
    return values


def holds(value, limit):
    low, high = limit
    return (low is None or value >= low) and (high is None or value <= high)


def largest_holding(values, limits, corner, bonds):
    """Largest bond in bonds at which every row holds at this corner, with every smaller bond holding too.

    Returns None where the smallest bond already fails. A missing figure fails.
    """
    best = None
    for bond in sorted(bonds):
        for row, limit in limits.items():
            if (row, corner, bond) not in values:
                raise SystemExit(f"no figure for {row} at {corner} with {bond} nH")
            if not holds(values[(row, corner, bond)], limit):
                return best
        best = bond
    return best


def run(bench, corner, bonds, out):
    folder = out / bench / corner
    command = ["signoff", "sim", "signoff/lna.toml", bench, "--corner", corner, "--samples", "0",
               "--at", "bond_h=" + ",".join(f"{bond:g}n" for bond in bonds), "--out", str(folder)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / f"{bench}_{corner}.log").write_text(done.stdout + done.stderr)
    if not (folder / "spec/values.csv").exists():
        raise SystemExit(f"{' '.join(command)} wrote no values.csv; see {out / f'{bench}_{corner}.log'}")
    return read_values(folder / "spec/values.csv")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--bonds", nargs="+", type=float, default=BONDS_NH, help="nH")
    parser.add_argument("--out", type=Path, default=ROOT / "build/bond_sweep")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    limits = locked_limits()

    values = {}
    jobs = [(bench, corner) for bench in ROWS for corner in args.corners]
    with ThreadPoolExecutor(args.jobs) as pool:
        for found in pool.map(lambda job: run(*job, args.bonds, args.out), jobs):
            values.update(found)

    names = list(limits)
    print("corner   bond nH  " + "  ".join(f"{name:>10}" for name in names))
    for corner in args.corners:
        for bond in sorted(args.bonds):
            print(f"{corner:<8} {bond:7.2f}  " + "  ".join(f"{values[(name, corner, bond)]:10.3f}" for name in names))
    failed = False
    for corner in args.corners:
        best = largest_holding(values, limits, corner, args.bonds)
        if best is None:
            failed = True
        print(f"{corner}: every RF row holds up to {best} nH" if best else f"{corner}: a row fails at {min(args.bonds)} nH")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
