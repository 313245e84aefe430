import os
from pathlib import Path

import rf
from benches.figures import print_match

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
print_match(folder / "ac_match.txt")

# port 2 is the mix node, with the mixer fixture removed
network = rf.two_port_from_wrdata(folder / "ac_forward.txt", folder / "ac_reverse.txt", port1="v(rf_in)", port2="v(mix)")
print(f"mu_min = {rf.min_mu(network, 0.1e9, 10e9):.4f}")
