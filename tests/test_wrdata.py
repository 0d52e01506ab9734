"""Tests of the wrdata table reader"""

from pathlib import Path

import numpy as np
import pytest

from measure import wrdata

CASES = Path(__file__).resolve().parent / "cases"


def test_complex_and_real_columns():
    print("reading an AC table with two complex vectors")
    table = wrdata.read(CASES / "wrdata_ac.txt")
    assert set(table) == {"frequency", "a1", "a2"}
    assert table["frequency"][1] == pytest.approx(1.122e7)
    assert table["a1"][0] == pytest.approx(124.9 - 201.3j)
    assert table["a2"][2] == pytest.approx(-0.5 + 0.25j)
    assert np.isrealobj(table["frequency"])


def test_garbled_or_missing_fails(tmp_path):
    print("reading a table with a short row")
    with pytest.raises(wrdata.TableError, match="row"):
        wrdata.read(CASES / "wrdata_garbled.txt")
    with pytest.raises(wrdata.TableError, match="cannot read"):
        wrdata.read(tmp_path / "absent.txt")
    text = tmp_path / "text.txt"
    text.write_text(" v-sweep in1\n 0 nan\n 1 2\n")
    with pytest.raises(wrdata.TableError, match="NaN"):
        wrdata.read(text)
    with pytest.raises(wrdata.TableError, match="no column"):
        wrdata.column(wrdata.read(CASES / "wrdata_ac.txt"), "a3")
