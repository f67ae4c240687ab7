#!/usr/bin/python3
"""Training trace plot"""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLUMNS = ["time_us", "state", "band", "fine", "dt_weight", "iir_weight", "iir_tau", "err_threshold"]
STATES = {1: ("bias", "#dde8f4"), 2: ("cal", "#f4e6d4"), 3: ("lock", "#e2f0dc"), 4: ("adapt", "#eee0f2"),
          5: ("run", "#eeeeee")}
PANELS = [("band", "Band"), ("fine", "Fine"), ("dt_weight", "DT"), ("iir_weight", "IIR"), ("iir_tau", "Tau"),
          ("err_threshold", "Threshold")]


def read_trace(path):
    columns = {name: [] for name in COLUMNS}
    header = None
    with open(path) as data:
        for number, line in enumerate(data, start=1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            cells = text.split()
            if header is None:
                if cells != COLUMNS:
                    raise ValueError(f"{path} line {number}: expected the header {' '.join(COLUMNS)}")
                header = cells
                continue
            if len(cells) != len(COLUMNS):
                raise ValueError(f"{path} line {number}: expected {len(COLUMNS)} columns, found {len(cells)}")
            try:
                values = [float(cells[0])] + [int(cell) for cell in cells[1:]]
            except ValueError:
                raise ValueError(f"{path} line {number}: cannot read '{text}'") from None
            if columns["time_us"] and values[0] <= columns["time_us"][-1]:
                raise ValueError(f"{path} line {number}: time does not rise")
            for name, value in zip(COLUMNS, values):
                columns[name].append(value)
    if header is None:
        raise ValueError(f"{path}: no header line")
    if len(columns["time_us"]) < 2:
        raise ValueError(f"{path}: fewer than two samples")
    return columns


def state_spans(times, states):
    spans = []
    start = 0
    for index in range(1, len(times) + 1):
        if index == len(times) or states[index] != states[start]:
            spans.append((states[start], times[start], times[index - 1]))
            start = index
    return spans


def main():
    parser = argparse.ArgumentParser(description="Plot the codes of one closed-loop bring-up against time.")
    parser.add_argument("data", help="trace written by link_loop --trace-out")
    parser.add_argument("--out", required=True, help="PNG file to write")
    parser.add_argument("--title", required=True, help="run name for the title")
    args = parser.parse_args()

    try:
        trace = read_trace(args.data)
    except (OSError, ValueError) as error:
        print(f"training_trace: error: {error}", file=sys.stderr)
        return 1
    times = trace["time_us"]
    print(f"training_trace: {len(times)} samples from {args.data}, {times[0]:.1f} to {times[-1]:.1f} us", file=sys.stderr)

    # One panel a code, shaded by sequencer state
    figure, axes = plt.subplots(len(PANELS), 1, sharex=True, figsize=(7, 7.5), dpi=90)
    spans = state_spans(times, trace["state"])
    for axis, (name, label) in zip(axes, PANELS):
        for state, start, stop in spans:
            if state in STATES:
                axis.axvspan(start, stop, color=STATES[state][1], linewidth=0)
        axis.step(times, trace[name], where="post", color="tab:blue", linewidth=0.9)
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3, alpha=0.5)
    for state, start, stop in spans:
        if state in STATES and stop - start > 0.04 * (times[-1] - times[0]):
            axes[0].text(0.5 * (start + stop), 1.02, STATES[state][0], transform=axes[0].get_xaxis_transform(),
                         ha="center", va="bottom", fontsize=8)
    axes[-1].set_xlabel("Time from supply-good (us)")
    axes[-1].set_xlim(times[0], times[-1])
    figure.suptitle(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"training_trace: wrote {args.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
