import os
from pathlib import Path

import rf

BAND = (2.2e9, 2.7e9)
CENTRE = 2.45e9

folder = Path(os.environ.get("SIGNOFF_DIR", "."))

freq, match = rf.read_wrdata(folder / "ac_match.txt", required=("v(rf_in)", "v(mix)"))
s11 = rf.s11_one_port(match["v(rf_in)"])
print(f"s11_db = {rf.worst_s11_db(freq, s11, *BAND):.3f}")
print(f"gain_db = {rf.gain_db(freq, match['v(mix)'], match['v(rf_in)'], CENTRE):.3f}")
print(f"gain_edge_db = {rf.worst_gain_db(freq, match['v(mix)'], match['v(rf_in)'], BAND):.3f}")

# port 2 is the mix node, with the mixer fixture removed
network = rf.two_port_from_wrdata(folder / "ac_forward.txt", folder / "ac_reverse.txt", port1="v(rf_in)", port2="v(mix)")
print(f"mu_min = {rf.min_mu(network, 0.1e9, 10e9):.4f}")
