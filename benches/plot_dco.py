"""DCO tuning curves"""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dco_post  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Draw the DCO tuning curves of one bench run.")
    parser.add_argument("folder", help="run folder that holds dco_bands.txt")
    parser.add_argument("--output", default="doc/plots/dco_tuning_tt.png", help="PNG to write")
    parser.add_argument("--run", help="run name for the title (default: the folder)")
    args = parser.parse_args()

    # Read the band table
    path = os.path.join(args.folder, "dco_bands.txt")
    try:
        bands = dco_post.read_table(path, dco_post.BAND_COLUMNS, dco_post.BANDS)
    except ValueError as error:
        sys.exit(f"plot_dco: {error}")
    print(f"# read {path}", flush=True)

    # Draw both fine limits against the band code
    figure, axes = plt.subplots(figsize=(6, 4))
    axes.axhspan(3.0, 4.5, color="0.92", label="3.0 to 4.5 GHz")
    axes.plot(bands["band"], bands["f_off_hz"] / 1e9, lw=1.2, label="every fine unit out")
    axes.plot(bands["band"], bands["f_on_hz"] / 1e9, lw=1.2, label="every fine unit in")
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_xlim(0, dco_post.BANDS - 1)
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=8)
    axes.set_title(f"DCO tuning, schematic, run {args.run or args.folder}", fontsize=9)
    figure.tight_layout()

    # Save a small PNG
    os.makedirs(os.path.dirname(args.output) or ".", exist_ok=True)
    figure.savefig(args.output, dpi=90)
    print(f"# wrote {args.output} ({os.path.getsize(args.output) // 1024} kB)")


if __name__ == "__main__":
    main()
