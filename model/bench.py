#!/usr/bin/env python3
"""Model bench: fit the envelope model from block runs at one corner, then compare it with the transistors.

Run by signoff as a command bench, from the project root, with SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_TEMP and SIGNOFF_VDDL set. Every run goes into SIGNOFF_DIR, and nothing is
read from another bench or an earlier run.
"""

import math
import os
import pathlib
import re
import string
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from labpulse import envelope, fit, ngspice, rawfile  # noqa: E402

DECKS = ROOT / "model" / "decks"
OSDI = ROOT / "build" / "model" / "lp60_envelope.osdi"

BIT_S = 400e-12
PULSE_BITS = 2  # the pulse and the zero after it
PRBS_BITS = 127
PATTERN_START = 56e-9
SELFTEST_EMF = 0.0632  # -20 dBm into 50 ohm, the self-test tone
SWEEP_STEPS = [(1e-9, 3e-9), (3e-9, 5e-9), (5e-9, 7e-9), (7e-9, 9e-9), (9e-9, 11e-9)]
WINDOW = 0.4e-9  # last part of each sweep step, 24 carrier periods


class BenchError(RuntimeError):
    """A run failed or left out what the fit needs."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the model bench runs under signoff")
    return value


def spiceinit(folder):
    """The kit's OSDI models for runs started by hand, as its .spiceinit loads them."""
    lines = [f"osdi '{path}'" for path in ngspice.kit_osdi(environment("PDK_ROOT")).values()]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(folder, name, values):
    """Fill in a deck's $NAMES, run it in ngspice and return what it printed as 'name = value'."""
    text = string.Template((DECKS / f"{name}.sp").read_text()).safe_substitute(values)
    left = sorted(set(re.findall(r"\$[A-Z][A-Z_]+", text)))
    if left:
        raise BenchError(f"{name}.sp: nothing fills {', '.join(left)}")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log.open("w"), stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    errors = [line for line in output.splitlines() if re.match(r"\s*(Error|ERROR)\b", line)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}.sp failed (exit {result.returncode}); {errors[:3]}; see {log}")
    return ngspice.printed_figures(output)


def transient(folder, name):
    return rawfile.read_plot(folder / f"{name}.raw", "transient")


# FITS FROM BLOCK RUNS
def stage_gains(folder, values):
    printed = run(folder, "stage_sp", values)
    try:
        return printed["gain_on_db"], printed["gain_off_db"], printed["gain_off_iso_db"]
    except KeyError as missing:
        raise BenchError(f"stage_sp printed no {missing}") from None


def edge_constants(folder, values):
    run(folder, "stage_edge", values)
    plot = transient(folder, "stage_edge")
    return fit.edge_time_constants(*envelope.envelope(plot["time"], plot["v(rf_out)"]))


def wake_constant(folder, values):
    run(folder, "wake", values)
    plot = transient(folder, "wake")
    time, pd = plot["time"], plot["v(pd)"]
    current = plot["i(l.xanalog.xstage.xle.l1)"]
    release = fit.first_fall(time, pd, 0.5 * float(values["VDDL"]))
    settle = fit.settling_time(time, current, release, 150e-9)
    return settle, fit.wake_time_constant(settle)


def window_mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise BenchError("a sweep window holds too few samples")
    time, value = time[inside], value[inside]
    area = np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(time))
    return float(area / (time[-1] - time[0]))


def window_amplitude(time, value, start, stop):
    centre, amplitude = envelope.envelope(time, value)
    inside = (centre >= start) & (centre <= stop)
    if not inside.any():
        raise BenchError("a sweep window holds no envelope sample")
    return float(np.median(amplitude[inside]))


def detector_fit(folder, values, vt):
    run(folder, "detector_sweep", values)
    plot = transient(folder, "detector_sweep")
    time = plot["time"]
    difference = plot["v(xanalog.det)"] - plot["v(xanalog.rep)"]
    quiescent = window_mean(time, difference, 1e-9 - WINDOW, 1e-9)
    det_quiescent = window_mean(time, plot["v(xanalog.det)"], 1e-9 - WINDOW, 1e-9)
    rep_quiescent = window_mean(time, plot["v(xanalog.rep)"], 1e-9 - WINDOW, 1e-9)
    swings, rises, ratios = [], [], []
    for _, stop in SWEEP_STEPS:
        start = stop - WINDOW
        swing = window_amplitude(time, plot["v(xanalog.xstage.coll)"], start, stop)
        swings.append(swing)
        rises.append(window_mean(time, difference, start, stop) - quiescent)
        ratios.append(swing / window_amplitude(time, plot["v(rf_out)"], start, stop))
    scale, coupling = fit.fit_detector(swings, rises, vt)

    # hold time constant from the last step, the one the self-test level lies in
    step, stop = SWEEP_STEPS[-1]
    inside = time >= step
    grid, smooth = envelope.uniform(time[inside], difference[inside], 1.0 / envelope.CARRIER_HZ / 16)
    smooth = np.convolve(smooth, np.ones(16) / 16, mode="valid")
    grid = grid[:len(smooth)] + 0.5 / envelope.CARRIER_HZ
    settle = fit.settling_time(grid, smooth - smooth[0], grid[0], stop - WINDOW, fraction=0.1)
    tau = settle / math.log(10)
    points = list(zip(swings, rises))
    return {
        "det_scale": scale, "det_coupling": coupling, "coll_per_out": float(np.median(ratios)),
        "det_quiescent": det_quiescent, "rep_quiescent": rep_quiescent, "tau_det": tau,
    }, points


def comparator_fit(folder, values):
    run(folder, "comparator", values)
    plot = transient(folder, "comparator")
    time, difference, decision = plot["time"], plot["v(det)"] - plot["v(rep)"], plot["v(decision)"]
    middle = 0.5 * float(values["VDDL"])
    above = decision >= middle
    ups = np.nonzero(~above[:-1] & above[1:])[0]
    downs = np.nonzero(above[:-1] & ~above[1:])[0]

    def crossing_time(index):
        return float(np.interp(middle, [decision[index], decision[index + 1]], [time[index], time[index + 1]])
                     if decision[index + 1] != decision[index] else time[index + 1])

    ramp_up = [i for i in ups if 50e-9 < time[i] < 450e-9]
    ramp_down = [i for i in downs if 450e-9 < time[i] < 850e-9]
    step_up = [i for i in ups if 900.1e-9 <= time[i] < 1000e-9]
    step_down = [i for i in downs if 1000.1e-9 <= time[i]]
    if not (len(ramp_up) == 1 and len(ramp_down) == 1 and step_up and step_down):
        raise BenchError("comparator: the output does not cross once on each ramp and each step")
    offset = 0.5 * (np.interp(crossing_time(ramp_up[0]), time, difference)
                    + np.interp(crossing_time(ramp_down[0]), time, difference))
    delay = max(crossing_time(step_up[0]) - 900.1e-9, crossing_time(step_down[0]) - 1000.1e-9)
    return float(offset), delay / math.log(2)


# MODEL RUNS
def model_parameters(parameters):
    return " ".join(f"{name}={value:.6g}" for name, value in parameters.items())


def prbs7(bits):
    """x^7 + x^6 + 1, seeded with ones."""
    state, sequence = 0x7F, []
    for _ in range(bits):
        new = ((state >> 6) ^ (state >> 5)) & 1
        sequence.append(state & 1)
        state = ((state << 1) | new) & 0x7F
    return sequence


def pattern_pwl(bits, vddl, start=PATTERN_START, edge=20e-12):
    points, level = [(0.0, 0.0), (start, 0.0)], 0
    for index, bit in enumerate(list(bits) + [0]):
        time = start + index * BIT_S
        if bit != level:
            points += [(time, level * vddl), (time + edge, bit * vddl)]
            level = bit
    return " ".join(f"{time:.5e} {value:.4g}" for time, value in points)


def least_on_gain(plot, bits, carrier_hz):
    gain, ones = envelope.bit_levels(plot["time"], plot["v(rf_out)"], plot["v(rf_emf)"], plot["v(data)"],
                                     BIT_S, bits, carrier_hz)
    return envelope.burst_figures(gain, ones)


def main():
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    temp = float(environment("SIGNOFF_TEMP"))
    vddl = float(environment("SIGNOFF_VDDL"))
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing; run make model")
    spiceinit(folder)
    values = {
        "SIGNOFF_HEADER": environment("SIGNOFF_HEADER"),
        "SIGNOFF_NETLIST": environment("SIGNOFF_NETLIST"),
        "ROOT": str(ROOT),
        "STDCELL": str(pathlib.Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
                       / "spice" / "sg13g2_stdcell.spice"),
        "TEMP": f"{temp:g}", "VDDL": f"{vddl:g}", "OSDI": str(OSDI),
    }
    vt = fit.thermal_voltage(temp)
    figures = {}

    # BLOCK RUNS AND FIT
    gain_on, gain_off, gain_off_iso = stage_gains(folder, values)
    tau_rise, tau_fall = edge_constants(folder, values)
    settle, tau_wake = wake_constant(folder, values)
    detector, points = detector_fit(folder, values, vt)
    offset, tau_cmp = comparator_fit(folder, values)
    parameters = {"gain_on_db": gain_on, "gain_off_db": gain_off, "gain_off_iso_db": gain_off_iso,
                  "tau_rise": tau_rise, "tau_fall": tau_fall, "tau_wake": tau_wake}
    parameters |= detector | {"cmp_offset": offset, "tau_cmp": tau_cmp, "vlogic": vddl}
    for index, (swing, rise) in enumerate(points):
        figures[f"sweep{index}_swing_mv"] = swing * 1e3
        figures[f"sweep{index}_det_mv"] = rise * 1e3
    figures |= {
        "fit_gain_on_db": gain_on, "fit_gain_off_db": gain_off, "fit_gain_off_iso_db": gain_off_iso,
        "fit_tau_rise_ps": tau_rise * 1e12, "fit_tau_fall_ps": tau_fall * 1e12,
        "fit_wake_settle_ns": settle * 1e9, "fit_tau_wake_ns": tau_wake * 1e9,
        "fit_det_scale": detector["det_scale"], "fit_det_coupling": detector["det_coupling"],
        "fit_coll_per_out": detector["coll_per_out"], "fit_det_quiescent_v": detector["det_quiescent"],
        "fit_rep_quiescent_v": detector["rep_quiescent"], "fit_tau_det_ns": detector["tau_det"] * 1e9,
        "fit_cmp_offset_mv": offset * 1e3, "fit_tau_cmp_ns": tau_cmp * 1e9,
    }

    # SELF-TEST TRIP
    trip = fit.trip_gain_db(detector["det_scale"], detector["det_coupling"], detector["coll_per_out"], vt, offset,
                            SELFTEST_EMF / 2)
    figures["trip_gain_db"] = trip
    figures["trip_below_nominal_db"] = gain_on - trip

    # TRANSISTORS AGAINST THE MODEL ON ONE PULSE
    # The stage_edge run's 400 ps pulse after a long zero is the burst's weakest pattern, so the
    # on-state gain at its centre is compared with the model's on the same pulse.
    values["PARAMETERS"] = model_parameters(parameters)
    transistor_gain, _ = least_on_gain(transient(folder, "stage_edge"), PULSE_BITS, envelope.CARRIER_HZ)
    run(folder, "model_edge", values)
    model_gain, _ = least_on_gain(transient(folder, "model_edge"), PULSE_BITS, None)
    figures["transistor_gain_db"] = transistor_gain
    figures["model_gain_db"] = model_gain
    figures["gain_error_db"] = abs(model_gain - transistor_gain)

    # PRBS7 ON THE MODEL IN BOTH MODES
    values["PATTERN"] = pattern_pwl(prbs7(PRBS_BITS), vddl)
    run(folder, "model_prbs", values)
    _, figures["prbs_onoff_db"] = least_on_gain(transient(folder, "model_prbs"), PRBS_BITS, None)
    _, figures["prbs_onoff_iso_db"] = least_on_gain(transient(folder, "model_prbs_iso"), PRBS_BITS, None)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, envelope.MeasurementError, rawfile.RawFileError, OSError) as error:
        print(f"Error: model bench: {error}", file=sys.stderr)
        sys.exit(1)
