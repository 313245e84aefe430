import os
from pathlib import Path

import rf
from benches.figures import CENTRE, print_noise_figure


def main(folder=None):
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", "."))
    freq, vectors = print_noise_figure(folder / "noise.txt")

    print("top contributors to the output noise at 2.45 GHz:")
    print(rf.format_contributors(rf.noise_contributors(freq, vectors, CENTRE, count=8)))


if __name__ == "__main__":
    main()
