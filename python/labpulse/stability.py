"""Rollett's stability factor K and the auxiliary B1 of a two-port, and the figures of an S-parameter run."""

import numpy as np
import skrf


def network(frequency, s11, s12, s21, s22, name="stage"):
    """A scikit-rf two-port from the four S-parameter vectors."""
    frequency = np.real(np.asarray(frequency))
    s = np.stack([np.stack([s11, s12], -1), np.stack([s21, s22], -1)], -2)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, name=name, z0=50)


def rollett(two_port):
    """(K, B1) at every frequency of the network.

    K = (1 - |S11|^2 - |S22|^2 + |D|^2) / (2 |S12 S21|) and B1 = 1 + |S11|^2 - |S22|^2 - |D|^2,
    with D = S11 S22 - S12 S21. Unconditional stability needs K > 1 and B1 > 0 together.
    """
    s = two_port.s
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    coupling = 2 * np.abs(s12 * s21)
    with np.errstate(divide="ignore"):
        k = np.where(coupling > 0, (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / coupling, np.inf)
    b1 = 1 + abs(s11) ** 2 - abs(s22) ** 2 - abs(delta) ** 2
    return k, b1


def unconditionally_stable(two_port):
    k, b1 = rollett(two_port)
    return bool(np.all(k > 1) and np.all(b1 > 0))


def db(value):
    return 20 * np.log10(np.abs(value))


def at(two_port, row, column, hertz):
    """S(row, column) at one frequency, interpolated in real and imaginary parts."""
    f = two_port.f
    if not f[0] <= hertz <= f[-1]:
        raise ValueError(f"{hertz / 1e9:g} GHz lies outside the sweep, {f[0] / 1e9:g} to {f[-1] / 1e9:g} GHz")
    s = two_port.s[:, row, column]
    return complex(np.interp(hertz, f, s.real), np.interp(hertz, f, s.imag))


def sp_figures(on, off, carrier_hz=60e9, match_band=(58e9, 62e9), stability_band=(1e9, 110e9)):
    """The sp bench's figures from the on-state and off-state two-ports."""
    figures = {}
    gain_on = db(at(on, 1, 0, carrier_hz))
    figures["gain_db"] = gain_on
    figures["isolation_db"] = gain_on - db(at(off, 1, 0, carrier_hz))
    worst_match, least_k, least_b1 = [], [], []
    for state in (on, off):
        band = (state.f >= match_band[0]) & (state.f <= match_band[1])
        if not band.any():
            raise ValueError("the sweep holds no point in the matching band")
        worst_match.append(db(state.s[band, 0, 0]).max())
        inside = (state.f >= stability_band[0] * 0.999) & (state.f <= stability_band[1] * 1.001)
        if state.f[0] > stability_band[0] * 1.001 or state.f[-1] < stability_band[1] * 0.999:
            raise ValueError("the sweep does not cover the stability band")
        k, b1 = rollett(state[inside])
        least_k.append(k.min())
        least_b1.append(b1.min())
    figures["s11_max_db"] = max(worst_match)
    figures["k_min"] = min(least_k)
    figures["b1_min"] = min(least_b1)
    return {name: float(value) for name, value in figures.items()}


def off_peak(off, band=(1e9, 110e9)):
    """Largest off-state S21 over the band, in dB, and its frequency in Hz."""
    inside = (off.f >= band[0] * 0.999) & (off.f <= band[1] * 1.001)
    s21 = db(off.s[inside, 1, 0])
    return float(s21.max()), float(off.f[inside][np.argmax(s21)])


def package_figures(cases, carrier_hz=60e9, ground_from=None):
    """The sp bench's figures over the supply and ground cases and the macro's modes.

    cases maps (mode, case) to the (on, off) two-ports of that case, mode 0 being the default mode
    and mode 1 the high-isolation mode. Cases from ground_from on carry a ground return shared by the
    ports and the macro. Gain and isolation are the least over every case, S11 and the off-state
    peak the worst, and k_min and b1_min the least over every case and mode. The high-isolation
    mode's isolation is the least over the cases with an ideal ground, and isolation_iso_ground_db
    the least over those with the return, because there the return's own coupling sets it.
    """
    modes = sorted({mode for mode, _ in cases})
    packages = sorted({package for _, package in cases})
    if 0 not in modes:
        raise ValueError("no case of the default mode")
    missing = [(mode, package) for mode in modes for package in packages if (mode, package) not in cases]
    if missing:
        raise ValueError(f"cases missing: {missing}")
    grounded = [package for package in packages if ground_from is not None and package >= ground_from]
    if ground_from is not None and (not grounded or len(grounded) == len(packages)):
        raise ValueError(f"ground cases from {ground_from} leave no case on one side of the split")
    figures, least_k, least_b1 = {}, [], []
    for mode in modes:
        suffix = "" if mode == 0 else "_iso"
        each = [sp_figures(*cases[mode, package], carrier_hz) for package in packages]
        peaks = [off_peak(cases[mode, package][1]) for package in packages]
        peak_db, peak_hz = max(peaks)
        isolation = [case["isolation_db"] for package, case in zip(packages, each)
                     if mode == 0 or package not in grounded]
        figures[f"gain{suffix}_db"] = min(case["gain_db"] for case in each)
        figures[f"isolation{suffix}_db"] = min(isolation)
        if mode != 0 and grounded:
            figures[f"isolation{suffix}_ground_db"] = min(
                case["isolation_db"] for package, case in zip(packages, each) if package in grounded)
        figures[f"s11{suffix}_max_db"] = max(case["s11_max_db"] for case in each)
        figures[f"off_peak{suffix}_db"] = peak_db
        figures[f"off_peak{suffix}_s21"] = 10 ** (peak_db / 20)
        figures[f"off_peak{suffix}_ghz"] = peak_hz / 1e9
        for package, case in zip(packages, each):
            figures[f"k{suffix}_package{package}"] = case["k_min"]
            least_k.append(case["k_min"])
            least_b1.append(case["b1_min"])
    figures["k_min"] = min(least_k)
    figures["b1_min"] = min(least_b1)
    return figures
