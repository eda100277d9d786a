import statistics

import pytest

import mismatch_table

FIGURES = ("vout_v = {vout}\nvout_error_mv = {error}\nline_step_mv = 0.05\nregulating = 1\n"
           "pg_rise_v = {rise}\npg_fall_v = 0.75\ntrim_code = 16\ntrimmed_error_mv = {trimmed}\n")


def write_sample(runs, corner, number, error, rise=0.845, text=None):
    folder = runs / "spec" / "mismatch" / f"{corner}_iload_0.0005_sample_{number}"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f".option seed={number} method=gear\n")
    body = FIGURES.format(vout=0.9 + error / 1000, error=error, rise=rise, trimmed=error / 10) if text is None else text
    (folder / "command.log").write_text(body)


def test_statistics_known_answer(tmp_path):
    errors = [1.0, -2.0, 4.0, 3.0]
    for number, error in enumerate(errors, 1):
        write_sample(tmp_path, "tt", number, error, rise=0.84 + number / 1000)
    samples, failed, seeds = mismatch_table.read_corner(tmp_path, "tt", 4)
    found = mismatch_table.summary(samples)
    sigma = statistics.stdev(errors)
    assert found["sigma_mv"] == pytest.approx(sigma)
    assert found["high_mv"] == pytest.approx(1.5 + 3 * sigma)
    assert found["low_mv"] == pytest.approx(1.5 - 3 * sigma)
    assert found["pg_rise_v"][:2] == pytest.approx((0.841, 0.844))
    assert failed == [] and seeds == [1, 2, 3, 4]


@pytest.mark.parametrize("errors, worst", [([-6.0, 5.0], 1), ([5.0, -6.0], 2), ([6.0, -5.0], 1)])
def test_worst_sample_is_furthest_either_side(tmp_path, errors, worst):
    for number, error in enumerate(errors, 1):
        write_sample(tmp_path, "ff", number, error)
    found = mismatch_table.summary(mismatch_table.read_corner(tmp_path, "ff", 2)[0])
    assert found["worst_sample"] == worst


def test_missing_sample_fails(tmp_path):
    write_sample(tmp_path, "tt", 1, 1.0)
    with pytest.raises(FileNotFoundError):
        mismatch_table.read_corner(tmp_path, "tt", 2)


def test_garbled_sample_is_listed_as_failed(tmp_path):
    write_sample(tmp_path, "tt", 1, 1.0)
    write_sample(tmp_path, "tt", 2, 2.0)
    write_sample(tmp_path, "tt", 3, 0.0, text="vout_v = 0.9\nvout_error_mv = garbled\n")
    samples, failed, _ = mismatch_table.read_corner(tmp_path, "tt", 3)
    assert sorted(samples) == [1, 2] and failed == [3]


def test_document_names_the_supply(tmp_path):
    for number, error in enumerate([1.0, -1.0], 1):
        write_sample(tmp_path, "ss", number, error)
    (tmp_path / "cpu").write_text("60 0\n")
    output = tmp_path / "table.rst"
    mismatch_table.main([str(tmp_path), "ss", "2", str(tmp_path / "cpu"), str(output), "abc1234", "a supply of 1.078 V", "mismatch-drop"])
    text = " ".join(output.read_text().split())
    assert "at 0.5 mA and a supply of 1.078 V" in text
    assert "commit abc1234" in text
    assert "make mismatch-drop" in text and "mismatch-extra" not in text


def test_document_without_a_supply_fails(tmp_path):
    write_sample(tmp_path, "ss", 1, 1.0)
    write_sample(tmp_path, "ss", 2, -1.0)
    (tmp_path / "cpu").write_text("60 0\n")
    with pytest.raises(SystemExit):
        mismatch_table.main([str(tmp_path), "ss", "2", str(tmp_path / "cpu"), str(tmp_path / "t.rst"), "abc1234", " ", "mismatch-drop"])
