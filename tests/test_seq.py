import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import pytest

import seq

BENCH_LOG = """FAIL at 1200.0 ns: drop 7 clocks: pg is 0 after clock 54, expected 1
failures = 2
tb/seq_tb.sv:393: $finish called at 207775000 (1ps)
"""


def test_count_is_read_from_its_own_line():
    assert seq.read_count(BENCH_LOG, "failures") == 2
    assert seq.read_count("unknown_outputs = 0\n", "unknown_outputs") == 0
    assert seq.read_count("unknown_outputs = 15\n", "unknown_outputs") == 15


def test_missing_or_repeated_count_fails():
    with pytest.raises(ValueError):
        seq.read_count(BENCH_LOG, "unknown_outputs")
    with pytest.raises(ValueError):
        seq.read_count(BENCH_LOG + "failures = 0\n", "failures")
    with pytest.raises(ValueError):
        seq.read_count("", "failures")


def test_garbled_count_fails():
    for text in ("failures = x\n", "failures = -1\n", "failures = 1.5\n", "failures = \n", "failures = 3 of 9\n"):
        with pytest.raises(ValueError):
            seq.read_count(text, "failures")


def test_lint_needs_exit_zero_and_no_message():
    report = "- V e r i l a t i o n   R e p o r t: Verilator 5.046\n"
    assert seq.lint_clean(0, report)
    assert not seq.lint_clean(1, report)
    assert not seq.lint_clean(0, "%Warning-UNUSEDSIGNAL: rtl/ldo_seq.sv:20:17: Signal is not used: 'spare'\n")
    assert not seq.lint_clean(0, "%Error: Exiting due to 1 warning(s)\n")


def test_bench_arguments_from_the_corner():
    assert seq.bench_arguments({"SIGNOFF_VDD": "1.2", "SIGNOFF_VREF": "0.25"}) == [
        "+bench_vdd=1.2", "+bench_vref=0.25"]
    with pytest.raises(KeyError):
        seq.bench_arguments({"SIGNOFF_VDD": "1.2"})
    with pytest.raises(ValueError):
        seq.bench_arguments({"SIGNOFF_VDD": "1.2V", "SIGNOFF_VREF": "0.25"})
    with pytest.raises(ValueError):
        seq.bench_arguments({"SIGNOFF_VDD": "0.25", "SIGNOFF_VREF": "1.2"})
