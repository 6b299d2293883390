"""Plots of the datasheet and Touchstone files of the RF stage, from the runs of make datasheet."""

import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib import ticker  # noqa: E402
import numpy as np  # noqa: E402

from . import envelope, fit, ngspice, rawfile, stability  # noqa: E402

CORNERS = ["typical", "slow", "slow_hot", "fast"]
COLOURS = {"typical": "tab:blue", "slow": "tab:green", "slow_hot": "tab:red", "fast": "tab:purple"}
SIZE = (6.4, 4.0)  # inches at 100 dpi
SWEEP_POINTS = 5
WAKE_FINAL_FROM = 150e-9  # start of the tail that sets the final current, as the model bench takes it


class DatasheetError(RuntimeError):
    """A run folder, raw file or printed figure is missing or unusable."""


def run_folder(runs, bench, corner):
    folder = runs / bench / "spec" / bench / corner
    if not folder.is_dir():
        raise DatasheetError(f"no run folder {folder}; run make datasheet")
    return folder


def existing(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return path


def printed_figures(folder, names):
    """The figures a command bench printed as 'name = value' into its command.log."""
    log = existing(folder / "command.log")
    printed = ngspice.printed_figures(log.read_text(errors="replace"))
    missing = [name for name in names if name not in printed]
    if missing:
        raise DatasheetError(f"{log} holds no {', '.join(missing)}")
    return printed


def corner_temperature(folder):
    header = existing(folder / "header.spice")
    match = re.search(r"^\.temp\s+([-+]?[0-9.]+)", header.read_text(), re.MULTILINE)
    if not match:
        raise DatasheetError(f"{header} sets no .temp")
    return float(match.group(1))


def corner_description(folder):
    """The first line of a signoff deck, such as '* run at tt, 1.8 V, 27 C'."""
    first = existing(folder / "run.sp").read_text().splitlines()[0]
    if not first.startswith("* run at "):
        raise DatasheetError(f"{folder / 'run.sp'} does not begin with the corner it ran at")
    return first[len("* run at "):]


def two_port(path, name):
    plot = rawfile.read_plot(existing(path), "sp analysis")
    return stability.network(plot["frequency"], plot["s_1_1"], plot["s_1_2"], plot["s_2_1"], plot["s_2_2"], name)


# S-PARAMETERS
# The sp deck's last package case: vdd and vddl each through 1 nH and 0.2 ohm, in the default mode.
PACKAGE = 3


def sparameter_runs(runs):
    """(data high, data low, run folder, data low in the high-isolation mode) of every corner."""
    stages = {}
    for corner in CORNERS:
        folder = run_folder(runs, "sp", corner)
        stages[corner] = (two_port(folder / f"sp_0_1_{PACKAGE}.raw", "on"), two_port(folder / f"sp_0_0_{PACKAGE}.raw", "off"),
                          folder, two_port(folder / f"sp_1_0_{PACKAGE}.raw", "off_iso"))
    return stages


def sparameter_plot(stages):
    on, off, _, off_iso = stages["typical"]
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS[1:]:
        corner_on, corner_off, _, _ = stages[corner]
        axes.plot(corner_on.f / 1e9, stability.db(corner_on.s[:, 1, 0]), color=COLOURS[corner], linewidth=0.6,
                  label=f"S21 {corner}, both states")
        axes.plot(corner_off.f / 1e9, stability.db(corner_off.s[:, 1, 0]), color=COLOURS[corner], linewidth=0.6)

    traces = [("S21 data high", on, 1, 0, "-", "black"), ("S21 data low", off, 1, 0, "--", "black"),
              ("S21 data low, iso high", off_iso, 1, 0, ":", "tab:purple"),
              ("S11 data high", on, 0, 0, "-", "tab:orange"), ("S11 data low", off, 0, 0, "--", "tab:orange")]
    for label, state, row, column, style, colour in traces:
        axes.plot(state.f / 1e9, stability.db(state.s[:, row, column]), style, color=colour, linewidth=1.6,
                  label=f"{label}, typical")
        axes.plot(60, stability.db(stability.at(state, row, column, 60e9)), "o", color=colour, markersize=5)
    axes.axvline(60, color="grey", linewidth=0.8, linestyle=":")
    gain = stability.db(stability.at(on, 1, 0, 60e9))
    axes.annotate(f"{gain:.1f} dB at 60 GHz", (60, gain), xytext=(66, gain + 4), fontsize=8,
                  arrowprops={"arrowstyle": "-", "color": "grey", "linewidth": 0.8})

    axes.set_xlim(0, 110)
    axes.set_ylim(-80, 30)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("S-parameter (dB)")
    axes.grid(True, linewidth=0.4, alpha=0.6)
    axes.legend(fontsize=7, loc="lower right", ncol=2)
    return figure, [stages[corner][2] for corner in CORNERS]


# BURST
def burst_plot(runs):
    folder = run_folder(runs, "burst", "typical")
    plot = rawfile.read_plot(existing(folder / "burst.raw"), "transient")
    time, amplitude = envelope.envelope(plot["time"], plot["v(rf_out)"])
    data = plot["v(data)"]

    figure, axes = plt.subplots(figsize=SIZE)
    output_line, = axes.plot(time * 1e9, amplitude * 1e3, color="tab:blue", linewidth=1.4,
                             label="rf_out envelope, 50 ohm load")
    axes.set_xlabel("Time (ns)")
    axes.set_ylabel("Output envelope (mV)")
    axes.grid(True, linewidth=0.4, alpha=0.6)
    pin = axes.twinx()
    data_line, = pin.plot(plot["time"] * 1e9, data, color="grey", linewidth=1.0, linestyle="--", label="data pin")
    pin.set_ylabel("Data pin (V)")
    pin.set_ylim(-0.05 * data.max(), 1.6 * data.max())
    axes.set_ylim(0, 1.25e3 * amplitude.max())
    axes.legend(handles=[output_line, data_line], fontsize=8, loc="upper right")
    return figure, [folder]


# WAKE-UP
def wake_plot(runs):
    figure, axes = plt.subplots(figsize=SIZE)
    folders = []
    for corner in CORNERS:
        folder = run_folder(runs, "model", corner)
        folders.append(folder)
        plot = rawfile.read_plot(existing(folder / "wake.raw"), "transient")
        time, pd, current = plot["time"], plot["v(pd)"], plot["i(l.xanalog.xstage.xle.l1)"]
        release = fit.first_fall(time, pd, 0.5 * (pd.min() + pd.max()))
        settle = fit.settling_time(time, current, release, WAKE_FINAL_FROM)
        final = float(np.mean(current[time >= WAKE_FINAL_FROM]))

        after = time >= release
        colour = COLOURS[corner]
        axes.plot((time[after] - release) * 1e9, current[after] * 1e3, color=colour, linewidth=1.2,
                  label=f"{corner}, within 2% after {settle * 1e9:.1f} ns")
        axes.axhspan(0.98 * final * 1e3, 1.02 * final * 1e3, color=colour, alpha=0.15, linewidth=0)
    axes.set_xlim(0, (time[-1] - release) * 1e9)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("Time after the pd pin falls (ns)")
    axes.set_ylabel("Q1 current (mA)")
    axes.grid(True, linewidth=0.4, alpha=0.6)
    axes.legend(fontsize=8, loc="lower right", title="shaded: final value \u00b12%", title_fontsize=8)
    return figure, folders


# DETECTOR CURVE
def detector_plot(runs):
    names = [f"sweep{index}_{kind}_mv" for index in range(SWEEP_POINTS) for kind in ("swing", "det")]
    names += ["fit_det_scale", "fit_det_coupling"]
    figure, axes = plt.subplots(figsize=SIZE)
    folders = []
    for corner in CORNERS:
        folder = run_folder(runs, "model", corner)
        folders.append(folder)
        printed = printed_figures(folder, names)
        celsius = corner_temperature(folder)
        swing = np.array([printed[f"sweep{index}_swing_mv"] for index in range(SWEEP_POINTS)]) * 1e-3
        rise = np.array([printed[f"sweep{index}_det_mv"] for index in range(SWEEP_POINTS)]) * 1e-3
        span = np.geomspace(0.7 * swing.min(), 1.3 * swing.max(), 200)
        curve = fit.detector_curve(span, printed["fit_det_scale"], printed["fit_det_coupling"],
                                   fit.thermal_voltage(celsius))

        colour = COLOURS[corner]
        axes.plot(span * 1e3, curve * 1e3, color=colour, linewidth=1.2, label=f"{corner} ({celsius:g} \u00b0C)")
        axes.plot(swing * 1e3, rise * 1e3, "o", color=colour, markersize=4)
    axes.plot([], [], "o", color="black", markersize=4, label="sweep points")
    axes.plot([], [], color="black", linewidth=1.2, label="fitted VT ln I0 curve")
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xticks([20, 50, 100, 200, 500])
    axes.set_yticks([1, 10, 100])
    for axis in (axes.xaxis, axes.yaxis):
        axis.set_major_formatter(ticker.ScalarFormatter())
        axis.set_minor_formatter(ticker.NullFormatter())
    axes.set_xlabel("Collector swing amplitude (mV)")
    axes.set_ylabel("Detector - replica, rise from no RF (mV)")
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=8, loc="upper left")
    return figure, folders


# TOUCHSTONE
def touchstone(stages, target):
    on, off, folder, off_iso = stages
    corner = corner_description(folder)
    paths = []
    for state, level, suffix in ((on, "high", "on"), (off, "low", "off"), (off_iso, "low and iso high", "off_iso")):
        network = state.copy()
        network.frequency.unit = "ghz"
        network.comments = (f"labpulse60 RF stage with the extracted lp60_core, data {level}\n"
                            f"typical corner ({corner}), port 1 rf_in, port 2 rf_out, 50 ohm")
        network.write_touchstone(filename=f"lp60_rfstage_{suffix}", dir=str(target), skrf_comment=False)
        paths.append(target / f"lp60_rfstage_{suffix}.s2p")
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m labpulse.datasheet")
    parser.add_argument("--runs", type=pathlib.Path, default=pathlib.Path("build/datasheet"),
                        help="folder of the signoff sim runs, one subfolder for each bench")
    parser.add_argument("--doc", type=pathlib.Path, default=pathlib.Path("doc"), help="folder for the PNGs")
    arguments = parser.parse_args(argv)
    runs, doc = arguments.runs, arguments.doc
    try:
        if not runs.is_dir():
            raise DatasheetError(f"no folder {runs}; run make datasheet")

        # Every plot reads its runs before any PNG is written, so a failed run leaves doc/ as it was.
        stages = sparameter_runs(runs)
        plots = {
            "lp60_sparameters.png": sparameter_plot(stages),
            "lp60_burst.png": burst_plot(runs),
            "lp60_wake.png": wake_plot(runs),
            "lp60_detector.png": detector_plot(runs),
        }

        for name, (figure, folders) in plots.items():
            figure.tight_layout()
            figure.savefig(doc / name, dpi=100)
            plt.close(figure)
            print(f"{doc / name} from {', '.join(str(folder) for folder in folders)}")
        for path in touchstone(stages["typical"], runs):
            print(f"{path} from {stages['typical'][2]}")
    except (DatasheetError, OSError, ValueError, KeyError) as error:
        print(f"Error: datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
