"""The logic bench's report reader: a known report, and reports that must be refused."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"

_spec = importlib.util.spec_from_file_location("logic_run", ROOT / "benches" / "logic" / "run.py")
logic_run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic_run)


def read(name):
    return (CASES / name).read_text()


def test_known_report():
    counts = logic_run.parse_report(read("report_ok.txt"))
    assert counts["failures"] == 3
    assert counts["checks"] == 5791
    assert counts["short_pulses_never_sampled"] == 26
    assert set(counts) == set(logic_run.FIGURES)


@pytest.mark.parametrize("name", ["report_no_failures.txt", "report_garbled.txt",
                                  "report_unfinished.txt", "report_twice.txt"])
def test_bad_report_is_refused(name):
    with pytest.raises(logic_run.BenchError):
        logic_run.parse_report(read(name))


def test_empty_report_is_refused():
    with pytest.raises(logic_run.BenchError):
        logic_run.parse_report("")
