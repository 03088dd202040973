# ==============================================================================
# ladder_plot.py    ladder response against the ideal Butterworth
# ==============================================================================

import argparse
import math
import os
import sys

from datasheet_plots import COLOURS, CORNERS, SIZE, Failure, plt, read_columns, run_folder, save

BENCH = "ladder_response_curve"


def ideal_db(frequency, cutoff=1000.0):
    return -10.0 * math.log10(1.0 + (frequency / cutoff) ** 8)


def plot_ladder_response(root, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        frequency, gain = read_columns(
            os.path.join(run_folder(root, BENCH, corner), "response_curve.txt"), ["gain_db"])
        axes.semilogx(frequency, gain, color=COLOURS[corner], label=corner)
    axes.semilogx(frequency, [ideal_db(f) for f in frequency], color="black",
                  linestyle="--", linewidth=0.8, label="ideal, 1 kHz")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Differential gain (dB)")
    axes.set_ylim(-100, 5)
    axes.grid(True, which="both", linewidth=0.4)
    axes.legend()
    save(figure, path)


def main(argv):
    parser = argparse.ArgumentParser(description="the ladder's response plot")
    parser.add_argument("--curves", required=True, help="run folder of the ladder's curve bench")
    parser.add_argument("--output", required=True, help="path of the picture")
    arguments = parser.parse_args(argv[1:])
    try:
        plot_ladder_response(arguments.curves, arguments.output)
    except Failure as error:
        print(f"ladder_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
