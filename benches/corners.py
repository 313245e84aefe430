import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "signoff/lna.limits.toml"


def specification_corners(limits=LIMITS):
    """Names of the corners of the specification, in its order."""
    with open(limits, "rb") as file:
        return [corner["name"] for corner in tomllib.load(file)["corner"]]
