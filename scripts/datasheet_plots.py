# ==============================================================================
# datasheet_plots.py    typical characteristics plots from the plot runs
# ==============================================================================

import argparse
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from datasheet_tables import Failure, extracted_cells

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "#1f4e79", "slow": "#c55a11", "fast": "#548235"}
SIZE = (6.4, 3.4)
DPI = 100
LARGEST_PNG = 150_000
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def run_folder(root, bench, corner):
    folders = [folder for folder in glob.glob(os.path.join(root, "spec", bench, corner + "*"))
               if os.path.basename(folder) == corner
               or os.path.basename(folder).startswith(corner + "_")]
    if len(folders) != 1:
        raise Failure(f"expected one run of {bench} at {corner} under {root}, found {len(folders)}")
    return folders[0]


def read_columns(path, names):
    if not os.path.isfile(path):
        raise Failure(f"no data at {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if header[1:] != list(names):
            raise Failure(f"{path}: columns {header}, expected {['scale'] + list(names)}")
        columns = [[] for _ in header]
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(header):
                raise Failure(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                for column, field in zip(columns, fields):
                    column.append(float(field))
            except ValueError:
                raise Failure(f"{path}:{number}: not a number")
    if len(columns[0]) < 10:
        raise Failure(f"{path} holds only {len(columns[0])} points")
    return columns


def read_figures(folder):
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        raise Failure(f"no log at {path}")
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match:
                try:
                    figures[match[1]] = float(match[2])
                except ValueError:
                    raise Failure(f"{path}: {match[1]} is not a number")
    return figures


def view(root):
    drawn = extracted_cells(os.path.join(root, "spec", "values.csv"))
    return f"Schematic with the extracted {', '.join(drawn)}" if drawn else "Schematic"


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    if os.path.getsize(path) > LARGEST_PNG:
        raise Failure(f"{path} is {os.path.getsize(path)} bytes, over {LARGEST_PNG}")


def corner_curves(root, bench, column, data=None):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        frequency, values = read_columns(
            os.path.join(run_folder(root, bench, corner), data or f"{bench}.txt"), [column])
        axes.semilogx(frequency, values, color=COLOURS[corner], label=corner)
    return figure, axes, frequency


def finish_gain(figure, axes, lowest, path):
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Differential gain (dB)")
    axes.set_ylim(lowest, 5)
    axes.grid(True, which="both", linewidth=0.4)
    axes.legend()
    save(figure, path)


def plot_response(root, path):
    figure, axes, _ = corner_curves(root, "response_curve", "gain_db")
    finish_gain(figure, axes, -80, path)


def plot_cmrr(root, path):
    figure, axes, _ = corner_curves(root, "cmrr_curve", "cmrr_db")
    axes.plot([50], [40], "x", color="black", markersize=8, label="limit, 50 Hz")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Common-mode rejection (dB)")
    axes.grid(True, which="both", linewidth=0.4)
    axes.legend()
    save(figure, path)


def plot_thd(root, path):
    points = []
    for folder in sorted(glob.glob(os.path.join(root, "spec", "thd_sweep", "tt_*"))):
        figures = read_figures(folder)
        if "m_tone" not in figures or "thd_db" not in figures:
            raise Failure(f"{folder}/run.log has no m_tone or thd_db")
        points.append((figures["m_tone"], figures["thd_db"]))
    if len(points) < 3:
        raise Failure(f"only {len(points)} THD points under {root}")
    points.sort()

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot([m for m, _ in points], [thd for _, thd in points], "o-",
              color=COLOURS["tt"], label="tt")
    axes.plot([0.5, 1.0], [-40, -30], "x", color="black", markersize=8,
              label="limits, m = 0.5 and full scale")
    axes.set_xlabel("Modulation index m")
    axes.set_ylabel("THD at 200 Hz (dB)")
    axes.set_xlim(0, 1.05)
    axes.grid(True, linewidth=0.4)
    axes.legend(loc="lower right")
    save(figure, path)


def plot_wakeup(root, path):
    names = ["pd_v", "bias_en_v", "pre_v", "fast_v", "ready_v", "outp_na", "outn_na"]
    columns = read_columns(
        os.path.join(run_folder(root, "wakeup_wave", "tt"), "wakeup_wave.txt"), names)
    time_ms = [t * 1e3 for t in columns[0]]
    traces = dict(zip(names, columns[1:]))

    figure, (logic, outputs) = plt.subplots(
        2, 1, figsize=(6.4, 4.6), sharex=True, gridspec_kw={"height_ratios": [1, 1.3]})
    labels = [("PD", "pd_v"), ("bias_en", "bias_en_v"), ("pre", "pre_v"),
              ("fast", "fast_v"), ("READY", "ready_v")]
    for level, (label, name) in enumerate(reversed(labels)):
        top = max(traces[name]) or 1.0
        logic.plot(time_ms, [level * 1.5 + v / top for v in traces[name]],
                   color="black", linewidth=0.9)
    logic.set_yticks([level * 1.5 + 0.5 for level in range(len(labels))])
    logic.set_yticklabels([label for label, _ in reversed(labels)])
    logic.grid(True, axis="x", linewidth=0.4)

    outputs.plot(time_ms, traces["outp_na"], color=COLOURS["tt"], label="OUTP")
    outputs.plot(time_ms, traces["outn_na"], color=COLOURS["slow"], label="OUTN")
    outputs.set_xlabel("Time (ms)")
    outputs.set_ylabel("Output current (nA)")
    outputs.grid(True, linewidth=0.4)
    outputs.legend()
    save(figure, path)


def trim_codes(root):
    codes = {}
    for corner in CORNERS:
        figures = read_figures(run_folder(root, "trim", corner))
        cutoffs = [figures.get(f"cutoff_code{code}") for code in range(8)]
        if None in cutoffs:
            raise Failure(f"the trim run at {corner} under {root} lacks a code")
        codes[corner] = cutoffs
    return codes


def plot_trim(codes, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        axes.plot(range(8), codes[corner], "o-", color=COLOURS[corner], label=corner)
    axes.axhline(1000, color="grey", linestyle="--", linewidth=1, label="1 kHz")
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Cutoff at 27 C, 1.8 V (Hz)")
    axes.grid(True, linewidth=0.4)
    axes.legend()
    save(figure, path)


# ------------------------------------------------------------------------------
# Generated text
# ------------------------------------------------------------------------------

def figure_block(picture, caption):
    return [f".. figure:: {picture}", f"   :alt: {caption.split('. ')[0]}", "",
            f"   {caption}", ""]


def render(arguments, codes):
    run = arguments.run
    curves = view(arguments.curves)
    lines = [
        ".. " + "=" * 76,
        ".. datasheet_plots.rst    generated by scripts/datasheet_plots.py",
        ".. " + "=" * 76,
        "",
        f".. Generated from the {run} ({arguments.curves}, {arguments.thd}, {arguments.wakeup}).",
        ".. Regenerate it with scripts/datasheet_plots.py rather than editing it.",
        "",
        ".. part: typical",
        "",
    ]
    lines += figure_block(
        "datasheet_response.png",
        "Differential current gain of the core at mid-scale trim, at tt, slow and fast. "
        f"{curves}, {run}.")
    lines += figure_block(
        "datasheet_thd.png",
        "THD of the core at 200 Hz against the modulation index, at tt, judged over one "
        f"period of the tone. {view(arguments.thd)}, {run}.")
    lines += figure_block(
        "datasheet_cmrr.png",
        "Common-to-common rejection of the core against frequency, nominal part, at tt, "
        f"slow and fast. {curves}, {run}.")
    lines += figure_block(
        "datasheet_wakeup.png",
        "One wake-up of the whole IP at tt with a static input at m = 0.5. The supplies "
        "ramp under PD, PD falls at 0.3 ms, and bias_en, pre and fast are the sequencer's "
        f"controls inside the IP. {view(arguments.wakeup)}, {run}.")
    lines += figure_block(
        "log_integrator.png",
        "Drawn log_integrator, 304 x 462 um, with its wires, devices and MIM "
        "capacitors. Layout from its Magic script, drawn by make layout-png.")

    lines += [".. part: trim", "",
              f"The cutoff at each trim code is given below, at 27 C and 1.8 V, from the {run}.",
              "", ".. list-table:: Cutoff against trim code", "   :header-rows: 1", "",
              "   * - Code", "     - Trim current (of mid-scale)"]
    lines += [f"     - {corner} (Hz)" for corner in CORNERS]
    for code in range(8):
        lines += [f"   * - {code}", f"     - {(6 + code) / 10:.3f}"]
        lines += [f"     - {codes[corner][code]:.0f}" for corner in CORNERS]
    lines += [""]
    lines += figure_block(
        "datasheet_trim.png",
        f"Cutoff against trim code at 27 C and 1.8 V. {curves}, {run}.")
    lines += [".. part: end", ""]
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description="typical characteristics of the datasheet")
    parser.add_argument("--run", required=True, help="the plot runs, as the datasheet names them")
    parser.add_argument("--curves", required=True, help="run folder of the curve and trim benches")
    parser.add_argument("--thd", required=True, help="run folder of the THD sweep")
    parser.add_argument("--wakeup", required=True, help="run folder of the wake-up waveform")
    parser.add_argument("--output", required=True, help="folder of the pictures and their text")
    arguments = parser.parse_args(argv[1:])

    try:
        output = arguments.output
        plot_response(arguments.curves, os.path.join(output, "datasheet_response.png"))
        plot_cmrr(arguments.curves, os.path.join(output, "datasheet_cmrr.png"))
        plot_thd(arguments.thd, os.path.join(output, "datasheet_thd.png"))
        plot_wakeup(arguments.wakeup, os.path.join(output, "datasheet_wakeup.png"))
        codes = trim_codes(arguments.curves)
        plot_trim(codes, os.path.join(output, "datasheet_trim.png"))
        text = render(arguments, codes)
    except Failure as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(output, "datasheet_plots.rst"), "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
