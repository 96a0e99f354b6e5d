import pytest

from sar10 import cores


@pytest.mark.parametrize("count, wanted, width", [(1, 4, 1), (2, 4, 1), (3, 4, 1), (4, 4, 2),
                                                   (8, 4, 4), (16, 4, 4), (8, 2, 2)])
def test_half_the_cores_at_least_one_at_most_wanted(monkeypatch, count, wanted, width):
    monkeypatch.setattr(cores.os, "sched_getaffinity", lambda pid: set(range(count)))
    assert cores.side_by_side(wanted) == width
