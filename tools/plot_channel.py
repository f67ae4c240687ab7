#!/usr/bin/python3
"""Channel insertion loss plot"""

import argparse
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_s21(path):
    frequency, loss = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                f, real, imag = (float(x) for x in fields)
            except ValueError:
                # Skip the wr_vecnames header only
                if number == 1:
                    continue
                sys.exit(f"{path}: line {number} is not three numbers")
            magnitude = (real * real + imag * imag) ** 0.5
            if magnitude <= 0.0:
                sys.exit(f"{path}: line {number} has zero gain")
            frequency.append(f)
            loss.append(-20.0 * math.log10(magnitude))
    if len(frequency) < 2:
        sys.exit(f"{path}: no S21 data")
    return frequency, loss


def loss_at(frequency, loss, target):
    for i in range(1, len(frequency)):
        if frequency[i] >= target:
            share = (target - frequency[i - 1]) / (frequency[i] - frequency[i - 1])
            return loss[i - 1] + share * (loss[i] - loss[i - 1])
    sys.exit(f"S21 ends below {target / 1e9:g} GHz")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--short", required=True, help="wrdata S21 of trace6")
    parser.add_argument("--long", required=True, help="wrdata S21 of trace18")
    parser.add_argument("--output", required=True, help="PNG to write")
    parser.add_argument("--max-ghz", type=float, default=12.0)
    parser.add_argument("--mark-ghz", type=float, default=4.0)
    arguments = parser.parse_args()

    figure, axes = plt.subplots(figsize=(5.6, 3.4), dpi=100)
    mark = arguments.mark_ghz * 1e9

    # Plot both channels
    for path, label, colour in ((arguments.short, "trace6", "tab:blue"),
                                (arguments.long, "trace18", "tab:red")):
        print(f"reading {path}")
        frequency, loss = read_s21(path)
        shown = [i for i, f in enumerate(frequency) if f <= arguments.max_ghz * 1e9]
        axes.plot([frequency[i] / 1e9 for i in shown], [loss[i] for i in shown],
                  color=colour, label=label)
        value = loss_at(frequency, loss, mark)
        print(f"{label}: {value:.2f} dB at {arguments.mark_ghz:g} GHz")
        axes.plot([arguments.mark_ghz], [value], "o", color=colour)
        axes.annotate(f"{value:.1f} dB", (arguments.mark_ghz, value),
                      textcoords="offset points", xytext=(8, -12), color=colour)

    # Label the axes
    axes.axvline(arguments.mark_ghz, color="grey", linestyle=":", linewidth=1)
    axes.set_xlim(0.0, arguments.max_ghz)
    axes.set_ylim(bottom=0.0)
    axes.invert_yaxis()
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Differential insertion loss (dB)")
    axes.set_title("Host traces, 100 ohm source and load, pads excluded", fontsize=9)
    axes.grid(True, linewidth=0.4)
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(arguments.output)
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
