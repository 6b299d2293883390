import struct

import numpy as np
import pytest

from labpulse import rawfile



def binary_raw(path, names, rows, complex_values=False, cut=0):
    header = [f"Title: test", "Plotname: Transient Analysis", f"Flags: {'complex' if complex_values else 'real'}",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = b""
    for row in rows:
        for value in row:
            data += struct.pack("<dd", value.real, value.imag) if complex_values else struct.pack("<d", value)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data[:len(data) - cut])
    return path


def test_ascii_two_port_values(cases):
    plot = rawfile.read_plot(cases / "two_port_ascii.raw", "sp analysis")
    assert plot.complex
    assert np.allclose(plot["frequency"].real, [50e9, 60e9, 70e9])
    assert plot["S_2_1"][1] == pytest.approx(2.0)
    assert plot["s_2_1"][2] == pytest.approx(-1.5j)
    assert plot["s_1_1"][0] == pytest.approx(0.1 + 0.05j)


def test_binary_real(tmp_path):
    path = binary_raw(tmp_path / "t.raw", ["time", "v(out)"], [(0.0, 1.0), (1e-12, -2.0), (2e-12, 3.5)])
    plot = rawfile.read_plot(path)
    assert list(plot["v(out)"]) == [1.0, -2.0, 3.5]
    assert list(plot["time"]) == [0.0, 1e-12, 2e-12]


def test_binary_complex(tmp_path):
    path = binary_raw(tmp_path / "c.raw", ["frequency", "s_2_1"], [(1e9, 0.5 - 0.25j), (2e9, -1j)], complex_values=True)
    plot = rawfile.read_plot(path)
    assert plot["s_2_1"][0] == pytest.approx(0.5 - 0.25j)
    assert plot["s_2_1"][1] == pytest.approx(-1j)


@pytest.mark.parametrize("name", ["two_port_cut.raw", "two_port_garbled.raw"])
def test_damaged_ascii_fails(cases, name):
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(cases / name)


def test_truncated_binary_fails(tmp_path):
    path = binary_raw(tmp_path / "t.raw", ["time", "v(out)"], [(0.0, 1.0), (1e-12, 2.0)], cut=3)
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_empty_and_missing(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "empty.raw")
    with pytest.raises(OSError):
        rawfile.read(tmp_path / "absent.raw")


def test_missing_vector_fails(cases):
    plot = rawfile.read_plot(cases / "two_port_ascii.raw")
    with pytest.raises(rawfile.RawFileError):
        plot["v(rf_out)"]
