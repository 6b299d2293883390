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
    (tmp_path / "sp_on.raw").write_text(text)
    assert post.main(["sp", "--folder", str(tmp_path)]) == 1
    assert "sp_off.raw" in capsys.readouterr().err
    (tmp_path / "sp_off.raw").write_text(text)
    assert post.main(["sp", "--folder", str(tmp_path)]) == 1  # 50 to 70 GHz only
    assert "stability band" in capsys.readouterr().err
