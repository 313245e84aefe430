#!/usr/bin/env python3
"""Print the fitted model parameters of a sign-off run at every corner as a Markdown table."""

import argparse
import math
import sys
from pathlib import Path

from benches.corners import specification_corners
from model.fit import UNITS, FitError, read_card_values

PREFIXES = {-18: "a", -15: "f", -12: "p", -9: "n", -6: "u", -3: "m", 0: "", 3: "k", 6: "M", 9: "G", 12: "T"}
DIGITS = 5


def engineering(value, unit=""):
    """Value to DIGITS significant digits with an SI prefix on its unit, or an exponent
    that is a multiple of 3 where there is no unit."""
    if value == 0:
        return f"0 {unit}".strip()
    rounded = float(f"{value:.{DIGITS - 1}e}")
    exponent = 3 * math.floor(math.floor(math.log10(abs(rounded))) / 3)
    mantissa = f"{rounded / 10 ** exponent:.{DIGITS}g}"
    if exponent == 0:
        return f"{mantissa} {unit}".strip()
    if unit and exponent in PREFIXES:
        return f"{mantissa} {PREFIXES[exponent]}{unit}"
    return f"{mantissa}e{exponent} {unit}".strip()


def read_cards(cards):
    """Parameters of each corner's card; every card must hold the same names."""
    values = {corner: read_card_values(path) for corner, path in cards.items()}
    if not values:
        raise FitError("no model cards")
    first, names = next(iter(values.items()))
    if not names:
        raise FitError(f"{cards[first]}: no parameters")
    for corner, params in values.items():
        missing = [name for name in names if name not in params]
        extra = [name for name in params if name not in names]
        if missing or extra:
            parts = ([f"lacks {', '.join(missing)}"] if missing else []) + (
                [f"has {', '.join(extra)} that {first} lacks"] if extra else [])
            raise FitError(f"{cards[corner]}: {' and '.join(parts)}")
    return values


def parameter_table(cards):
    """Markdown table, a row for each parameter in the first card's order and a column for each corner."""
    values = read_cards(cards)
    corners = list(values)
    lines = ["| parameter | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for name in next(iter(values.values())):
        unit = UNITS.get(name, "")
        cells = [engineering(values[corner][name], unit) for corner in corners]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def run_cards(run, corners):
    cards = {corner: Path(run) / "spec" / "model" / corner / "lna_blocks.mod" for corner in corners}
    missing = [str(path) for path in cards.values() if not path.is_file()]
    if missing:
        raise FitError(f"no model card {', '.join(missing)}; the model bench writes them, in a whole "
                       "`signoff run signoff/lna.toml` or alone with `signoff sim signoff/lna.toml model`")
    return cards


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="sign-off run folder that holds spec/model/<corner>/lna_blocks.mod")
    parser.add_argument("--corner", action="append", help="default: every corner of the specification")
    args = parser.parse_args(argv)
    try:
        print(parameter_table(run_cards(args.run, args.corner or specification_corners())))
    except FitError as error:
        sys.exit(f"model-table: {error}")


if __name__ == "__main__":
    main()
