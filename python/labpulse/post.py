"""Post scripts of the benches: read what a deck wrote in $SIGNOFF_DIR and print figures as 'name = value'."""

import argparse
import os
import pathlib
import sys

import numpy as np

from . import envelope, rawfile, stability


def _folder(arguments):
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("post: give --folder or set SIGNOFF_DIR")
    return pathlib.Path(folder)


def _two_port(path):
    plot = rawfile.read_plot(path)
    return stability.network(plot["frequency"], plot["s_1_1"], plot["s_1_2"], plot["s_2_1"], plot["s_2_2"], path.stem)


def sp(arguments):
    """Every case of the deck's sweeps, sp_MODE_STATE_CASE.raw, state 1 on and 0 off."""
    folder = _folder(arguments)
    cases = {}
    for mode in range(arguments.modes):
        for package in range(arguments.packages):
            cases[mode, package] = tuple(_two_port(folder / f"sp_{mode}_{state}_{package}.raw") for state in (1, 0))
    return stability.package_figures(cases, ground_from=arguments.ground_from)


def edge(arguments):
    """Edges of edge.raw, and of edge_iso.raw in the high-isolation mode when the deck sweeps both modes."""
    figures = {}
    for mode in range(arguments.modes):
        suffix = "" if mode == 0 else "_iso"
        plot = rawfile.read_plot(_folder(arguments) / f"edge{suffix}.raw", "transient")
        rise, fall = envelope.pulse_edges(plot["time"], plot[arguments.output])
        figures |= {f"rise{suffix}_ps": rise * 1e12, f"fall{suffix}_ps": fall * 1e12}
    return figures


def burst(arguments):
    """Bit levels of burst.raw; with --iso-from, the run after that time is the high-isolation mode's burst."""
    plot = rawfile.read_plot(_folder(arguments) / "burst.raw", "transient")
    time = np.real(plot["time"])
    windows = {"": time >= 0}
    if arguments.iso_from is not None:
        split = arguments.iso_from * 1e-9
        if not time[0] < split < time[-1]:
            raise ValueError(f"--iso-from {arguments.iso_from} ns lies outside the run")
        windows = {"": time < split, "_iso": time >= split}
    figures = {}
    for suffix, inside in windows.items():
        gain, ones = envelope.bit_levels(time[inside], plot[arguments.output][inside], plot[arguments.source][inside],
                                         plot[arguments.data][inside], arguments.bit_ps * 1e-12, arguments.bits)
        least_on, ratio = envelope.burst_figures(gain, ones)
        figures |= {f"bit{index}{suffix}_db": float(value) for index, value in enumerate(gain)}
        figures |= {f"gain{suffix}_db": least_on, f"onoff{suffix}_db": ratio}
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m labpulse.post")
    parser.add_argument("bench", choices=["sp", "edge", "burst"])
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--output", default="v(rf_out)", help="vector of the 50 ohm load")
    parser.add_argument("--source", default="v(rf_emf)", help="vector of the RF source EMF")
    parser.add_argument("--data", default="v(data)", help="vector of the data pin")
    parser.add_argument("--bit-ps", type=float, default=400.0)
    parser.add_argument("--bits", type=int, default=16)
    parser.add_argument("--iso-from", type=float, help="burst: time in ns from which the run is the high-isolation mode's")
    parser.add_argument("--modes", type=int, default=1, help="modes the deck sweeps, default first")
    parser.add_argument("--packages", type=int, default=4, help="supply and ground cases the sp deck sweeps")
    parser.add_argument("--ground-from", type=int, help="first case with a ground return")
    arguments = parser.parse_args(argv)
    try:
        figures = {"sp": sp, "edge": edge, "burst": burst}[arguments.bench](arguments)
    except (OSError, ValueError) as error:
        print(f"Error: {arguments.bench} post script: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
