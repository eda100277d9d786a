import cmath
import math

import pytest

import loop_margin


def two_pole(frequency, gain=1000.0, first=1e3, second=1e6):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def sweep(function, low=10, high=1e9, per_decade=200):
    count = int(math.log10(high / low) * per_decade)
    return [(low * 10 ** (index / per_decade), function(low * 10 ** (index / per_decade))) for index in range(count + 1)]


def exact_margin(function, low, high):
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(function(middle)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(function(low)))


def write(path, rows):
    path.write_text("".join(f" {f:.10e} {g.real:.10e} {f:.10e} {g.imag:.10e}\n" for f, g in rows))


def test_two_pole_known_answer(tmp_path):
    write(tmp_path / "loop.txt", sweep(two_pole))
    found = loop_margin.margins(loop_margin.read(tmp_path / "loop.txt"))
    assert found["pm_deg"] == pytest.approx(exact_margin(two_pole, 1e3, 1e9), abs=0.2)
    assert 45 < found["pm_deg"] < 60
    assert found["crossings"] == 1
    assert found["ugf_hz"] == pytest.approx(7.86e5, rel=0.02)


def test_third_pole_gives_gain_margin():
    def three_pole(frequency):
        return two_pole(frequency) / (1 + 2j * math.pi * frequency / (2 * math.pi * 3e6))

    found = loop_margin.margins(sweep(three_pole))
    reference = [abs(three_pole(f)) for f, _ in sweep(three_pole)]
    phases = loop_margin.unwrapped(sweep(three_pole))
    index = next(i for i, phase in enumerate(phases) if phase < -180)
    assert found["gain_margin_db"] == pytest.approx(-20 * math.log10(reference[index]), abs=0.3)
    assert found["gain_margin_db"] > 0


def test_least_margin_over_every_crossing():
    # a loop that crosses 0 dB three times; the middle crossing has the least margin
    def notched(frequency):
        s = 2j * math.pi * frequency
        bump = (1 + s / (2 * math.pi * 2e4)) ** 2 / (1 + s / (2 * math.pi * 1e5)) ** 2
        return two_pole(frequency, gain=300) * bump

    rows = sweep(notched)
    found = loop_margin.margins(rows)
    margins = []
    phases = loop_margin.unwrapped(rows)
    decibels = [20 * math.log10(abs(g)) for _, g in rows]
    for i in range(len(rows) - 1):
        if (decibels[i] >= 0) != (decibels[i + 1] >= 0):
            margins.append(180 + phases[i])
    assert found["crossings"] == len(margins)
    assert found["pm_deg"] == pytest.approx(min(margins), abs=1)


def test_worst_of_two_crossings_in_both_orders():
    high_margin, low_margin = 80.0, 30.0
    for first, second in ((high_margin, low_margin), (low_margin, high_margin)):
        rows = [
            (1e3, cmath.rect(10, math.radians(first - 180))),
            (1e4, cmath.rect(0.5, math.radians(first - 180))),
            (1e5, cmath.rect(0.5, math.radians(second - 180))),
            (1e6, cmath.rect(2, math.radians(second - 180))),
            (1e7, cmath.rect(0.5, math.radians(second - 180))),
        ]
        found = loop_margin.margins(rows)
        assert found["crossings"] == 3
        assert found["pm_deg"] == pytest.approx(min(first, second), abs=1e-6)


def test_sign_of_the_loop_matters():
    rows = sweep(lambda f: -two_pole(f))
    assert loop_margin.margins(rows)["pm_deg"] != pytest.approx(loop_margin.margins(sweep(two_pole))["pm_deg"], abs=5)


def test_missing_and_garbled_input_fail(tmp_path):
    with pytest.raises(OSError):
        loop_margin.read(tmp_path / "absent.txt")
    (tmp_path / "short.txt").write_text(" 1.0 2.0 1.0\n")
    with pytest.raises(ValueError):
        loop_margin.read(tmp_path / "short.txt")
    (tmp_path / "nan.txt").write_text(" 1.0 nan 1.0 0.0\n 2.0 1.0 2.0 0.0\n")
    with pytest.raises(ValueError):
        loop_margin.read(tmp_path / "nan.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(ValueError):
        loop_margin.read(tmp_path / "empty.txt")


def test_loop_that_never_crosses_fails():
    with pytest.raises(ValueError):
        loop_margin.margins([(1.0, 10 + 0j), (10.0, 5 + 0j)])
    with pytest.raises(ValueError):
        loop_margin.margins([(1.0, 0.5 + 0j), (10.0, 0.1 + 0j)])
