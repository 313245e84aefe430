import math
import re
from pathlib import Path

from rf import MeasurementError

FIGURE = re.compile(r"(?m)^(\w+) = (\S+)\s*$")


def held_temperature(folder):
    """The temperature that a held-code run moved to, checked against ngspice's own analysis lines; None if it did not move."""
    log = (Path(folder) / "run.log").read_text(errors="replace")
    moved = re.findall(r"(?m)^held at (-?\d+) C\s*$", log)
    if not moved:
        return None
    temperature = float(moved[-1])
    analysed = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log.split(moved[-1] + " C", 1)[1])}
    if analysed != {temperature}:
        raise SystemExit(f"the held-code analyses ran at {sorted(analysed)} C, not {temperature:g} C")
    return temperature


def printed_figures(text, source="log"):
    """Figures that a bench printed as name = number, by name; a figure printed twice or not as a number raises."""
    figures = {}
    for name, token in FIGURE.findall(text):
        try:
            value = float(token)
        except ValueError:
            raise MeasurementError(f"{source}: {name} = {token} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{source}: {name} is {token}")
        if name in figures:
            raise MeasurementError(f"{source}: {name} is printed twice")
        figures[name] = value
    return figures
