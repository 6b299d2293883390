#!/usr/bin/env python3

import os
import pathlib
import re
import string
import subprocess
import sys
import time
from dataclasses import dataclass, field

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from labpulse import fit, ngspice  # noqa: E402
from labpulse.envelope import MeasurementError  # noqa: E402

TB = ROOT / "tb"
MODEL_SOURCE = ROOT / "model" / "lp60_envelope.va"
MODEL_OSDI = ROOT / "build" / "model" / "lp60_envelope.osdi"
SEQUENCER_VVP = ROOT / "build" / "rtl" / "lp60_selftest.vvp"
SEQUENCER_SOURCE = ROOT / "rtl" / "lp60_selftest.sv"
COSIM = ROOT / "spice" / "lp60_selftest_cosim.spice"

VDDL = 1.2
CELSIUS = 27
INCIDENT = 0.0316  # -20 dBm, half the 63.2 mV EMF of the self-test tone
TOP_OFFSET = 0.040  # comparator offsets spread from 10 to 40 mV
NEAR_TRIP_DB = 0.5
STUCK_LOW_DB = 12

# TIMELINE
# st_clk rises at 1 ns and every 4 ns after. A start pulse at 18 ns enters SETTLE on the edge at
# 29 ns, so the states run OFF 89-97 ns, ON 97-113 ns, PD 113-129 ns, WAKE 129-193 ns, and
# st_done rises just after 193 ns. A second start at 202 ns gives a second run from 213 to 377 ns.
RESET = [(0, 0), (10e-9, 0), (10.05e-9, 1)]
START = [(0, 0), (18e-9, 0), (18.05e-9, 1), (30e-9, 1), (30.05e-9, 0)]
SECOND_START = [(202e-9, 0), (202.05e-9, 1), (214e-9, 1), (214.05e-9, 0)]
RESET_IN_ON = [(104e-9, 1), (104.05e-9, 0), (106e-9, 0), (106.05e-9, 1)]
STOP = 200e-9
SECOND_STOP = 385e-9


class BenchError(RuntimeError):
    """A run failed, or left out something that a check needs."""


# CHECKS AND CASES
@dataclass(frozen=True)
class Check:
    label: str
    measure: str  # the ngspice measurement after its name
    expected: int
    threshold: float = 0.5 * VDDL


def at(label, node, moment, expected, threshold=0.5 * VDDL):
    return Check(label, f"find v({node}) at={moment:.6g}", expected, threshold)


def highest(label, node, start, stop, expected):
    return Check(label, f"max v({node}) from={start:.6g} to={stop:.6g}", expected)


def lowest(label, node, start, stop, expected):
    return Check(label, f"min v({node}) from={start:.6g} to={stop:.6g}", expected)


@dataclass
class Case:
    name: str
    checks: list
    parameters: dict = field(default_factory=dict)
    pd: int = 0
    iso: int = 0
    reset: list = field(default_factory=lambda: list(RESET))
    start: list = field(default_factory=lambda: list(START))
    stop: float = STOP


def model_defaults():
    text = MODEL_SOURCE.read_text()
    found = re.findall(r"^\s*parameter\s+real\s+(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)", text, re.M)
    if not found:
        raise BenchError(f"no parameter defaults found in {MODEL_SOURCE}")
    return {name: float(value) for name, value in found}


def cases(defaults):
    end = STOP - 1e-9
    reference_up = 0.5 * defaults["rep_quiescent"]
    off_between_modes = INCIDENT * 10 ** ((defaults["gain_off_db"] + defaults["gain_off_iso_db"]) / 40)
    trip = fit.trip_gain_db(defaults["det_scale"], defaults["det_coupling"], defaults["coll_per_out"],
                            fit.thermal_voltage(CELSIUS), TOP_OFFSET, INCIDENT)

    def result(done, passed, moment=end):
        return [at("done", "st_done", moment, done), at("pass", "st_pass", moment, passed)]

    return [
        Case("good", result(1, 1) + [highest("test_en_run", "test_en", 30e-9, 190e-9, 1),
                                     at("test_en_end", "test_en", end, 0)]),

        # iso high throughout: the self-test's off state is the default mode's, and the mode
        # returns once test_en falls.
        Case("good_iso", [at("off_in_test", "rf_out", 95e-9, 1, off_between_modes),
                          at("off_after", "rf_out", end, 0, off_between_modes)] + result(1, 1), iso=1),

        Case("stuck_low", result(1, 0), {"gain_on_db": defaults["gain_on_db"] - STUCK_LOW_DB}),
        Case("near_trip", result(1, 1), {"gain_on_db": trip + NEAR_TRIP_DB}),

        # These two check the reference before the start as well (down in power-down, else up),
        # because with the reference in the other state they would test something else.
        Case("switch_stuck_on", [at("ref_start", "rep", 20e-9, 0, reference_up)] + result(1, 0),
             {"gain_off_db": defaults["gain_on_db"]}, pd=1),
        Case("no_restart", [at("ref_start", "rep", 20e-9, 1, reference_up),
                            highest("cmp_on", "cmp_out", 97e-9, 113e-9, 1)] + result(1, 0),
             {"tau_wake": 10e-6}),

        Case("reset_mid_run", [at("data_test_on", "data_test", 103e-9, 1),
                               highest("done", "st_done", 106.5e-9, end, 0),
                               highest("pass", "st_pass", 106.5e-9, end, 0)],
             reset=RESET + RESET_IN_ON),
        Case("second_start", [at("done_first", "st_done", 199e-9, 1),
                              lowest("done_second", "st_done", 216e-9, 374e-9, 0)]
             + result(1, 1, SECOND_STOP - 1e-9),
             start=START + SECOND_START, stop=SECOND_STOP),
    ]


# NGSPICE RUNS
# d_cosim reports a sequencer that Icarus can't load only by a syntax error and XSPICE messages,
# and then runs on with its outputs low, so every such line voids the run.
ERROR = re.compile(r"error|fatal|failed|aborted|timestep too small|no such command|unable to open|cannot open|"
                   r"Message:|mismatched|unrecognized|ignored", re.I)


def pwl(points):
    return " ".join(f"{moment:.6g} {level * VDDL:g}" for moment, level in points)


def kit_paths():
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    paths = {
        "models": kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib",
        "cells": kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice",
    }
    paths |= ngspice.kit_osdi(kit.parent)
    for path in paths.values():
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return paths


def prepare(folder):
    for path, make in [(MODEL_OSDI, "make model"), (SEQUENCER_VVP, "make rtl"), (COSIM, None)]:
        if not path.is_file():
            raise BenchError(f"{path} is missing" + (f"; run {make}" if make else ""))

    # The wrapper names the sequencer under $ROOT, which d_cosim can't expand, so the run
    # uses a copy with the root filled in.
    wrapper = COSIM.read_text().replace("$ROOT", str(ROOT))
    if "$" in wrapper:
        raise BenchError(f"{COSIM} holds a $ name besides $ROOT")
    (folder / COSIM.name).write_text(wrapper)


def simulate(folder, case, template, kit, defaults):
    unknown = sorted(set(case.parameters) - set(defaults))
    if unknown:
        raise BenchError(f"{case.name}: the model has no parameter {', '.join(unknown)}")
    measures = [f"meas tran {check.label} {check.measure}" for check in case.checks]
    values = {
        "CASE": case.name,
        "CELSIUS": f"{CELSIUS:g}",
        "VDDL": f"{VDDL:g}",
        "KIT_MODELS": str(kit["models"]),
        "STDCELL": str(kit["cells"]),
        "RESET": pwl(case.reset),
        "START": pwl(case.start),
        "PD": f"{case.pd * VDDL:g}",
        "ISO": f"{case.iso * VDDL:g}",
        "PARAMETERS": " ".join(f"{name}={value:.6g}" for name, value in case.parameters.items()),
        "PRE_OSDI": "\n".join(f"pre_osdi {path}" for path in [*(kit[name] for name in ngspice.KIT_OSDI), MODEL_OSDI]),
        "STOP": f"{case.stop:.6g}",
        "MEASURES": "\n".join(measures),
    }
    text = string.Template(template).substitute(values)
    deck = folder / f"{case.name}.sp"
    deck.write_text(text)
    log = folder / f"{case.name}.log"

    # -n keeps a .spiceinit out, so the deck alone loads every OSDI model.
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-n", "-b", deck.name], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    printed = log.read_text(errors="replace")
    errors = [line.strip() for line in printed.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or errors:
        raise BenchError(f"{case.name}: ngspice failed (exit {done.returncode}) {errors[:3]}; see {log}")

    found = ngspice.printed_figures(printed)
    missing = [check.label for check in case.checks if check.label not in found]
    if missing:
        raise BenchError(f"{case.name}: no value for {', '.join(missing)}; see {log}")
    return {check.label: found[check.label] for check in case.checks}


def judge(case, measured):
    seen = {check.label: int(measured[check.label] > check.threshold) for check in case.checks}
    expected = " ".join(f"{check.label}:{check.expected}" for check in case.checks)
    observed = " ".join(f"{check.label}:{seen[check.label]}" for check in case.checks)
    met = all(seen[check.label] == check.expected for check in case.checks)
    return expected, observed, met


# ICARUS RESET TEST
def reset_test(folder, source=SEQUENCER_SOURCE):
    program = folder / "lp60_selftest_reset_tb.vvp"
    log = folder / "lp60_selftest_reset_tb.log"
    with log.open("w") as output:
        built = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(program),
                                str(TB / "lp60_selftest_reset_tb.sv"), str(source)],
                               stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if built.returncode != 0:
        raise BenchError(f"the reset testbench does not compile; see {log}")
    with log.open("a") as output:
        done = subprocess.run(["vvp", "-n", str(program)], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    printed = log.read_text(errors="replace")
    found = {name: int(value) for name, value in ngspice.printed_figures(printed).items()}
    if done.returncode != 0 or "$finish called" not in printed:
        raise BenchError(f"the reset test did not finish (exit {done.returncode}); see {log}")
    if found.get("reset_checks", 0) <= 0 or "reset_unknowns" not in found:
        raise BenchError(f"the reset test printed no checks or no count; see {log}")
    return found["reset_unknowns"]


def main():
    began = time.monotonic()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    kit = kit_paths()
    prepare(folder)
    template = (TB / "lp60_selftest_logic.sp").read_text()

    # MODEL CASES
    failures = 0
    print(f"{'case':<16} {'expected':<56} {'seen':<56} result")
    defaults = model_defaults()
    for case in cases(defaults):
        expected, observed, met = judge(case, simulate(folder, case, template, kit, defaults))
        failures += not met
        print(f"{case.name:<16} {expected:<56} {observed:<56} {'pass' if met else 'miss'}", flush=True)
    print(f"failures = {failures}")

    # RESET
    print(f"reset_unknowns = {reset_test(folder)}")
    print(f"run_seconds = {time.monotonic() - began:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasurementError, OSError, ValueError, KeyError) as error:
        print(f"Error: logic bench: {error}", file=sys.stderr)
        sys.exit(1)
