# ==============================================================================
# ladder_plot.py    ladder response against the ideal Butterworth
# ==============================================================================

import argparse
import math
import sys

from datasheet_plots import Failure, corner_curves, finish_gain

BENCH = "ladder_response_curve"


def ideal_db(frequency, cutoff=1000.0):
    return -10.0 * math.log10(1.0 + (frequency / cutoff) ** 8)


def plot_ladder_response(root, path):
    figure, axes, frequency = corner_curves(root, BENCH, "gain_db", "response_curve.txt")
    axes.semilogx(frequency, [ideal_db(f) for f in frequency], color="black",
                  linestyle="--", linewidth=0.8, label="ideal, 1 kHz")
    finish_gain(figure, axes, -100, path)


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
