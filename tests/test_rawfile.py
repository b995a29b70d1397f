"""Tests of the ngspice raw-file reader."""

from pathlib import Path

import numpy as np
import pytest

from shelf_ladder import rawfile

CASES = Path(__file__).parent / "cases"


def test_binary_ac_of_rc():
    print("reading the AC plot of an RC with a 1 kHz pole")
    plot = rawfile.read_plot(CASES / "rc_ac.raw", "ac")
    frequency = np.real(plot["frequency"])
    response = plot["v(out)"]
    assert plot.is_complex
    assert len(frequency) == 21
    expected = 1 / (1 + 1j * frequency / 1e3)
    assert np.allclose(response, expected, rtol=1e-3)


def test_ascii_transient_of_rc():
    print("reading the ASCII transient of the same RC")
    plot = rawfile.read_plot(CASES / "rc_tran_ascii.raw", "tran")
    time = plot["time"]
    assert not plot.is_complex
    assert time[0] == 0 and np.all(np.diff(time) > 0)
    # the step response rises towards 1 V with a 159 us time constant
    index = np.argmin(np.abs(time - 159.155e-6))
    assert plot["v(out)"][index] == pytest.approx(1 - np.exp(-1), abs=0.02)


def test_missing_vector_names_the_plot():
    plot = rawfile.read_plot(CASES / "rc_ac.raw")
    with pytest.raises(KeyError):
        plot["v(in)"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "absent.raw")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


@pytest.mark.parametrize("keep", [0.3, 0.6, 0.95])
def test_truncated_binary_fails(tmp_path, keep):
    print("binary raw file cut to", keep)
    blob = (CASES / "rc_ac.raw").read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(blob[: int(len(blob) * keep)])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_truncated_ascii_fails(tmp_path):
    text = (CASES / "rc_tran_ascii.raw").read_text()
    path = tmp_path / "cut.raw"
    path.write_text(text[: len(text) // 2])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_garbled_count_fails(tmp_path):
    text = (CASES / "rc_tran_ascii.raw").read_text().replace("No. Points:", "No. Points: x", 1)
    path = tmp_path / "garbled.raw"
    path.write_text(text)
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_garbled_number_fails(tmp_path):
    lines = (CASES / "rc_tran_ascii.raw").read_text().splitlines()
    values = lines.index("Values:")
    lines[values + 2] = "\tnot-a-number"
    path = tmp_path / "garbled.raw"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_garbled_header_fails(tmp_path):
    blob = (CASES / "rc_ac.raw").read_bytes().replace(b"Variables:", b"Varxables", 1)
    path = tmp_path / "garbled.raw"
    path.write_bytes(blob)
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_extra_bytes_after_binary_fail(tmp_path):
    blob = (CASES / "rc_ac.raw").read_bytes() + b"\x00\x01garbage"
    path = tmp_path / "extra.raw"
    path.write_bytes(blob)
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)
