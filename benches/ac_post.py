import os
from pathlib import Path

import rf
from benches.figures import print_match

MU_BAND = (0.1e9, 10e9)


def macro_network(forward_path, reverse_path):
    """Two-port of the macro from the forward and reverse runs, port 1 at rf_in and port 2 at mix
    with the mixer fixture removed."""
    return rf.two_port_from_wrdata(forward_path, reverse_path, port1="v(rf_in)", port2="v(mix)")


def min_mu(forward_path, reverse_path):
    """Smallest mu over MU_BAND."""
    return rf.min_mu(macro_network(forward_path, reverse_path), *MU_BAND)


def main(folder=None):
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", "."))
    print_match(folder / "ac_match.txt")
    print(f"mu_min = {min_mu(folder / 'ac_forward.txt', folder / 'ac_reverse.txt'):.4f}")


if __name__ == "__main__":
    main()
