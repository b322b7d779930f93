"""Loop plots"""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="run folder of the loop bench")
    parser.add_argument("--label", required=True, help="run named in the plot titles")
    parser.add_argument("--tap-ps", type=float, required=True)
    parser.add_argument("--corner", default="tt", help="corner named in the file names")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    arguments = parser.parse_args()

    phase = np.loadtxt(arguments.run / "loop_phase.txt", ndmin=2)
    codes = np.loadtxt(arguments.run / "loop_codes.txt", ndmin=2)
    output = np.loadtxt(arguments.run / "loop_output.txt", ndmin=2)
    if phase.shape[0] < 8 or codes.shape[0] != phase.shape[0] or output.shape[0] < 100:
        raise SystemExit("plot_loop: run files are short or do not match")
    arguments.out.mkdir(parents=True, exist_ok=True)
    cycle = phase[:, 0] - phase[0, 0] + 1
    period_ps = 1e12 / 4.5e9

    # Plot the phase-error sequence
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(cycle, phase[:, 1] * period_ps / arguments.tap_ps, "o-", markersize=3)
    axis.axhspan(-2, 2, color="tab:green", alpha=0.15, label="lock window, 2 TDC steps")
    axis.set_xlabel("reference cycle after wake")
    axis.set_ylabel("phase error (TDC steps)")
    axis.set_title(f"Phase error, {arguments.label}", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.out / f"loop_phase_error_{arguments.corner}.png")

    # Plot the lock transient
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    start = codes[0, 0]
    smooth = np.convolve(output[:, 1], np.ones(9) / 9, mode="valid")
    top.plot((output[4:-4, 0] - start) * 1e9, smooth / 1e9, linewidth=0.8)
    top.axhline(4.5, color="gray", linestyle=":")
    top.set_ylabel("CLK_OUT (GHz)")
    top.set_title(f"Lock transient, {arguments.label}", fontsize=9)
    top.grid(alpha=0.3)
    bottom.step((codes[:, 0] - start) * 1e9, codes[:, 3], where="post")
    bottom.set_xlabel("time after the first phase sample (ns)")
    bottom.set_ylabel("FINE word")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.out / f"loop_lock_transient_{arguments.corner}.png")
    print(f"plot_loop: wrote loop_phase_error_{arguments.corner}.png and "
          f"loop_lock_transient_{arguments.corner}.png in {arguments.out}")


if __name__ == "__main__":
    main()
