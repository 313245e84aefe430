import os
from pathlib import Path

import rf
from benches.figures import CENTRE, print_noise_figure

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
freq, vectors = print_noise_figure(folder / "noise.txt")

print("top contributors to the output noise at 2.45 GHz:")
print(rf.format_contributors(rf.noise_contributors(freq, vectors, CENTRE, count=8)))
