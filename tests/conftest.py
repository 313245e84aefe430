import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import pytest

CASES = Path(__file__).parent / "cases"

# plain "pytest tests" puts only tests/ on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.IGNORECASE)


class DeckRun(NamedTuple):
    """Folder that holds a deck's output files, and the deck's numeric .param values."""

    folder: Path
    params: dict


def deck_params(name):
    """Plain numeric .param values of a deck in tests/cases."""
    values = {}
    for line in (CASES / name).read_text().splitlines():
        match = PARAM.match(line.strip())
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


@pytest.fixture
def run_deck(tmp_path):
    """Run a deck of tests/cases in batch mode inside a temporary folder."""

    def run(name):
        try:
            result = subprocess.run(["ngspice", "-b", str(CASES / name)], cwd=tmp_path,
                                    capture_output=True, text=True)
        except FileNotFoundError:
            pytest.fail("ngspice is not installed, so this check cannot run")
        log = result.stdout + result.stderr
        (tmp_path / "ngspice.log").write_text(log)
        errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
        if result.returncode != 0 or errors:
            pytest.fail(f"ngspice failed on {name} (exit {result.returncode}):\n" + "\n".join(errors or [log[-2000:]]))
        return DeckRun(tmp_path, deck_params(name))

    return run
