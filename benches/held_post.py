import os
from pathlib import Path

from benches.figures import print_match, print_noise_figure
from benches.runlog import held_temperature


def main(folder=None):
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", "."))
    if held_temperature(folder) is None:
        raise SystemExit("the run never moved to the held temperature")

    print_match(folder / "held_ac.txt")
    print_noise_figure(folder / "held_noise.txt")


if __name__ == "__main__":
    main()
