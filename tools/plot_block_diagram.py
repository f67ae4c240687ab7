#!/usr/bin/python3
"""Generates doc/block_diagram.png, the block diagram of the lane"""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import FancyArrowPatch, Rectangle  # noqa: E402

ANALOG = "#dbe8f5"
CLOCK = "#f7e3c8"
LOGIC = "#e6e6e6"

# x0, y0, x1, y1, label, fill
BLOCKS = {
    "rx_term": (0.9, 5.7, 2.1, 6.3, "rx_term", ANALOG),
    "ctle": (2.5, 5.7, 3.5, 6.3, "ctle", ANALOG),
    "summer": (3.9, 5.7, 6.5, 6.3, "summer", ANALOG),
    "slicers": (7.1, 5.7, 8.7, 6.3, "slicer x4\n0, 90, 180, 270", ANALOG),
    "demux": (9.5, 5.7, 10.7, 6.3, "demux 1:4", ANALOG),
    "dt_tap": (3.9, 7.3, 5.1, 7.9, "dt_tap", ANALOG),
    "iir_tap": (5.3, 7.3, 6.5, 7.9, "iir_tap", ANALOG),
    "dfe_sel": (7.1, 7.3, 8.7, 7.9, "dfe_sel", ANALOG),
    "err_slicer": (7.1, 4.4, 8.7, 5.0, "err_slicer", ANALOG),
    "idac": (2.1, 2.9, 3.3, 3.5, "idac", CLOCK),
    "vco": (3.9, 2.9, 5.1, 3.5, "vco 4 GHz", CLOCK),
    "clkbuf": (7.1, 2.9, 8.7, 3.5, "clkbuf", CLOCK),
    "clkdiv": (9.5, 2.9, 10.7, 3.5, "clkdiv", CLOCK),
    "cp": (3.9, 1.4, 5.1, 2.0, "cp", CLOCK),
    "bbpd": (7.1, 1.4, 8.7, 2.0, "bbpd", CLOCK),
    "bias": (0.9, 1.4, 2.1, 2.0, "bias", ANALOG),
}

# polyline points, label, label position
WIRES = [
    ([(0.2, 6.0), (0.9, 6.0)], "", None),
    ([(2.1, 6.0), (2.5, 6.0)], "", None),
    ([(3.5, 6.0), (3.9, 6.0)], "", None),
    ([(6.5, 6.0), (7.1, 6.0)], "sum", (6.8, 6.12)),
    ([(8.7, 6.0), (9.5, 6.0)], "q", (9.1, 6.12)),
    ([(10.7, 6.0), (11.6, 6.0)], "dout[15:0]\nerrq", (11.15, 6.08)),
    ([(7.9, 6.3), (7.9, 7.3)], "rz", (8.08, 6.8)),
    ([(7.1, 7.6), (6.5, 7.6)], "d", (6.8, 7.72)),
    ([(7.9, 7.9), (7.9, 8.25), (4.5, 8.25), (4.5, 7.9)], "d", (6.2, 8.37)),
    ([(4.5, 7.3), (4.5, 6.3)], "", None),
    ([(5.9, 7.3), (5.9, 6.3)], "", None),
    ([(6.2, 5.7), (6.2, 4.7), (7.1, 4.7)], "", None),
    ([(8.7, 4.7), (9.8, 4.7), (9.8, 5.7)], "qerr", (9.35, 4.82)),
    ([(8.7, 5.85), (9.15, 5.85), (9.15, 1.7), (8.7, 1.7)], "qe, qx,\nqo, qy", (9.45, 2.35)),
    ([(7.1, 1.7), (5.1, 1.7)], "up, dn", (6.1, 1.82)),
    ([(4.5, 2.0), (4.5, 2.9)], "iprop", (4.82, 2.45)),
    ([(3.3, 3.2), (3.9, 3.2)], "ifine", (3.6, 3.32)),
    ([(5.1, 3.2), (7.1, 3.2)], "ph0..ph7", (6.1, 3.32)),
    ([(7.9, 3.5), (7.9, 4.4)], "ck_err", (8.25, 3.95)),
    ([(7.1, 3.35), (6.8, 3.35), (6.8, 5.82), (7.1, 5.82)], "ck0..ck270", (6.25, 4.2)),
    ([(8.7, 3.2), (9.5, 3.2)], "ck0", (9.3, 3.32)),
    ([(10.1, 3.5), (10.1, 5.7)], "clk1g", (10.4, 4.6)),
    ([(10.7, 3.2), (11.6, 3.2)], "clk1g,\nclk500", (11.15, 3.5)),
    ([(0.2, 1.7), (0.9, 1.7)], "", None),
    ([(2.1, 1.7), (2.9, 1.7)], "", None),
    ([(15.5, 2.4), (14.2, 2.4)], "refclk\n250 MHz", (14.85, 2.5)),
    ([(14.2, 6.0), (15.5, 6.0)], "word_o[15:0]\nlock_o", (14.85, 6.08)),
    ([(15.5, 4.4), (14.2, 4.4)], "registers", (14.85, 4.5)),
    ([(11.6, 0.6), (9.6, 0.6)], "", None),
]

TEXTS = [
    (0.2, 6.35, "pad_p, pad_n", "left"),
    (0.2, 2.05, "iref 20 uA", "left"),
    (2.95, 1.7, "vbn, vbc to\nevery tail", "left"),
    (9.5, 0.6, "band, fine, DT and IIR codes, trims, threshold, en, chg, cal, gear", "right"),
]


def draw_block(axes, x0, y0, x1, y1, label, fill, dashed=False):
    axes.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, facecolor=fill, edgecolor="#333333",
                             linewidth=1.0, linestyle="--" if dashed else "-"))
    axes.text((x0 + x1) / 2, (y0 + y1) / 2, label, ha="center", va="center", fontsize=8)


def draw_wire(axes, points, label, where):
    for start, end in zip(points[:-2], points[1:-1]):
        axes.plot([start[0], end[0]], [start[1], end[1]], color="#333333", linewidth=0.9)
    axes.add_patch(FancyArrowPatch(points[-2], points[-1], arrowstyle="-|>", mutation_scale=8,
                                   color="#333333", linewidth=0.9, shrinkA=0, shrinkB=0))
    if label:
        axes.text(where[0], where[1], label, ha="center", va="bottom", fontsize=6.5, color="#222222")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    parser.add_argument("--out", default=os.path.join(root, "doc", "block_diagram.png"))
    arguments = parser.parse_args()

    figure, axes = plt.subplots(figsize=(9.0, 5.3), dpi=100)
    axes.set_xlim(0, 15.6)
    axes.set_ylim(0.2, 8.7)
    axes.axis("off")

    # blocks of the lane
    print("block_diagram: drawing blocks", file=sys.stderr)
    for x0, y0, x1, y1, label, fill in BLOCKS.values():
        draw_block(axes, x0, y0, x1, y1, label, fill)

    # training logic, not in the transistor deck
    draw_block(axes, 11.6, 0.3, 14.2, 7.9, "rx_ctrl\ntraining logic\n(rtl/)", LOGIC, dashed=True)

    # signals
    print("block_diagram: drawing wires", file=sys.stderr)
    for points, label, where in WIRES:
        draw_wire(axes, points, label, where)
    for x, y, text, align in TEXTS:
        axes.text(x, y, text, ha=align, va="center", fontsize=6.5, color="#222222")

    figure.tight_layout(pad=0.2)
    figure.savefig(arguments.out, pil_kwargs={"optimize": True})
    print(f"block_diagram: wrote {arguments.out} ({os.path.getsize(arguments.out)} bytes)", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
