#!/usr/bin/env python3
"""Plot the main job's waveforms: clock, a few Q bits and the array rail, before and after retention.

usage: plot_waves.py RUN_FOLDER OUTPUT.png

RUN_FOLDER holds waves.txt, written by the pattern_full deck (wrdata: time and value pairs of
v(clk) v(q0) v(q1) v(q2) v(q3) v(xdut.vdda) v(vret)).
"""

import sys
from pathlib import Path

NAMES = ["CLK", "Q0", "Q1", "Q2", "Q3", "VDDA", "VRET"]


def fail(message):
    print(f"plot_waves: {message}", file=sys.stderr)
    sys.exit(2)


def read_waves(path):
    rows = []
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            fail(f"{path}:{number}: not a row of numbers")
        if len(numbers) != 2 * len(NAMES):
            fail(f"{path}:{number}: {len(numbers)} columns, expected {2 * len(NAMES)}")
        rows.append([numbers[0]] + numbers[1::2])
    if len(rows) < 2:
        fail(f"{path} holds no waveform")
    return list(zip(*rows))


def main(argv):
    if len(argv) != 2:
        fail("usage: plot_waves.py RUN_FOLDER OUTPUT.png")
    folders = sorted(Path(argv[0]).glob("**/waves.txt")) if Path(argv[0]).is_dir() else []
    if not folders:
        fail(f"no waves.txt under {argv[0]}")
    columns = read_waves(folders[0])
    time = [value * 1e9 for value in columns[0]]

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # the writes and reads before retention, and the wake with its reads
    sleep_end = max(time) - 220
    spans = [(0, 560), (sleep_end, max(time))]
    figure, axes = plt.subplots(3, 2, figsize=(9, 5), sharex="col", gridspec_kw={"width_ratios": [2.5, 1]})
    for column, (start, end) in enumerate(spans):
        picked = [i for i, t in enumerate(time) if start <= t <= end]
        t = [time[i] for i in picked]
        axes[0][column].plot(t, [columns[1][i] for i in picked], linewidth=0.5, color="grey")
        for bit in range(4):
            axes[1][column].plot(t, [columns[2 + bit][i] + 1.4 * bit for i in picked], linewidth=0.8)
        axes[2][column].plot(t, [columns[6][i] for i in picked], label="VDDA")
        axes[2][column].plot(t, [columns[7][i] for i in picked], label="VRET", linestyle="--")
        axes[2][column].set_xlabel("time (ns)")
    axes[0][0].set_ylabel("CLK (V)")
    axes[1][0].set_ylabel("Q0 to Q3 (offset)")
    axes[2][0].set_ylabel("rail (V)")
    axes[2][1].legend(loc="lower right", fontsize=7)
    axes[0][0].set_title("writes, then the sleep edge")
    axes[0][1].set_title("wake and read back")
    figure.tight_layout()
    output = Path(argv[1])
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=80)
    print(f"wrote {output}")


if __name__ == "__main__":
    main(sys.argv[1:])
