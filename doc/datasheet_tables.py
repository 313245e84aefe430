#!/usr/bin/env python3
"""Print the datasheet's result tables in Markdown from the folders of sign-off runs."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.corners import specification_corners  # noqa: E402
from benches.runlog import printed_figures  # noqa: E402
from rf import MeasurementError  # noqa: E402

CORNERS = tuple(specification_corners())
CONFIG = Path("signoff/lna.toml")
SAMPLE = re.compile(r"^\w+ sample \d+$")

# DATASHEET LABELS
# (label, digits) of each row; a row missing here is printed with its own text.
LABELS = {
    "s11": ("S11, worst 2.2 to 2.7 GHz (dB)", 1),
    "gain": ("gain, pad to mix, 2.45 GHz (dB)", 2),
    "gain_edges": ("gain at 2.2 and 2.7 GHz, worse (dB)", 2),
    "nf": ("NF at 2.45 GHz (dB)", 2),
    "ip1db": ("input P1dB at 2.45 GHz (dBm)", 1),
    "stability": ("mu, least from 0.1 to 10 GHz", 2),
    "supply": ("supply current, test mode (mA)", 2),
    "function_typical": ("whole macro with controller, gain (dB)", 2),
    "function": ("whole macro with controller, gain (dB)", 2),
    "system_gain_drift": ("whole macro, gain drift between windows (dB)", 4),
    "system_late_toggles": ("whole macro, cmp edges after trim_done", 0),
    "trim_code_range": ("trim code", 0),
    "step_settle": ("settling of va - vb after a code step (ns)", 0),
    "step_toggles": ("cmp edges later than 400 ns after a code step", 0),
    "held_s11": ("code held: S11 (dB)", 1),
    "held_gain": ("code held: gain (dB)", 2),
    "held_gain_edges": ("code held: gain at 2.2 and 2.7 GHz (dB)", 2),
    "held_nf": ("code held: NF (dB)", 2),
    "held_ip1db": ("code held: input P1dB (dBm)", 1),
    "test_gain": ("test mode: gain error (dB)", 2),
    "test_min_change": ("test mode: smaller change at -30 dBm (mV)", 1),
    "test_settled": ("test mode: first window after (time constants)", 1),
    "test_window_gap": ("test mode: gap between windows (time constants)", 1),
    "test_ratio_drift": ("test mode: ratio drift between windows (dB)", 3),
    "test_overshoot": ("test mode: overshoot after the source step (%)", 1),
    "model_agreement": ("model: gain error against the transistors (dB)", 3),
    "model_gain": ("model: own gain (dB)", 2),
    "gain_mismatch": ("gain at 2.45 GHz (dB)", 2),
    "test_gain_mismatch": ("test-mode gain error (dB)", 2),
    "core_current": ("first-stage current after trim (mA)", 2),
    "core_current_untrimmed": ("first-stage current at code 16 (mA)", 2),
    "trim_code_range_mismatch": ("trim code", 0),
    "trim_code_sigma": ("sigma of the trim code (LSB)", 2),
    "logic_bench": ("controller bench failures", 0),
    "logic_reset": ("outputs unknown after reset", 0),
    "flow_violations": ("routing violations", 0),
    "s11_stretch": ("S11, worst 2.2 to 2.7 GHz (dB)", 1),
    "nf_stretch": ("NF at 2.45 GHz (dB)", 2),
    "gain_typical_window_low": ("gain at 2.45 GHz, low end of the target (dB)", 2),
    "gain_typical_window_high": ("gain at 2.45 GHz, high end of the target (dB)", 2),
    "ip1db_margin": ("input P1dB, 3 dB inside the limit (dBm)", 1),
    "nf_margin": ("NF, 0.5 dB inside the limit (dB)", 2),
    "held_nf_margin": ("code held: NF, 0.5 dB inside the limit (dB)", 2),
    "flow_setup_slow": ("setup slack, ss_100C_1v60 (ns)", 2),
    "flow_hold_slow": ("hold slack, ss_100C_1v60 (ns)", 2),
    "flow_setup_fast": ("setup slack, ff_n40C_1v95 (ns)", 2),
    "flow_hold_fast": ("hold slack, ff_n40C_1v95 (ns)", 2),
}
CONTROLLER = ("logic_bench", "logic_reset", "flow_violations", "flow_setup_slow", "flow_hold_slow",
              "flow_setup_fast", "flow_hold_fast")

# SIDE BY SIDE
# (label, row of values.csv, figure printed by the model bench)
COMPARED = (("S11, worst 2.2 to 2.7 GHz (dB)", "s11", "model_s11_edge_db"),
            ("gain at 2.45 GHz (dB)", "gain", "model_gain_db"),
            ("gain at 2.2 and 2.7 GHz (dB)", "gain_edges", "model_gain_edge_db"),
            ("NF at 2.45 GHz (dB)", "nf", "model_nf_db"),
            ("input P1dB (dBm)", "ip1db", "model_ip1db_dbm"),
            ("mu, 0.1 to 10 GHz", "stability", None),
            ("test-mode gain error (dB)", "test_gain", None))


class TableError(Exception):
    """A run folder or the configuration lacks what a table needs."""


# CONFIGURATION
def rows(config=CONFIG):
    """Every [[spec]] row of the configuration and of the files that it includes, in order."""
    if not config.exists():
        raise TableError(f"no configuration at {config}")
    found = []
    data = tomllib.loads(config.read_text())
    for included in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        found += rows(Path(included))
    return found + data.get("spec", [])


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    if not parts:
        return "reported"
    text = " and ".join(parts)
    return f"{text} (stretch)" if row.get("stretch") else text


# RUN FOLDERS
def values(run):
    """{row: {where: value}} from a run's spec/values.csv."""
    path = Path(run) / "spec" / "values.csv"
    if not path.exists():
        raise TableError(f"no values.csv in {path.parent}")
    table = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path} has no row, where and value columns")
        for line, entry in enumerate(reader, start=2):
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}:{line}: value {entry['value']!r} is not a number") from None
            table.setdefault(entry["row"], {})[entry["where"]] = value
    if not table:
        raise TableError(f"{path} holds no values")
    return table


def model_figures(run, corner):
    """Figures that the model bench printed at one corner."""
    log = Path(run) / "spec" / "model" / corner / "command.log"
    if not log.exists():
        raise TableError(f"no model bench log at {log}")
    return printed_figures(log.read_text(), str(log))


# FORMATTING
def number(value, digits):
    return f"{value:.{digits}f}"


def label(row):
    if row["name"] in LABELS:
        return LABELS[row["name"]]
    unit = f" ({row['unit']})" if row.get("unit") else ""
    return f"{row['about']}{unit}", 2


def corner_table(spec_rows, table, stretch=False):
    lines = ["| row | limit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for row in spec_rows:
        found = table.get(row["name"], {})
        if row["name"] in CONTROLLER or not any(corner in found for corner in CORNERS):
            continue
        if bool(row.get("stretch")) != stretch:
            continue
        text, digits = label(row)
        cells = [number(found[corner], digits) if corner in found else "" for corner in CORNERS]
        lines.append(f"| {text} | {limit_text(row)} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def controller_table(spec_rows, table):
    lines = ["| row | limit | figure |", "|---|---|---|"]
    for row in spec_rows:
        if row["name"] not in CONTROLLER:
            continue
        found = list(table.get(row["name"], {}).values())
        if len(found) != 1:
            raise TableError(f"{row['name']} has {len(found)} figures, not one")
        text, digits = label(row)
        lines.append(f"| {text} | {limit_text(row)} | {number(found[0], digits)} |")
    return "\n".join(lines)


def corner_order(where):
    return CORNERS.index(where) if where in CORNERS else len(CORNERS)


def sample_table(spec_rows, table):
    lines = ["| row | limit | corner | samples | least | greatest |", "|---|---|---|---|---|---|"]
    for row in spec_rows:
        found = {where: value for where, value in table.get(row["name"], {}).items() if "sample" in where}
        text, digits = label(row)
        for corner in sorted({where.split(" sample")[0] for where in found}, key=corner_order):
            group = [value for where, value in found.items() if where.split(" sample")[0] == corner]
            count = len(group) if all(SAMPLE.match(where) for where in found if where.startswith(corner)) else ""
            lines.append(f"| {text} | {limit_text(row)} | {corner} | {count} | "
                         f"{number(min(group), digits)} | {number(max(group), digits)} |")
    return "\n".join(lines)


def side_by_side(extracted, schematic, run, compared=COMPARED):
    model = {corner: model_figures(run, corner) for corner in CORNERS}
    lines = ["| figure | netlist | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for text, name, model_name in compared:
        sources = [("extracted", extracted.get(name, {})), ("schematic", schematic.get(name, {}) if schematic else None)]
        if model_name:
            sources.append(("model", {corner: model[corner][model_name] for corner in CORNERS
                                      if model_name in model[corner]}))
        for netlist, found in sources:
            if found is None:
                continue
            missing = [corner for corner in CORNERS if corner not in found]
            if missing:
                raise TableError(f"the {netlist} {name} has no figure at {', '.join(missing)}")
            digits = LABELS[name][1]
            lines.append(f"| {text} | {netlist} | " + " | ".join(number(found[corner], digits) for corner in CORNERS)
                         + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=Path("build/signoff/lna"),
                        help="folder of a whole `signoff run signoff/lna.toml` (extracted core)")
    parser.add_argument("--schematic", type=Path,
                        help="folder of `signoff sim signoff/lna.toml ... --schematic` at the four corners")
    args = parser.parse_args(argv)
    try:
        spec_rows = rows()
        extracted = values(args.run)
        schematic = values(args.schematic) if args.schematic else None
        print("## Rows at the corners\n")
        print(corner_table(spec_rows, extracted))
        print("\n## Stretch and margin rows\n")
        print(corner_table(spec_rows, extracted, stretch=True))
        print("\n## Controller\n")
        print(controller_table(spec_rows, extracted))
        print("\n## Rows over mismatch\n")
        print(sample_table(spec_rows, extracted))
        print("\n## Extracted, schematic and model\n")
        print(side_by_side(extracted, schematic, args.run))
    except (TableError, MeasurementError, tomllib.TOMLDecodeError, KeyError) as error:
        sys.exit(f"datasheet tables: {error}")


if __name__ == "__main__":
    main()
