import os
from pathlib import Path

import rf
from benches.figures import print_match

MU_BAND = (0.1e9, 10e9)


def min_mu(forward_path, reverse_path):
    """Smallest mu over MU_BAND; port 2 is the mix node, with the mixer fixture removed."""
    network = rf.two_port_from_wrdata(forward_path, reverse_path, port1="v(rf_in)", port2="v(mix)")
    return rf.min_mu(network, *MU_BAND)


def main(folder=None):
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", "."))
    print_match(folder / "ac_match.txt")
    print(f"mu_min = {min_mu(folder / 'ac_forward.txt', folder / 'ac_reverse.txt'):.4f}")


if __name__ == "__main__":
    main()
