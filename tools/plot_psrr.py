#!/usr/bin/env python3
"""Supply rejection from avdd to OUT during integration, from the folder of one run of bench psrr_ac."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from indmux.traces import TraceError, read  # noqa: E402

SPAN_HZ = (1.0, 10e6)


def supply_gain(folder, span=SPAN_HZ):
    """(frequency in Hz, gain from avdd to OUT in dB) from the wrdata file of bench psrr_ac at tt."""
    frequency, (gain,) = read(Path(folder) / "spec" / "psrr_ac" / "tt" / "psrr_ac.txt", 1)
    if np.any(np.diff(frequency) <= 0):
        raise TraceError("the frequencies do not rise")
    if not (np.isclose(frequency[0], span[0], rtol=1e-6) and np.isclose(frequency[-1], span[1], rtol=1e-6)):
        raise TraceError(f"the sweep runs from {frequency[0]:.4g} Hz to {frequency[-1]:.4g} Hz, "
                         f"not {span[0]:g} Hz to {span[1]:g} Hz")
    return frequency, gain


def plot(run, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency, gain = supply_gain(run)
    figure, axis = plt.subplots(figsize=(6, 4))
    axis.semilogx(frequency, gain, label="avdd to out")
    axis.set_xlim(*SPAN_HZ)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_title(f"make plots-psrr: signoff sim signoff/indmux.toml psrr_ac --corner tt --out {run}\n"
                   "channel 0 with reset open and its node held at the auto-zeroed level\n"
                   "core from its extracted layout, the other blocks from their schematics", fontsize=8)
    axis.grid(True, which="both", linewidth=0.4, alpha=0.5)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/plots/psrr_tt")
    parser.add_argument("--out", default="doc/plots/psrr.png")
    args = parser.parse_args()
    try:
        plot(args.run, args.out)
    except TraceError as error:
        sys.exit(f"plot_psrr: {error}")


if __name__ == "__main__":
    main()
