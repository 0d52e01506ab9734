"""Tests of the shared measurement command line"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import cli  # noqa: E402


def test_relative_names_are_run_folder_files(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "/runs/tone")
    assert cli.trace_path("swing1.dat", None) == "/runs/tone/swing1.dat"
    assert cli.trace_path(None, "flash.dat") == "/runs/tone/flash.dat"
    assert cli.trace_path("/data/flash.dat", "other.dat") == "/data/flash.dat"


def test_default_needs_a_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert cli.trace_path("here.dat", "flash.dat") == "here.dat"
    with pytest.raises(cli.MeasureError):
        cli.trace_path(None, "flash.dat")
    with pytest.raises(cli.MeasureError):
        cli.trace_path(None, None)


def test_run_prints_figures_in_order(capsys):
    assert cli.run("tool", lambda: {"b_db": 2.5, "a_ns": 1234.5678}) == 0
    assert capsys.readouterr().out == "b_db = 2.5\na_ns = 1234.57\n"


def test_run_reports_a_measurement_error(capsys):
    def broken():
        raise cli.MeasureError("no edge")

    assert cli.run("tool", broken) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "tool: error: no edge" in captured.err
