import os
from pathlib import Path

import rf

CENTRE = 2.45e9
SOURCE_OHM = 50.0

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
freq, vectors = rf.read_wrdata(folder / "noise.txt", required=("inoise_spectrum", "onoise_spectrum"))
print(f"nf_db = {rf.nf_db(freq, vectors['inoise_spectrum'], SOURCE_OHM, CENTRE, noiseless_source=True):.3f}")

print("top contributors to the output noise at 2.45 GHz:")
print(rf.format_contributors(rf.noise_contributors(freq, vectors, CENTRE, count=8)))
