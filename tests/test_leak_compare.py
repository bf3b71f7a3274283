import os
import shutil
import subprocess
import sys

import pytest

from measure import leak_compare
from measure.leak_compare import CompareError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "leak_compare", "run")


def copy_case(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    return run


def set_leak(run, sample, bench, value):
    folder, log, name = bench
    path = run / "spec" / folder / f"ss_sample_{sample}" / log
    lines = [f"{name} = {value}" if line.startswith(f"{name} = ") else line
             for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")


def test_known_run_gives_every_sample_and_the_worst():
    rows = leak_compare.compare(CASE)
    assert [row[0] for row in rows] == list(range(1, 17))
    sample, model, transistors, difference = rows[2]
    assert (sample, model, transistors) == (3, -71.8411, -75.1285)
    assert difference == pytest.approx(3.2874, abs=1e-9)
    assert leak_compare.worst(rows)[0] == 15
    assert leak_compare.worst(rows)[3] == pytest.approx(-5.2994, abs=1e-9)


def test_command_prints_table_and_worst():
    result = subprocess.run([sys.executable, "-m", "measure.leak_compare", CASE], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "| 15 | -89.99 | -84.69 | -5.30 |" in result.stdout
    assert "leak_worst_difference_db = -5.2994" in result.stdout
    assert "leak_worst_difference_sample = 15" in result.stdout


@pytest.mark.parametrize("first, second, expected", [(3.0, -4.0, 9), (-4.0, 3.0, 2)])
def test_worst_is_the_largest_in_size_in_either_order(tmp_path, first, second, expected):
    run = copy_case(tmp_path)
    for sample in range(1, 17):
        set_leak(run, sample, leak_compare.MODEL, -70.0)
        set_leak(run, sample, leak_compare.TRANSISTORS, -70.0)
    set_leak(run, 2, leak_compare.MODEL, -70.0 + first)
    set_leak(run, 9, leak_compare.MODEL, -70.0 + second)
    sample, _, _, difference = leak_compare.worst(leak_compare.compare(str(run)))
    assert sample == expected
    assert difference == pytest.approx(-4.0)


def test_missing_sample_fails(tmp_path):
    run = copy_case(tmp_path)
    shutil.rmtree(run / "spec" / "rx" / "ss_sample_16")
    with pytest.raises(CompareError, match="no such file"):
        leak_compare.compare(str(run))
    result = subprocess.run([sys.executable, "-m", "measure.leak_compare", str(run)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "leak_worst" not in result.stdout


def test_missing_figure_fails(tmp_path):
    run = copy_case(tmp_path)
    path = run / "spec" / "model" / "ss_sample_7" / "command.log"
    path.write_text("model_cg_db = 22.5\nnf_db = 15\n")
    with pytest.raises(CompareError, match="no model_leak_dbm"):
        leak_compare.compare(str(run))


@pytest.mark.parametrize("line", ["leak_dbm = -7x.1", "leak_dbm -72.1", "leak_dbm = nan", "leak_dbm = ",
                                  "Error: simulation aborted"])
def test_garbled_line_fails(tmp_path, line):
    run = copy_case(tmp_path)
    path = run / "spec" / "rx" / "ss_sample_4" / "post.log"
    path.write_text(f"cg_db = 22.3\n{line}\nfunction = 1\n")
    with pytest.raises(CompareError):
        leak_compare.compare(str(run))


def test_figure_given_twice_fails(tmp_path):
    run = copy_case(tmp_path)
    path = run / "spec" / "rx" / "ss_sample_4" / "post.log"
    path.write_text(path.read_text() + "leak_dbm = -50\n")
    with pytest.raises(CompareError, match="twice"):
        leak_compare.compare(str(run))


def test_missing_run_or_arguments_fail(tmp_path):
    assert leak_compare.main([str(tmp_path / "nothing")]) == 1
    assert leak_compare.main([]) == 2
