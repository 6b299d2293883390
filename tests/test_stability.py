import numpy as np
import pytest

from labpulse import post, stability

BAND = np.linspace(1e9, 110e9, 110)


def flat(s11, s12, s21, s22, frequency=BAND):
    ones = np.ones(len(frequency), complex)
    return stability.network(frequency, s11 * ones, s12 * ones, s21 * ones, s22 * ones)


def test_matched_attenuator_known_k_and_b1():
    # 6 dB pad: K = (1 + 1/16) / (2/4) = 2.125, B1 = 1 - 1/16
    k, b1 = stability.rollett(flat(0, 0.5, 0.5, 0))
    assert k == pytest.approx(np.full(len(BAND), 2.125))
    assert b1 == pytest.approx(np.full(len(BAND), 0.9375))
    assert stability.unconditionally_stable(flat(0, 0.5, 0.5, 0))


def test_known_unstable_two_port_fails():
    # high-gain device with feedback: K is about 0.35 at every frequency
    unstable = flat(0.8 * np.exp(-1j * np.pi / 3), 0.1 * np.exp(1j * np.pi / 3), 3 * np.exp(2j * np.pi / 3), 0.7 * np.exp(-1j * np.pi / 6))
    k, _ = stability.rollett(unstable)
    assert np.all(k < 1)
    assert not stability.unconditionally_stable(unstable)


def test_one_bad_frequency_is_enough():
    s11 = np.full(len(BAND), 0.1, complex)
    s11[57] = 1.2  # reflection gain at one point
    two_port = stability.network(BAND, s11, np.full(len(BAND), 0.05), np.full(len(BAND), 2.0), np.full(len(BAND), 0.1))
    assert not stability.unconditionally_stable(two_port)


def test_gain_and_isolation_known_answers():
    on, off = flat(0.2, 0.01, 2.0, 0.3), flat(0.3, 0.01, -0.1, 0.3)
    figures = stability.sp_figures(on, off)
    assert figures["gain_db"] == pytest.approx(6.0206, abs=1e-3)
    assert figures["isolation_db"] == pytest.approx(26.0206, abs=1e-3)
    assert figures["s11_max_db"] == pytest.approx(20 * np.log10(0.3), abs=1e-6)


@pytest.mark.parametrize("order", ["on worse", "off worse"])
def test_worst_of_both_states(order):
    better, worse = flat(0.2, 0.01, 2.0, 0.1), flat(0.5, 0.1, 2.5, 0.4)
    on, off = (worse, better) if order == "on worse" else (better, worse)
    figures = stability.sp_figures(on, off)
    k_worse, b1_worse = stability.rollett(worse)
    assert figures["s11_max_db"] == pytest.approx(20 * np.log10(0.5))
    assert k_worse.min() < stability.rollett(better)[0].min()
    assert figures["k_min"] == pytest.approx(k_worse.min())
    assert figures["b1_min"] == pytest.approx(min(stability.rollett(better)[1].min(), b1_worse.min()))


def test_short_sweep_fails():
    short = flat(0.2, 0.01, 2.0, 0.1, np.linspace(1e9, 80e9, 80))
    with pytest.raises(ValueError):
        stability.sp_figures(short, short)


def test_post_reads_raw_files(cases, tmp_path, capsys):
    text = (cases / "two_port_ascii.raw").read_text()
    (tmp_path / "sp_0_1_0.raw").write_text(text)
    assert post.main(["sp", "--folder", str(tmp_path), "--packages", "1"]) == 1
    assert "sp_0_0_0.raw" in capsys.readouterr().err
    (tmp_path / "sp_0_0_0.raw").write_text(text)
    assert post.main(["sp", "--folder", str(tmp_path), "--packages", "1"]) == 1  # 50 to 70 GHz only
    assert "stability band" in capsys.readouterr().err


def test_post_needs_every_package(tmp_path, capsys):
    assert post.main(["sp", "--folder", str(tmp_path)]) == 1
    assert "sp_0_1_0.raw" in capsys.readouterr().err


# PACKAGE INDUCTANCES AND MODES
STABLE_ON, STABLE_OFF = flat(0.2, 0.01, 2.0, 0.1), flat(0.3, 0.01, 0.1, 0.3)
UNSTABLE = flat(0.8 * np.exp(-1j * np.pi / 3), 0.1 * np.exp(1j * np.pi / 3), 3 * np.exp(2j * np.pi / 3), 0.7 * np.exp(-1j * np.pi / 6))


def peaked_off(peak_ghz, peak):
    s21 = np.full(len(BAND), 0.1, complex)
    s21[np.argmin(abs(BAND - peak_ghz * 1e9))] = peak
    return stability.network(BAND, np.full(len(BAND), 0.3), np.full(len(BAND), 0.01), s21, np.full(len(BAND), 0.3))


@pytest.mark.parametrize("low", [0, 1])
def test_least_gain_and_isolation_over_packages(low):
    weak_on = flat(0.2, 0.01, 1.0, 0.1)  # 0 dB against 6 dB
    cases = {(0, package): ((weak_on if package == low else STABLE_ON), STABLE_OFF) for package in (0, 1)}
    figures = stability.package_figures(cases)
    assert figures["gain_db"] == pytest.approx(0.0, abs=1e-6)
    assert figures["isolation_db"] == pytest.approx(20.0, abs=1e-6)
    assert figures["k_min"] == pytest.approx(min(figures["k_package0"], figures["k_package1"]))


@pytest.mark.parametrize("where", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_one_unstable_case_sets_k(where):
    mode, package = where
    cases = {(m, p): (STABLE_ON, STABLE_OFF) for m in (0, 1) for p in (0, 1)}
    cases[where] = (STABLE_ON, UNSTABLE)
    figures = stability.package_figures(cases)
    assert figures["k_min"] < 1
    assert figures["k_min"] == pytest.approx(stability.rollett(UNSTABLE)[0].min())
    suffix = "" if mode == 0 else "_iso"
    assert figures[f"k{suffix}_package{package}"] == figures["k_min"]


def test_off_peak_each_mode():
    cases = {(0, 0): (STABLE_ON, peaked_off(21.5, 14.0)), (0, 1): (STABLE_ON, peaked_off(30.0, 2.0)),
             (1, 0): (STABLE_ON, peaked_off(40.0, 0.5)), (1, 1): (STABLE_ON, peaked_off(80.0, 0.7))}
    figures = stability.package_figures(cases)
    assert figures["off_peak_db"] == pytest.approx(20 * np.log10(14.0))
    assert figures["off_peak_ghz"] == pytest.approx(BAND[np.argmin(abs(BAND - 21.5e9))] / 1e9)
    assert figures["off_peak_iso_db"] == pytest.approx(20 * np.log10(0.7))
    assert figures["off_peak_iso_ghz"] == pytest.approx(BAND[np.argmin(abs(BAND - 80e9))] / 1e9)
    assert figures["off_peak_s21"] == pytest.approx(14.0)
    assert figures["off_peak_iso_s21"] == pytest.approx(0.7)


def test_missing_case_fails():
    cases = {(0, 0): (STABLE_ON, STABLE_OFF), (0, 1): (STABLE_ON, STABLE_OFF), (1, 0): (STABLE_ON, STABLE_OFF)}
    with pytest.raises(ValueError, match="missing"):
        stability.package_figures(cases)
    with pytest.raises(ValueError, match="default mode"):
        stability.package_figures({(1, 0): (STABLE_ON, STABLE_OFF)})


# GROUND RETURN CASES
def test_mode_isolation_split_at_the_ground_cases():
    leaky_off = flat(0.3, 0.01, 0.5, 0.3)  # 12 dB of isolation against 26 dB
    cases = {(mode, case): (STABLE_ON, STABLE_OFF) for mode in (0, 1) for case in (0, 1, 2)}
    cases[0, 2] = cases[1, 2] = (STABLE_ON, leaky_off)
    figures = stability.package_figures(cases, ground_from=2)
    assert figures["isolation_db"] == pytest.approx(12.0412, abs=1e-3)
    assert figures["isolation_iso_db"] == pytest.approx(26.0206, abs=1e-3)
    assert figures["isolation_iso_ground_db"] == pytest.approx(12.0412, abs=1e-3)
    assert "isolation_iso_ground_db" not in stability.package_figures(cases)


@pytest.mark.parametrize("ground_from", [0, 3])
def test_ground_split_outside_the_cases_fails(ground_from):
    cases = {(mode, case): (STABLE_ON, STABLE_OFF) for mode in (0, 1) for case in (0, 1, 2)}
    with pytest.raises(ValueError, match="split"):
        stability.package_figures(cases, ground_from=ground_from)
