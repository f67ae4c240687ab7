#!/usr/bin/python3
"""Eye diagram plot"""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402


def read_traces(path):
    traces = {}
    with open(path) as data:
        header = data.readline().split()
        if header != ["trace", "offset_ui", "diff_mv", "bit"]:
            raise ValueError(f"{path}: not eye plot data (header {' '.join(header) or 'missing'})")
        for number, line in enumerate(data, start=2):
            cells = line.split()
            if not cells:
                continue
            if len(cells) != 4:
                raise ValueError(f"{path} line {number}: expected 4 columns, found {len(cells)}")
            try:
                trace, offset, value, bit = int(cells[0]), float(cells[1]), float(cells[2]), int(cells[3])
            except ValueError:
                raise ValueError(f"{path} line {number}: cannot read '{line.strip()}'") from None
            entry = traces.setdefault(trace, {"bit": bit, "offset": [], "value": []})
            entry["offset"].append(offset)
            entry["value"].append(value)
    if not traces:
        raise ValueError(f"{path}: no traces")
    return traces


def main():
    parser = argparse.ArgumentParser(description="Plot the folded summer waveform written by eye --plot-data.")
    parser.add_argument("data", help="plot data from eye")
    parser.add_argument("--out", required=True, help="PNG file to write")
    parser.add_argument("--title", required=True, help="run name for the title")
    args = parser.parse_args()

    try:
        traces = read_traces(args.data)
    except (OSError, ValueError) as error:
        print(f"plot_eye: error: {error}", file=sys.stderr)
        return 1
    print(f"plot_eye: {len(traces)} traces from {args.data}", file=sys.stderr)

    # Draw ones and zeros in two colours
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    colours = {1: "tab:blue", 0: "tab:orange"}
    for entry in traces.values():
        axes.plot(entry["offset"], entry["value"], color=colours.get(entry["bit"], "grey"),
                  linewidth=0.6, alpha=0.35)
    axes.axvline(0.0, color="black", linewidth=0.8, linestyle="--")
    axes.axhline(0.0, color="black", linewidth=0.5)
    axes.set_xlim(-1.0, 1.0)
    axes.set_xlabel("time from sampling instant (UI)")
    axes.set_ylabel("sum_p - sum_n (mV)")
    axes.set_title(f"Summer eye, {args.title}")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.out)

    # reduce to a palette image to keep the committed PNG small
    Image.open(args.out).convert("RGB").quantize(colors=64).save(args.out, optimize=True)
    print(f"plot_eye: wrote {args.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
