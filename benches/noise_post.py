import os
from pathlib import Path

import rf
from benches import noise_groups
from benches.figures import CENTRE, print_noise_figure

SCHEMATICS = Path(__file__).resolve().parent.parent / "circuit"


def grouped_contributors(folder, freq, vectors, count=10):
    """Devices ranked with the instances of each schematic device summed (extraction splits M1 into hundreds)."""
    ranking = rf.noise_contributors(freq, vectors, CENTRE)
    netlist = noise_groups.run_netlist(folder)
    cells, _ = noise_groups.read_netlist(netlist)
    schematics = {cell: (SCHEMATICS / f"{cell}.sp").read_text() for cell in cells
                  if (SCHEMATICS / f"{cell}.sp").exists()}
    labels = noise_groups.device_labels([c.name for c in ranking], netlist, schematics)
    return noise_groups.group_contributors(ranking, labels)[:count]


def main(folder=None):
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", "."))
    freq, vectors = print_noise_figure(folder / "noise.txt")

    print("top contributors to the output noise at 2.45 GHz, instances of each device summed:")
    print(noise_groups.format_groups(grouped_contributors(folder, freq, vectors)))


if __name__ == "__main__":
    main()
