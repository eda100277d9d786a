import importlib.util
import math
from pathlib import Path

import pytest

PATH = Path(__file__).resolve().parents[1] / "crossings" / "table.py"
SPEC = importlib.util.spec_from_file_location("crossings_table", PATH)
table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(table)

LOOP = """loop ss iload=0 cload=1e-11: pm_deg=61.2, crossings=1, ugf_hz=1.2e+06, gain_margin_db=inf
loop ss iload=0.0005 cload=1e-10: pm_deg=44.1, crossings=2, ugf_hz=2e+06, gain_margin_db=12.5
loop ss iload=0.0001 cload=1e-11: pm_deg=52.0, crossings=1, ugf_hz=1.8e+06, gain_margin_db=14
row phase_margin, missed on the schematic: 44.1 deg (at least 45) at ss iload=0.0005 cload=1e-10
"""


def write_run(folder, bench, corner, log, code=0):
    run = folder / f"{bench}.{corner}"
    Path(f"{run}.log").write_text(log)
    Path(f"{run}.rc").write_text(f"{code}\n")
    Path(f"{run}.cpu").write_text("Command exited with non-zero status 1\n2.5 0.5\n")


def test_loop_takes_least_margin_with_its_point():
    values, failed, rows = table.parse_log(LOOP, "loop", "ss")
    assert failed == []
    assert table.least(values["pm_deg"]) == (44.1, "iload=0.0005 cload=1e-10")
    assert math.isinf(values["gain_margin_db"][0][0])
    assert rows[0][:2] == ("phase_margin", "missed on the schematic")


def test_least_in_either_order():
    assert table.least([(3.0, "a"), (1.0, "b")]) == (1.0, "b")
    assert table.least([(1.0, "b"), (3.0, "a")]) == (1.0, "b")


def test_failed_and_garbled_runs_are_failures(tmp_path):
    write_run(tmp_path, "softstart", "ss", "softstart ss: the measure ramp_t found nothing\n"
              "row x, not measured: 1 of 1 runs gave no value\n", code=1)
    write_run(tmp_path, "pgcomp", "ss", "pgcomp ss: pg_rise_v=garbled, pg_fall_v=0.75\n", code=0)
    write_run(tmp_path, "bias", "ss", "bias ss: tail_ua=4.07, nbias_ua=1.18\n", code=0)
    figures, misses, failures, cpu = table.read_runs(tmp_path, ["softstart", "pgcomp", "bias"], ["ss"])
    assert [bench for bench, _, _ in failures] == ["softstart", "pgcomp"]
    assert figures["bias", "ss"]["tail_ua"] == [(4.07, "")]
    assert misses == [] and cpu["bias", "ss"] == pytest.approx(3.0)


def test_missing_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        table.read_runs(tmp_path, ["dc"], ["ss"])


def test_missed_row_is_kept_with_its_figure(tmp_path):
    write_run(tmp_path, "loop", "ss", LOOP, code=1)
    figures, misses, failures, _ = table.read_runs(tmp_path, ["loop"], ["ss"])
    assert failures == []
    assert misses[0][:3] == ("loop", "ss", "phase_margin") and "44.1 deg" in misses[0][4]
