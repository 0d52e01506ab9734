"""Tests of the characterisation table"""

import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import characterise  # noqa: E402

SCRIPT = ROOT / "scripts" / "characterise.py"


def fill(root, values, skip=(), garble=()):
    """Run folders of every bench, each printing gain_db from values by column."""
    root.mkdir()
    (root / "commit.txt").write_text("0123abc\n")
    for bench in characterise.BENCHES:
        for column in characterise.columns():
            if (bench, column) in skip:
                continue
            part = column if column in characterise.CORNERS else "samples"
            leaf = column if part == column else f"typ_sample_{column[1:]}"
            folder = root / bench / part / "spec" / bench / leaf
            folder.mkdir(parents=True)
            text = "gain_db = garbled" if (bench, column) in garble else f"gain_db = {values[column]}"
            (folder / "run.log").write_text(f"Circuit: {bench}\nrow   =  1.0e-9\n{text}\n")


def run(root, output):
    print(f"running characterise.py on {root}")
    return subprocess.run([sys.executable, str(SCRIPT), str(root), "--output", str(output)],
                          capture_output=True, text=True)


def bench_row(text, bench, name):
    section = text.split(f"Bench {bench}\n")[1]
    return next(line.split() for line in section.splitlines() if line.startswith(name + " "))


def test_known_spread(tmp_path):
    samples = [40.0, 42.5, 41.0, 47.0, 39.5, 44.0, 43.0, 45.5]
    values = {"typ": 44.0, "slow": 43.0, "fast": 45.0}
    values.update({f"s{n + 1}": value for n, value in enumerate(samples)})
    fill(tmp_path / "runs", values)
    result = run(tmp_path / "runs", tmp_path / "table.txt")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "table.txt").read_text()
    row = bench_row(text, "swing1", "gain_db")
    assert row[1:4] == ["44", "43", "45"]
    assert float(row[-3]) == 39.5 and float(row[-2]) == 47.0
    assert abs(float(row[-1]) - statistics.stdev(samples)) < 1e-3
    assert "Commit: 0123abc" in text

    # the padded lines of ngspice's meas are not figures
    section = text.split("Bench swing1\n")[1].split("Bench swing2")[0]
    assert not any(line.startswith("row ") for line in section.splitlines())


def test_spread_in_both_orders():
    assert characterise.spread([3.0, None, 1.0, 2.0])[:2] == [1.0, 3.0]
    assert characterise.spread([1.0, 2.0, None, 3.0])[:2] == [1.0, 3.0]


def test_missing_run_is_listed(tmp_path):
    values = {column: 1.0 for column in characterise.columns()}
    fill(tmp_path / "runs", values, skip={("trim", "s3")})
    result = run(tmp_path / "runs", tmp_path / "table.txt")
    assert result.returncode != 0
    assert "trim s3: not run" in (tmp_path / "table.txt").read_text()


def test_garbled_figure_is_listed(tmp_path):
    values = {column: 1.0 for column in characterise.columns()}
    fill(tmp_path / "runs", values, garble={("flash", "slow")})
    result = run(tmp_path / "runs", tmp_path / "table.txt")
    assert result.returncode != 0
    assert "flash slow: run.log: unparsed figure" in (tmp_path / "table.txt").read_text()


def test_missing_commit_fails(tmp_path):
    (tmp_path / "runs").mkdir()
    result = run(tmp_path / "runs", tmp_path / "table.txt")
    assert result.returncode != 0
    assert not (tmp_path / "table.txt").exists()
