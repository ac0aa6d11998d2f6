#!/usr/bin/env python3
# ==============================================================================
# plots.py  Datasheet curves from signoff sim runs
# ==============================================================================
import argparse
import csv
import math
import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import linearity as measure_linearity
from measure import loop, waveform

CONFIG = "signoff/levra.toml"
RUNS = "build/datasheet"
LINEARITY = "build/linearity"
SETTLING_CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
LINEARITY_CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot_low"]

# bench timing, as in the decks
STEP_S = 4.0e-6
OUTPUT_CM_WINDOW_S = (3.95e-6, 6.5e-6)


class PlotError(Exception):
    pass


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def simulate(bench, corner):
    out = os.path.join(RUNS, f"{bench}_{corner}")
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "2", "--out", out]
    print("$ " + " ".join(command), flush=True)
    if subprocess.run(command, cwd=ROOT).returncode:
        raise PlotError(f"signoff sim {bench} at {corner} failed")


def run_folder(bench, corner):
    """The one run folder of a bench at a corner, e.g. noise_tt/spec/noise/tt_temp_105."""
    spec = os.path.join(ROOT, RUNS, f"{bench}_{corner}", "spec", bench)
    try:
        found = [name for name in os.listdir(spec) if name == corner or name.startswith(corner + "_")]
    except OSError:
        raise PlotError(f"{spec}: no runs of {bench}") from None
    if len(found) != 1:
        raise PlotError(f"{spec}: expected one run at {corner}, found {len(found) or 'none'}")
    return os.path.join(spec, found[0])


def netlist(bench, corner):
    """Which OTA netlist the run simulated."""
    folder = os.path.join(ROOT, RUNS, f"{bench}_{corner}", "netlists")
    if os.path.isfile(os.path.join(folder, "levra_ota.spice")):
        return "extracted OTA"
    if os.path.isfile(os.path.join(folder, "levra_ota.schematic.spice")):
        return "schematic"
    raise PlotError(f"{folder}: no netlist of levra_ota")


def vectors(bench, corner, name, count, complex_values=False):
    path = os.path.join(run_folder(bench, corner), name)
    scale, values = waveform.load(path, complex_values=complex_values)
    if len(values) != count:
        raise PlotError(f"{path}: {len(values)} vectors, expected {count}")
    return scale, values


def figure_value(bench, corner, row):
    """A figure from the run's values.csv, as signoff printed it."""
    path = os.path.join(ROOT, RUNS, f"{bench}_{corner}", "spec", "values.csv")
    try:
        with open(path, newline="") as handle:
            found = [line for line in csv.DictReader(handle) if line.get("row") == row]
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    if len(found) != 1:
        raise PlotError(f"{path}: expected one value of row {row}, found {len(found)}")
    try:
        return float(found[0]["value"]), found[0]["unit"]
    except (TypeError, ValueError):
        raise PlotError(f"{path}: row {row} has no number") from None


def linearity(folder, corner):
    """Columns input_v, output_v and inl_lsb of the model's linearity file."""
    path = os.path.join(folder, f"{corner}.csv")
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file; run make linearity first")
    return measure_linearity.read_csv(path)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def new_figure(rows=1):
    figure, axes = pyplot.subplots(rows, 1, figsize=(6.4, 4.0), dpi=100, sharex=True, squeeze=False)
    return figure, [row[0] for row in axes]


def save(figure, name, footer):
    figure.text(0.01, 0.01, footer, fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path = os.path.join(ROOT, "doc", name)
    figure.savefig(path)
    pyplot.close(figure)
    print(f"wrote doc/{name}")


def settling_plot():
    figure, (output, error) = new_figure(2)
    netlists = set()
    for corner in SETTLING_CORNERS:
        time, (vod,) = vectors("settling", corner, "settle_diff.txt", 1)
        netlists.add(netlist("settling", corner))
        after = [(moment - STEP_S) * 1e6 for moment in time]
        output.plot(after, vod, label=corner, linewidth=1)
        error.plot(after, [1000 * (value - vod[-1]) for value in vod], linewidth=1)
    for level in (-1, 1):
        error.axhline(level, color="0.5", linestyle="--", linewidth=0.8)
    error.text(2.95, 1.3, "0.1 % of 1 V", fontsize=8, ha="right", color="0.4")
    output.set_ylabel("VOD (V)")
    output.legend(fontsize=8, loc="lower right")
    error.set_ylim(-5, 5)
    error.set_ylabel("from final (mV)")
    error.set_xlabel("time after the test step (us)")
    error.set_xlim(-0.2, 3.0)
    for axes in (output, error):
        axes.grid(True, linewidth=0.3)
    save(figure, "settling.png",
         f"doc/plots.py, signoff sim settling at {', '.join(SETTLING_CORNERS)}, {' and '.join(sorted(netlists))}")


def gain_plot():
    figure, (magnitude, phase) = new_figure(2)
    frequency, (ota,) = vectors("ota_ac", "tt", "ota_gain.txt", 1, complex_values=True)
    magnitude.semilogx(frequency, [loop.decibels(value) for value in ota], label="OTA, open loop", linewidth=1)
    loop_frequency, (loop_dm, loop_cm) = vectors("stability", "tt", "loop_gain.txt", 2, complex_values=True)
    for gain, label in ((loop_dm, "loop gain, differential"), (loop_cm, "loop gain, common mode")):
        line, = magnitude.semilogx(loop_frequency, [loop.decibels(value) for value in gain], label=label,
                                   linewidth=1)
        phase.semilogx(loop_frequency, loop.phase_deg(gain), color=line.get_color(), linewidth=1)
    magnitude.axhline(0, color="0.5", linewidth=0.8)
    magnitude.set_ylabel("magnitude (dB)")
    magnitude.legend(fontsize=8, loc="lower left")
    phase.set_ylabel("loop phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", linewidth=0.3)
    netlists = {netlist("ota_ac", "tt"), netlist("stability", "tt")}
    save(figure, "ota_gain.png",
         f"doc/plots.py, signoff sim ota_ac and stability (gain phase) at tt, {' and '.join(sorted(netlists))}")


def output_cm_plot():
    figure, (axes,) = new_figure()
    time, (vod, error) = vectors("output_cm", "tt", "output_cm.txt", 2)
    start, stop = OUTPUT_CM_WINDOW_S
    inside = [index for index, moment in enumerate(time) if start <= moment <= stop]
    axes.plot([vod[index] for index in inside], [1000 * error[index] for index in inside], linewidth=1)
    axes.set_xlabel("VOD (V)")
    axes.set_ylabel("output common mode - VOCM (mV)")
    axes.grid(True, linewidth=0.3)
    save(figure, "output_cm.png", f"doc/plots.py, signoff sim output_cm at tt, {netlist('output_cm', 'tt')}")


def noise_plot():
    figure, (axes,) = new_figure()
    frequency, (density,) = vectors("noise", "tt", "noise_spectrum.txt", 1)
    axes.loglog(frequency, [1e9 * value for value in density], linewidth=1)
    column, unit = figure_value("noise", "tt", "noise")
    axes.text(0.03, 0.06,
              f"column-referred estimate {column:.0f} {unit} rms\n"
              "from .noise in the gain phase plus kT/C, because\n"
              "ngspice has no periodic noise analysis",
              transform=axes.transAxes, fontsize=8, va="bottom")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise, VOD (nV/rtHz)")
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, "noise.png", f"doc/plots.py, signoff sim noise at tt, 105 C, gain phase, {netlist('noise', 'tt')}")


def linearity_plot(folder):
    curves = {corner: linearity(folder, corner) for corner in LINEARITY_CORNERS}
    figure, (transfer, inl) = new_figure(2)
    input_v, output_v, _ = curves["tt"]
    transfer.plot([1000 * value for value in input_v], output_v, linewidth=1, color="0.2", label="tt")
    for corner, (input_v, _, inl_lsb) in curves.items():
        inl.plot([1000 * value for value in input_v], inl_lsb, label=corner, linewidth=1)
    transfer.set_ylabel("output step (V)")
    transfer.legend(fontsize=8, loc="best")
    inl.legend(fontsize=7, loc="best")
    inl.set_ylabel("INL (LSB of 256)")
    inl.set_xlabel("TESTP - TESTN step (mV)")
    for axes in (transfer, inl):
        axes.grid(True, linewidth=0.3)
    save(figure, "linearity.png",
         f"doc/plots.py, make linearity, transfer at tt, INL at {', '.join(LINEARITY_CORNERS)}, model")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the datasheet's benches and draw its curves into doc/.")
    parser.add_argument("--reuse", action="store_true", help=f"plot the runs already in {RUNS}, without simulating")
    parser.add_argument("--linearity", default=os.path.join(ROOT, LINEARITY), help="folder of the model's CSV files")
    arguments = parser.parse_args(argv)
    try:
        # the model's files first, so that a missing one stops before the runs
        for corner in LINEARITY_CORNERS:
            linearity(arguments.linearity, corner)
        if not arguments.reuse:
            for corner in SETTLING_CORNERS:
                simulate("settling", corner)
            for bench in ("ota_ac", "stability", "output_cm", "noise"):
                simulate(bench, "tt")
        settling_plot()
        gain_plot()
        output_cm_plot()
        noise_plot()
        linearity_plot(arguments.linearity)
    except (PlotError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
