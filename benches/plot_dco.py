"""DCO tuning curves"""

import argparse
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dco_post  # noqa: E402


def run_label(folder):
    """Corner, supply and temperature of a run, from the first line of the deck signoff wrote."""
    path = os.path.join(folder, "run.sp")
    try:
        with open(path) as handle:
            first = handle.readline()
    except OSError as error:
        raise ValueError(f"{path}: cannot read the run deck ({error})") from error
    found = re.match(r"\*\s*run at (\w+), ([0-9.]+) V, (-?[0-9.]+) C", first, re.I)
    if not found:
        raise ValueError(f"{path}: the first line names no corner, supply and temperature")
    corner, supply, temperature = found.groups()
    return f"{corner}, {float(supply):.3g} V, {float(temperature):g} C"


def read_bands(folder):
    """Codes and both fine limits of every band the run measured."""
    path = os.path.join(folder, "dco_bands.txt")
    bands = dco_post.read_table(path, dco_post.BAND_COLUMNS, dco_post.BANDS)
    measured = bands["measured_n"] == 1
    if np.count_nonzero(measured) < 2:
        raise ValueError(f"{path}: fewer than two bands measured")
    return bands["band"][measured], bands["f_off_hz"][measured], bands["f_on_hz"][measured]


def draw(folder, output, title):
    codes, f_off, f_on = read_bands(folder)
    figure, axes = plt.subplots(figsize=(6, 4))
    axes.axhspan(3.0, 4.5, color="0.92", label="3.0 to 4.5 GHz")
    axes.plot(codes, f_off / 1e9, lw=1.2, label="every fine unit out")
    axes.plot(codes, f_on / 1e9, lw=1.2, label="every fine unit in")
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_xlim(0, dco_post.BANDS - 1)
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=8)
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    figure.savefig(output, dpi=90)
    plt.close(figure)
    print(f"# wrote {output} ({os.path.getsize(output) // 1024} kB)", flush=True)


def record(folders, output):
    """A table of every figure of each full sweep, one column a run."""
    columns, values = [], {}
    for folder in folders:
        figures, _ = dco_post.figures(folder)
        columns.append(run_label(folder))
        for name, value in figures:
            values.setdefault(name, []).append(f"{value:.4g}")
        print(f"# read {folder}", flush=True)
    lines = ["DCO full sweeps", "===============", "",
             "Made by ``make dco_sweep`` (benches/plot_dco.py) from ``signoff sim signoff/pll.toml dco "
             "--at full_sweep=1``, schematic, every band code 0 to 127 at both fine limits.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - figure"] + [f"     - {column}" for column in columns]
    for name, row in values.items():
        lines.append(f"   * - {name}")
        lines += [f"     - {value}" for value in row]
    with open(output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"# wrote {output}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Draw the DCO tuning curves of bench runs and record their figures.")
    parser.add_argument("folders", nargs="+", help="run folders that hold dco_bands.txt and run.sp")
    parser.add_argument("--output", default="doc/plots/dco_tuning_tt.png", help="PNG of the first folder")
    parser.add_argument("--record", help="reStructuredText table of every folder's figures")
    args = parser.parse_args()

    try:
        label = run_label(args.folders[0])
        draw(args.folders[0], args.output, f"DCO tuning, schematic, signoff sim dco at {label}")
        if args.record:
            record(args.folders, args.record)
    except ValueError as error:
        sys.exit(f"plot_dco: {error}")


if __name__ == "__main__":
    main()
