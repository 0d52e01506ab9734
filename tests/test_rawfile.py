"""ngspice raw file reader"""

import pathlib

import numpy as np
import pytest

from measure import rawfile

CASES = pathlib.Path(__file__).parent / "cases"


@pytest.mark.parametrize("name", ["divider_ascii.raw", "divider_binary.raw"])
def test_divider_values(name):
    record = rawfile.read(CASES / name)
    assert set(record) == {"time", "v(a)", "v(b)", "i(v1)"}
    assert record["time"][-1] == pytest.approx(1e-9)
    assert record["v(a)"][-1] == pytest.approx(1.0)
    assert np.allclose(record["v(b)"], record["v(a)"] / 2)
    # the source's current flows into its positive node
    assert np.allclose(record["i(v1)"], -record["v(a)"] / 2000)


def test_cut_file_fails():
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(CASES / "divider_cut.raw")


def test_missing_file_fails():
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(CASES / "no_such.raw")


def test_garbled_ascii_fails(tmp_path):
    text = (CASES / "divider_ascii.raw").read_text().replace("5.000000000000000e-01", "5.0x", 1)
    (tmp_path / "bad.raw").write_text(text)
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "bad.raw")
