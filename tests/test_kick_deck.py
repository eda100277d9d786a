import pytest

import standin


# The output falls from 0.9 V at 8.6 us towards 0.88 V at 9.5 us, so it reads 0.8911 V at 9 us.
SLOPE = "8.6u 0.9 9.5u 0.88"
END_V = 0.9 - 0.02 * 0.4 / 0.9


def output(first, second, ending=SLOPE):
    """Start-up overshoot to 1.0 V and a 0.97 V bump at 7.95 us, both before PD rises at 8 us, then
    two peaks after it."""
    return (f"pwl(0 0 1u 0.8 2u 1.0 3u 0.88 7.9u 0.88 7.95u 0.97 7.98u 0.9 8.1u 0.9 "
            f"8.2u {first} 8.3u 0.9 8.5u {second} {ending})")


def circuit(vout, with_output=True):
    lines = ["VPDS pds 0 pwl(0 0 8u 0 8.0005u 1.2)", "RPD pds pd 1k", "CPD pd 0 10f"]
    if with_output:
        lines.append(f"VOUT vout 0 {vout}")
    return "\n".join(lines)


# KNOWN ANSWERS
@pytest.mark.parametrize("first, second", [(0.93, 0.92), (0.92, 0.93)], ids=["larger_first", "larger_second"])
def test_peak_after_the_pd_edge(tmp_path, first, second):
    printed = standin.run(tmp_path, "kick.sp", circuit(output(first, second))).clean()
    assert printed["vout_peak_v"] == pytest.approx(0.93, abs=1e-6)
    assert printed["settled_v"] == pytest.approx(0.9, abs=1e-6)
    assert printed["kick_mv"] == pytest.approx(30.0, abs=1e-3)
    assert printed["vout_end_v"] == pytest.approx(END_V, abs=1e-6)


def test_end_value_at_the_stop_time(tmp_path):
    printed = standin.run(tmp_path, "kick.sp", circuit(output(0.93, 0.92, "8.6u 0.9 8.8u 0.9 9u 0.89"))).clean()
    assert printed["vout_peak_v"] == pytest.approx(0.93, abs=1e-6)
    assert printed["vout_end_v"] == pytest.approx(0.89, abs=1e-6)


def test_no_kick_reads_zero(tmp_path):
    printed = standin.run(tmp_path, "kick.sp", circuit(output(0.9, 0.9))).clean()
    assert printed["vout_peak_v"] == pytest.approx(0.9, abs=1e-6)
    assert printed["kick_mv"] == pytest.approx(0.0, abs=1e-3)


# GARBLED STAND-IN
def test_no_figures_without_an_output(tmp_path):
    done = standin.run(tmp_path, "kick.sp", circuit(None, with_output=False))
    assert "vout_peak_v" not in done.printed
    assert "kick_mv" not in done.printed
