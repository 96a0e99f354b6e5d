import re

from sar10 import clock


def points():
    body = clock.PATH.read_text().split("pwl(", 1)[1].rsplit(")", 1)[0]
    values = body.replace("+", " ").split()
    times = [float(value[:-1]) for value in values[0::2][1:]]
    return [0.0] + times, values[1::2]


def test_the_committed_clock_is_what_the_generator_writes():
    assert clock.PATH.read_text() == clock.text()


def test_every_edge_is_a_point_of_the_wave():
    times, levels = points()
    assert len(times) == len(levels) == 1 + 4 * clock.LENGTH_NS // clock.PERIOD_NS
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    for period in range(clock.LENGTH_NS // clock.PERIOD_NS):
        start = period * clock.PERIOD_NS
        assert times[1 + 4 * period: 5 + 4 * period] == [start + 1, start + 62.5, start + 63.5, start + 125]
        assert levels[1 + 4 * period: 5 + 4 * period] == ["{vdd}", "{vdd}", "0", "0"]


def test_the_clock_outlasts_the_longest_fixed_bench():
    benches = clock.PATH.parent
    stops = [re.search(r"^\.tran 5n (\d+(?:\.\d+)?)u", (benches / f"{name}.sp").read_text(), re.MULTILINE)
             for name in ("adc_sine",)]
    assert all(stop and float(stop.group(1)) * 1000 < clock.LENGTH_NS for stop in stops)
