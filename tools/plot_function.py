#!/usr/bin/env python3
"""OUT and busy of the whole-circuit function bench, from a sign-off run's folder."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from indmux.traces import TraceError, read  # noqa: E402

RUN = "build/plots/function"


def plot_function(run, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, (volts, busy) = read(Path(run) / "spec" / "function" / "tt" / "out_function.txt", 2)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), height_ratios=(3, 1))
    top.plot(time * 1e6, volts, color="tab:blue")
    top.set_ylabel("OUT (V)")
    bottom.plot(time * 1e6, busy, color="tab:orange")
    bottom.set_ylabel("busy (V)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.4, alpha=0.5)
    top.set_title(f"make plots: signoff sim signoff/indmux.toml function --corner tt --out {run}\n"
                  "1 nA on channel 0, core extracted from its layout", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    return figure


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default=RUN)
    parser.add_argument("--out", default="doc/plots/function_tt.png")
    args = parser.parse_args()
    try:
        plot_function(args.run, args.out)
    except TraceError as error:
        sys.exit(f"plot_function: {error}")


if __name__ == "__main__":
    main()
