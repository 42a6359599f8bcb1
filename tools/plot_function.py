#!/usr/bin/env python3
"""OUT and busy of the whole-circuit function bench, from a sign-off run's folder."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from indmux.traces import read  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/plots/function/spec/function/tt")
    parser.add_argument("--out", default="doc/plots/function_tt.png")
    args = parser.parse_args()
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, (out, busy) = read(Path(args.run) / "out_function.txt", 2)
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(time * 1e6, out, label="out")
    axis.plot(time * 1e6, busy, label="busy")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title("make plots: signoff sim signoff/indmux.toml function --corner tt\n1 nA on channel 0, core extracted from its layout", fontsize=8)
    axis.legend()
    figure.tight_layout()
    figure.savefig(args.out, dpi=80)


if __name__ == "__main__":
    main()
