import os
from pathlib import Path

import rf
from benches.runlog import held_temperature

BAND = (2.2e9, 2.7e9)
CENTRE = 2.45e9
SOURCE_OHM = 50.0

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
if held_temperature(folder) is None:
    raise SystemExit("the run never moved to the held temperature")

freq, match = rf.read_wrdata(folder / "held_ac.txt", required=("v(rf_in)", "v(mix)"))
print(f"s11_db = {rf.worst_s11_db(freq, rf.s11_one_port(match['v(rf_in)']), *BAND):.3f}")
print(f"gain_db = {rf.gain_db(freq, match['v(mix)'], match['v(rf_in)'], CENTRE):.3f}")
print(f"gain_edge_db = {rf.worst_gain_db(freq, match['v(mix)'], match['v(rf_in)'], BAND):.3f}")

freq, noise = rf.read_wrdata(folder / "held_noise.txt", required=("inoise_spectrum",))
print(f"nf_db = {rf.nf_db(freq, noise['inoise_spectrum'], SOURCE_OHM, CENTRE, noiseless_source=True):.3f}")
