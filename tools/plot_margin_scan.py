#!/usr/bin/python3
"""Eye-margin scan plot"""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

EDGE_KEYS = ["monitor_upper", "monitor_lower", "model_upper", "model_lower", "zero", "step_mv", "offset_mv"]
COLUMNS = ["port_code", "code_from_zero", "mv_from_zero", "upper_hit_ratio", "lower_hit_ratio"]


def read_scan(path):
    edges = {}
    rows = []
    with open(path) as data:
        for number, line in enumerate(data, start=1):
            cells = line.split()
            if not cells:
                continue
            if cells[0] == "#":
                # key and value pairs of the edge line, or the column names
                if len(cells) > 1 and cells[1] == EDGE_KEYS[0]:
                    pairs = cells[1:]
                    if len(pairs) % 2:
                        raise ValueError(f"{path} line {number}: unpaired edge values")
                    for key, value in zip(pairs[::2], pairs[1::2]):
                        edges[key] = float(value)
                elif cells[1:] == COLUMNS:
                    edges["columns"] = True
                continue
            if len(cells) != len(COLUMNS):
                raise ValueError(f"{path} line {number}: expected {len(COLUMNS)} columns, found {len(cells)}")
            try:
                rows.append([float(cell) for cell in cells])
            except ValueError:
                raise ValueError(f"{path} line {number}: cannot read '{line.strip()}'") from None
    missing = [key for key in EDGE_KEYS if key not in edges]
    if missing or "columns" not in edges:
        raise ValueError(f"{path}: not a margin scan (missing {' '.join(missing) or 'column line'})")
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two codes")
    for row in rows:
        if not (0.0 <= row[3] <= 1.0 and 0.0 <= row[4] <= 1.0):
            raise ValueError(f"{path}: a hit ratio lies outside 0 to 1 at port code {row[0]:.0f}")
    return edges, rows


def main():
    parser = argparse.ArgumentParser(description="Plot the hit ratios of a margin scan with the monitor's edges.")
    parser.add_argument("data", help="scan table written by margin_scan")
    parser.add_argument("--out", required=True, help="PNG file to write")
    parser.add_argument("--title", required=True, help="run name for the title")
    args = parser.parse_args()

    try:
        edges, rows = read_scan(args.data)
    except (OSError, ValueError) as error:
        print(f"plot_margin_scan: error: {error}", file=sys.stderr)
        return 1
    print(f"plot_margin_scan: {len(rows)} codes from {args.data}", file=sys.stderr)

    # Hit ratios against the code from the zero, with millivolts on a second axis
    codes = [row[1] for row in rows]
    step = edges["step_mv"]
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(codes, [row[3] for row in rows], color="tab:blue", linewidth=1.2, label="+1 samples below the threshold")
    axes.plot(codes, [row[4] for row in rows], color="tab:orange", linewidth=1.2, label="-1 samples above the threshold")
    for key, style in (("monitor_upper", "-"), ("monitor_lower", "-"), ("model_upper", ":"), ("model_lower", ":")):
        axes.axvline(edges[key], color="black", linewidth=0.9, linestyle=style)
    axes.plot([], [], color="black", linewidth=0.9, label="monitor's edges")
    axes.plot([], [], color="black", linewidth=0.9, linestyle=":", label="model's edges")
    axes.set_xlim(min(codes), max(codes))
    axes.set_ylim(-0.02, 1.02)
    axes.set_xlabel("error threshold from the slicer's zero (codes)")
    axes.set_ylabel("hit ratio")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="center right")
    top = axes.secondary_xaxis("top", functions=(lambda code: code * step, lambda mv: mv / step))
    top.set_xlabel(f"mV at {step:.2f} mV a code")
    axes.set_title(f"Eye-margin scan, {args.title}", fontsize=10)
    figure.tight_layout()
    figure.savefig(args.out)

    # reduce to a palette image to keep the committed PNG small
    Image.open(args.out).convert("RGB").quantize(colors=32).save(args.out, optimize=True)
    print(f"plot_margin_scan: wrote {args.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
