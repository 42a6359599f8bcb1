#!/usr/bin/env python3
"""Chart of gm*ro and gm/Id of sg13_hv_nmos against length and current density."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from indmux import kit  # noqa: E402

LENGTHS = [0.6, 1.0, 2.0, 4.0, 8.0]
WIDTH = 10.0
DRAIN_VOLTS = 1.0


def deck(corner):
    lines = ["* gm ro chart", kit.header(corner), "vd d 0 {0}".format(DRAIN_VOLTS), "vg g 0 0.5"]
    for index, length in enumerate(LENGTHS):
        lines.append(f"xm{index} d g 0 0 sg13_hv_nmos w={WIDTH}u l={length}u as={WIDTH * 0.34}u ad={WIDTH * 0.34}u "
                     f"ps={2 * (WIDTH + 0.34)}u pd={2 * (WIDTH + 0.34)}u")
    saves = " ".join(f"@n.xm{i}.nsg13_hv_nmos[{q}]" for i in range(len(LENGTHS)) for q in ("ids", "gm", "gds"))
    lines += [".control", "set num_threads=1", f"save {saves}", "dc vg 0.2 1.3 0.005",
              f"wrdata chart.txt {saves}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read(path):
    table = np.loadtxt(path)
    # wrdata writes a sweep column before every vector
    values = table[:, 1::2]
    return values.reshape(len(table), len(LENGTHS), 3)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="doc/plots/gmro_chart.png")
    parser.add_argument("--work", default="build/chart")
    parser.add_argument("--corners", default="tt,slow_cold,fast_hot")
    args = parser.parse_args()
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = args.corners.split(",")
    figure, axes = plt.subplots(1, 2, figsize=(10, 4))
    rows = []
    for corner, style in zip(corners, ("-", "--", ":")):
        folder = Path(args.work) / corner
        kit.run(deck(corner), folder)
        data = read(folder / "chart.txt")
        for index, length in enumerate(LENGTHS):
            current, gm, gds = data[:, index, 0], data[:, index, 1], data[:, index, 2]
            keep = current > 1e-10
            density = current[keep] / WIDTH
            axes[0].semilogx(density, gm[keep] / gds[keep], style, color=f"C{index}",
                             label=f"L={length:g} um" if style == "-" else None)
            axes[1].semilogx(density, gm[keep] / current[keep], style, color=f"C{index}")
            for target in (0.1e-6, 0.5e-6):
                at = np.interp(np.log(target), np.log(density), gm[keep] / gds[keep])
                rows.append((corner, length, target * 1e6, at, 20 * np.log10(at)))
    axes[0].set_xlabel("drain current density (A/um)")
    axes[0].set_ylabel("gm*ro")
    axes[0].set_yscale("log")
    axes[0].legend()
    axes[1].set_xlabel("drain current density (A/um)")
    axes[1].set_ylabel("gm/Id (1/V)")
    axes[0].set_title("make chart: sg13_hv_nmos dc sweeps at Vds 1 V (tt solid, slow_cold dashed, fast_hot dotted)", fontsize=7)
    figure.tight_layout()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, dpi=80)
    print("corner L_um density_uA_per_um gm_ro gm_ro_db")
    for row in rows:
        print("{} {:g} {:g} {:.1f} {:.1f}".format(*row))


if __name__ == "__main__":
    main()
