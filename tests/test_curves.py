import math
import shutil
from pathlib import Path

import matplotlib.image
import pytest

import curves
from test_mismatch_table import write_sample

CASES = Path(__file__).parent / "cases" / "curves"
RUN = CASES / "run"
CORNERS = ["tt_1p20V_27C", "ss_1p08V_m40C"]


# WAVEFORM FILES

def test_columns_known_answer():
    time, (vout, load) = curves.read_columns(CASES / "wave.txt", 2)
    assert time == [0.0, 15e-6, 16e-6]
    assert vout[2] == pytest.approx(0.88444)
    assert load == [0.0, 0.0, 5e-4]


def test_columns_count_must_match():
    with pytest.raises(ValueError):
        curves.read_columns(CASES / "wave.txt", 1)
    with pytest.raises(ValueError):
        curves.read_columns(CASES / "wave.txt", 3)


@pytest.mark.parametrize("text", [
    "",
    " 1.0 2.0 1.0\n",
    " 1.0 nan 1.0 0.0\n 2.0 1.0 2.0 0.0\n",
    " 1.0 0.9 1.5 0.0\n 2.0 1.0 2.0 0.0\n",
    " 2.0 0.9 2.0 0.0\n 1.0 1.0 1.0 0.0\n",
    " 1.0 0.9 1.0 garbled\n 2.0 1.0 2.0 0.0\n",
])
def test_garbled_columns_fail(tmp_path, text):
    (tmp_path / "wave.txt").write_text(text)
    with pytest.raises(ValueError):
        curves.read_columns(tmp_path / "wave.txt", 2)


def test_missing_columns_fail(tmp_path):
    with pytest.raises(OSError):
        curves.read_columns(tmp_path / "absent.txt", 2)


# RUN FOLDERS

def test_parameters_from_folder_names():
    assert curves.parameters("tt_1p20V_27C_cload_1e-11_iload_0.0005", "tt_1p20V_27C") == {"cload": 1e-11, "iload": 5e-4}
    assert curves.parameters("tt_1p20V_27C", "tt_1p20V_27C") == {}
    assert curves.parameters("ss_1p08V_105C_iload_0.0", "ss_1p08V_m40C") is None
    with pytest.raises(ValueError):
        curves.parameters("tt_1p20V_27C_iload", "tt_1p20V_27C")


def test_run_folder_picks_the_load(tmp_path):
    for load in ("0.0", "0.0005"):
        (tmp_path / "spec" / "loop" / f"tt_1p20V_27C_cload_1e-11_iload_{load}").mkdir(parents=True)
    (tmp_path / "spec" / "loop" / "tt_1p20V_27C_cload_1e-10_iload_0.0").mkdir()
    assert curves.run_folder(tmp_path, "loop", "tt_1p20V_27C", cload=1e-11, iload=0.0).name.endswith("1e-11_iload_0.0")
    assert curves.run_folder(tmp_path, "loop", "tt_1p20V_27C", cload=1e-11, iload=5e-4).name.endswith("0.0005")
    with pytest.raises(FileNotFoundError):
        curves.run_folder(tmp_path, "loop", "tt_1p20V_27C", iload=0.0)
    with pytest.raises(FileNotFoundError):
        curves.run_folder(tmp_path, "loop", "ff_1p32V_105C", iload=0.0)


def test_printed_figures():
    folder = RUN / "spec" / "psrr" / "tt_1p20V_27C_iload_0.0005"
    assert curves.printed(folder, "psrr_10k_db") == pytest.approx(33.53923)
    assert curves.printed(folder, "psrr_worst_db") == pytest.approx(-0.9644126)
    with pytest.raises(ValueError):
        curves.printed(folder, "psrr_10k")


def test_figure_printed_twice_fails(tmp_path):
    (tmp_path / "run.log").write_text("line_up_mv = 5.0\nline_up_mv = 6.0\n")
    with pytest.raises(ValueError):
        curves.printed(tmp_path, "line_up_mv")
    with pytest.raises(OSError):
        curves.printed(tmp_path / "absent", "line_up_mv")


def test_netlist_words(tmp_path):
    assert curves.netlist_words(RUN) == "macro extracted"
    (tmp_path / "netlists").mkdir()
    with pytest.raises(FileNotFoundError):
        curves.netlist_words(tmp_path)
    (tmp_path / "netlists" / "ldo_top.schematic.spice").write_text(".subckt ldo_top VDD\n.ends\n")
    assert curves.netlist_words(tmp_path) == "schematic"
    (tmp_path / "netlists" / "ldo_top.spice").write_text(".subckt ldo_top VDD\n.ends\n")
    with pytest.raises(ValueError):
        curves.netlist_words(tmp_path)


# WORST CORNER

@pytest.mark.parametrize("first, second", [(60.0, 75.0), (75.0, 60.0)])
def test_worst_corner_in_both_orders(first, second):
    margins = {"tt_1p20V_27C": {0.0: first, 5e-4: 80.0}, "ss_1p08V_m40C": {0.0: 78.0, 5e-4: second}}
    assert curves.worst_corner(margins) == ("tt_1p20V_27C" if first < second else "ss_1p08V_m40C")


# PLOTS

def check_picture(path):
    picture = matplotlib.image.imread(path)
    assert picture.shape[0] <= 500 and picture.shape[1] <= 900
    assert path.stat().st_size < 60_000


def test_psrr_plot(tmp_path):
    curves.main(["psrr", str(RUN), str(tmp_path / "psrr.png"), "--corners", ",".join(CORNERS), "--note", "test"])
    check_picture(tmp_path / "psrr.png")


def test_psrr_plot_with_a_corner_missing_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        curves.main(["psrr", str(RUN), str(tmp_path / "psrr.png"), "--corners", "ff_1p32V_105C", "--note", "test"])
    assert not (tmp_path / "psrr.png").exists()


def test_psrr_plot_with_a_garbled_file_fails(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    (tmp_path / "run" / "spec" / "psrr" / "ss_1p08V_m40C_iload_0.0005" / "psrr.txt").write_text(" 1.0e2 4.2e1\n 1.0e3\n")
    with pytest.raises(ValueError):
        curves.main(["psrr", str(tmp_path / "run"), str(tmp_path / "psrr.png"), "--corners", ",".join(CORNERS),
                     "--note", "test"])


def loop_file(folder, margin):
    """A one-pole-like loop of 40 dB whose phase stands at margin - 180 degrees near its crossing."""
    folder.mkdir(parents=True)
    rows = []
    for index in range(61):
        frequency = 10 ** (2 + index / 10)
        magnitude = 100 / math.hypot(1, frequency / 1e4)
        phase = math.radians((margin - 180) * min(1.0, index / 30))
        rows.append(f" {frequency:.6e} {magnitude * math.cos(phase):.10e} {frequency:.6e} "
                    f"{magnitude * math.sin(phase):.10e}\n")
    (folder / "loop.txt").write_text("".join(rows))


def test_loop_plot(tmp_path):
    shutil.copytree(RUN / "netlists", tmp_path / "netlists")
    for corner, margin in zip(CORNERS, (70.0, 50.0)):
        for load in ("0.0", "0.0005"):
            loop_file(tmp_path / "spec" / "loop" / f"{corner}_cload_1e-11_iload_{load}", margin)
    curves.main(["loop", str(tmp_path), str(tmp_path / "loop.png"), "--corners", ",".join(CORNERS), "--note", "test"])
    check_picture(tmp_path / "loop.png")


def test_mismatch_plot_refuses_a_failed_sample(tmp_path):
    shutil.copytree(RUN / "netlists", tmp_path / "netlists")
    write_sample(tmp_path, "ss_1p08V_m40C", 1, 1.0)
    write_sample(tmp_path, "ss_1p08V_m40C", 2, -2.0)
    arguments = ["mismatch", str(tmp_path), str(tmp_path / "mismatch.png"), "--corners", "ss_1p08V_m40C",
                 "--note", "test", "--samples", "2"]
    curves.main(arguments)
    check_picture(tmp_path / "mismatch.png")
    write_sample(tmp_path, "ss_1p08V_m40C", 3, 0.0, text="vout_v = 0.9\nvout_error_mv = garbled\n")
    with pytest.raises(ValueError):
        curves.main(arguments[:-1] + ["3"])


def test_mismatch_plot_refuses_a_run_without_trimmed_errors(tmp_path):
    shutil.copytree(RUN / "netlists", tmp_path / "netlists")
    write_sample(tmp_path, "ss_1p08V_m40C", 1, 1.0)
    untrimmed = ("vout_v = 0.9\nvout_error_mv = -2\nline_step_mv = 0.05\nregulating = 1\n"
                 "pg_rise_v = 0.845\npg_fall_v = 0.75\n")
    write_sample(tmp_path, "ss_1p08V_m40C", 2, -2.0, text=untrimmed)
    arguments = ["mismatch", str(tmp_path), str(tmp_path / "mismatch.png"), "--corners", "ss_1p08V_m40C",
                 "--note", "test", "--samples", "2"]
    with pytest.raises(ValueError, match="trimmed"):
        curves.main(arguments)


@pytest.mark.parametrize("curve, folder, count, figures", [
    ("step", "tt_1p20V_27C_cload_1e-11", 2, ("undershoot_mv", "overshoot_mv")),
    ("line", "tt_1p20V_27C", 2, ("line_up_mv", "line_down_mv")),
    ("wake", "tt_1p20V_27C", 3, ("t_pg_us",)),
])
def test_time_plots(tmp_path, curve, folder, count, figures):
    shutil.copytree(RUN / "netlists", tmp_path / "netlists")
    run = tmp_path / "spec" / curve / folder
    run.mkdir(parents=True)
    rows = [[time * 1e-6] + [0.9 + column / 10 for column in range(count)] for time in range(5)]
    (run / f"{curve}.txt").write_text("".join(" ".join(f"{row[0]:e} {value:e}" for value in row[1:]) + "\n"
                                              for row in rows))
    (run / "run.log").write_text("".join(f"{name} = 1.5\n" for name in figures))
    arguments = [curve, str(tmp_path), str(tmp_path / "plot.png"), "--corners", "tt_1p20V_27C", "--note", "test"]
    curves.main(arguments)
    check_picture(tmp_path / "plot.png")
    (run / "run.log").write_text("")
    with pytest.raises(ValueError):
        curves.main(arguments)
