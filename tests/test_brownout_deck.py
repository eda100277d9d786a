import pytest

import standin


def circuit(dip=0.80, peaks=(0.93, 0.92), pg="0 1.08 9u 1.08 9.1u 0 15u 0 15.1u 1.08", with_output=True):
    """Stand-in supply, output and power good over the brown-out's windows.

    The output rises to 1.0 V during the wake-up, settles at 0.9 V, dips to `dip` at 10 us and, after
    the supply returns, peaks at the two levels of `peaks` at 14.5 and 16 us; a last bump at 17.95 us
    lies past the measured window.
    """
    first, second = peaks
    supply = "VDD vdd 0 pwl(0 1.08 7u 1.08 8u 0.9 13u 0.9 14u 1.08)"
    output = (f"VOUT vout 0 pwl(0 0 3u 1.0 5u 0.9 7u 0.9 10u {dip} 13u 0.85 14.5u {first} 15u 0.9 "
              f"16u {second} 17u 0.9 17.9u 0.901 17.95u 0.99 18u 0.9)") if with_output else ""
    return f"""
{supply}
{output}
VPG pg 0 pwl({pg})
"""


def run(tmp_path, **stand_in):
    return standin.run(tmp_path, "brownout.sp", circuit(**stand_in))


# KNOWN ANSWERS
@pytest.mark.parametrize("peaks, highest", [((0.93, 0.92), 0.93), ((0.92, 0.94), 0.94)], ids=["first", "second"])
def test_highest_output_after_the_return(tmp_path, peaks, highest):
    printed = run(tmp_path, peaks=peaks).clean()
    assert printed["brownout_peak_v"] == pytest.approx(highest, abs=1e-6)
    assert printed["peak_over_mv"] == pytest.approx(1000 * (highest - 0.9), abs=1e-3)
    assert printed["settled_v"] == pytest.approx(0.9, abs=1e-6)


def test_lowest_output_in_the_dip(tmp_path):
    printed = run(tmp_path, dip=0.78).clean()
    assert printed["dip_min_v"] == pytest.approx(0.78, abs=1e-6)
    assert printed["end_v"] == pytest.approx(0.901, abs=1e-6)


@pytest.mark.parametrize("pg, fell, back", [
    ("0 1.08 9u 1.08 9.1u 0 15u 0 15.1u 1.08", 1, 1),
    ("0 1.08 18u 1.08", 0, 1),
    ("0 1.08 9u 1.08 9.1u 0 18u 0", 1, 0),
], ids=["fell_and_back", "held", "lost"])
def test_power_good_through_the_dip(tmp_path, pg, fell, back):
    printed = run(tmp_path, pg=pg).clean()
    assert printed["pg_fell"] == fell
    assert printed["pg_back"] == back


# GARBLED STAND-IN
def test_no_figures_without_an_output(tmp_path):
    done = run(tmp_path, with_output=False)
    assert "brownout_peak_v" not in done.printed
