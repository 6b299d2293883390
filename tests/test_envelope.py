import numpy as np
import pytest

from labpulse import envelope

F0 = 60e9


def carrier(amplitude, stop=2e-9, step=0.4e-12, phase=0.3):
    time = np.arange(0, stop, step)
    return time, amplitude(time) * np.sin(2 * np.pi * F0 * time + phase)


def ramp(time, start, length, low, high):
    return low + (high - low) * np.clip((time - start) / length, 0, 1)


def test_envelope_of_steady_tone():
    time, value = carrier(lambda t: np.full_like(t, 0.25), stop=0.5e-9)
    _, amplitude = envelope.envelope(time, value)
    assert amplitude == pytest.approx(np.full(len(amplitude), 0.25), rel=2e-3)


def test_pulse_rise_then_fall_unequal():
    # linear ramps of 100 and 200 ps: 10 to 90% is 80 and 160 ps
    shape = lambda t: ramp(t, 0.3e-9, 100e-12, 0.01, 0.3) - ramp(t, 1.0e-9, 200e-12, 0, 0.29)
    rise, fall = envelope.pulse_edges(*carrier(shape))
    assert rise * 1e12 == pytest.approx(80, abs=2)
    assert fall * 1e12 == pytest.approx(160, abs=2)


def test_pulse_with_edges_swapped():
    shape = lambda t: ramp(t, 0.3e-9, 200e-12, 0.01, 0.3) - ramp(t, 1.0e-9, 100e-12, 0, 0.29)
    rise, fall = envelope.pulse_edges(*carrier(shape))
    assert rise * 1e12 == pytest.approx(160, abs=2)
    assert fall * 1e12 == pytest.approx(80, abs=2)


def test_fall_first_is_told_from_rise():
    # carrier on, off, on again: the fall comes first
    shape = lambda t: 0.3 - ramp(t, 0.3e-9, 100e-12, 0, 0.29) + ramp(t, 1.0e-9, 200e-12, 0, 0.29)
    found = envelope.edges(*envelope.envelope(*carrier(shape)))
    assert [edge.kind for edge in found] == ["fall", "rise"]
    assert found[0].duration * 1e12 == pytest.approx(80, abs=2)
    assert found[1].duration * 1e12 == pytest.approx(160, abs=2)
    with pytest.raises(envelope.MeasurementError):
        envelope.pulse_edges(*carrier(shape))


def test_no_pulse_fails():
    with pytest.raises(envelope.MeasurementError):
        envelope.pulse_edges(*carrier(lambda t: np.full_like(t, 0.2)))


def burst_waveforms(pattern, one_amplitudes, zero_amplitude=0.002, source=0.2, bit=400e-12, lag=60e-12):
    time = np.arange(0, 0.4e-9 + bit * (len(pattern) + 1), 0.4e-12)
    start = 0.4e-9
    index = np.clip(((time - start) // bit).astype(int), -1, len(pattern) - 1)
    data = np.where((index >= 0) & (time < start + bit * len(pattern)), np.array(pattern)[index.clip(0)], 0) * 1.2
    data = np.convolve(data, np.ones(50) / 50, mode="same")  # 20 ps edges
    lagged = np.clip(((time - start - lag) // bit).astype(int), -1, len(pattern) - 1)
    ones_so_far = np.cumsum(pattern) - 1
    level = np.where(np.array(pattern)[lagged.clip(0)] == 1, np.array(one_amplitudes)[ones_so_far[lagged.clip(0)].clip(0)], zero_amplitude)
    level = np.where((lagged >= 0) & (time < start + lag + bit * len(pattern)), level, zero_amplitude)
    output = level * np.sin(2 * np.pi * F0 * time)
    emf = source * np.sin(2 * np.pi * F0 * time + 1.0)
    return time, output, emf, data


PATTERN = [1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1, 0, 0]


@pytest.mark.parametrize("weak", [0, 7])
def test_burst_picks_weakest_one(weak):
    # 0.2 V on the load from a 0.2 V EMF is 6.02 dB; the weak one carries half that voltage
    amplitudes = [0.2] * 8
    amplitudes[weak] = 0.1
    time, output, emf, data = burst_waveforms(PATTERN, amplitudes)
    gain, ones = envelope.bit_levels(time, output, emf, data, 400e-12, len(PATTERN))
    assert list(ones) == [bool(bit) for bit in PATTERN]
    least, ratio = envelope.burst_figures(gain, ones)
    assert least == pytest.approx(20 * np.log10(2 * 0.1 / 0.2), abs=0.05)
    assert ratio == pytest.approx(20 * np.log10(0.1 / 0.002), abs=0.1)
    strong = [index for index, bit in enumerate(PATTERN) if bit and index != [i for i, b in enumerate(PATTERN) if b][weak]]
    assert gain[strong] == pytest.approx(np.full(len(strong), 6.0206), abs=0.05)


def test_burst_without_zeros_fails():
    with pytest.raises(envelope.MeasurementError):
        envelope.burst_figures([6.0, 6.1], [True, True])


def write_transient(path, columns):
    """columns: name -> real vector, time first, in ngspice's ASCII raw format."""
    names = list(columns)
    count = len(columns[names[0]])
    lines = ["Title: burst written by tests/test_envelope.py", "Date: none", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(count):
        for index, name in enumerate(names):
            lines.append((f" {point}\t" if index == 0 else "\t") + f"{columns[name][point]:.15e}")
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("weak_mode", [0, 1])
def test_burst_post_splits_the_modes(tmp_path, capsys, weak_mode):
    # the default mode's burst, then the high-isolation mode's with a deeper off state; one of
    # the two carries a weak one at half the voltage
    weak = [0.2] * 7 + [0.1]
    strong = [0.2] * 8
    first = burst_waveforms(PATTERN, weak if weak_mode == 0 else strong, zero_amplitude=0.01)
    second = burst_waveforms(PATTERN, weak if weak_mode == 1 else strong, zero_amplitude=0.0005)
    offset = first[0][-1] + 0.4e-12
    columns = {"time": np.concatenate([first[0], second[0] + offset])}
    for index, name in enumerate(["v(rf_out)", "v(rf_emf)", "v(data)"], start=1):
        columns[name] = np.concatenate([first[index], second[index]])
    write_transient(tmp_path / "burst.raw", columns)
    from labpulse import post
    assert post.main(["burst", "--folder", str(tmp_path), "--iso-from", f"{offset * 1e9:.6f}"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    half, full = 20 * np.log10(2 * 0.1 / 0.2), 20 * np.log10(2 * 0.2 / 0.2)
    assert float(printed["gain_db"]) == pytest.approx(half if weak_mode == 0 else full, abs=0.05)
    assert float(printed["gain_iso_db"]) == pytest.approx(half if weak_mode == 1 else full, abs=0.05)
    least_default = 0.1 if weak_mode == 0 else 0.2
    least_iso = 0.1 if weak_mode == 1 else 0.2
    assert float(printed["onoff_db"]) == pytest.approx(20 * np.log10(least_default / 0.01), abs=0.1)
    assert float(printed["onoff_iso_db"]) == pytest.approx(20 * np.log10(least_iso / 0.0005), abs=0.2)


def test_burst_post_split_outside_the_run_fails(tmp_path, capsys):
    time, output, emf, data = burst_waveforms(PATTERN, [0.2] * 8)
    write_transient(tmp_path / "burst.raw", {"time": time, "v(rf_out)": output, "v(rf_emf)": emf, "v(data)": data})
    from labpulse import post
    assert post.main(["burst", "--folder", str(tmp_path), "--iso-from", "100"]) == 1
    assert "outside the run" in capsys.readouterr().err


def test_edge_post_needs_the_mode_run(tmp_path, capsys):
    time, output, emf, data = burst_waveforms([1], [0.2])
    write_transient(tmp_path / "edge.raw", {"time": time, "v(rf_out)": output, "v(data)": data})
    from labpulse import post
    assert post.main(["edge", "--folder", str(tmp_path)]) == 0
    assert "rise_ps" in capsys.readouterr().out
    assert post.main(["edge", "--folder", str(tmp_path), "--modes", "2"]) == 1
    assert "edge_iso.raw" in capsys.readouterr().err
