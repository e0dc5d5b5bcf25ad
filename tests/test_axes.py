import pytest

from agate_ladder.timing import axes


@pytest.mark.parametrize("value, end", [(1.234, 1.3), (1.2, 1.2), (1.2000001, 1.3), (0.0917, 0.092), (13.4, 14.0),
                                        (9.99, 10.0)])
def test_round_up_reaches_the_value(value, end):
    assert axes.round_up(value) == pytest.approx(end)
    assert axes.round_up(value) >= value * (1 - 1e-9)


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan"), float("inf")])
def test_round_up_refuses_bad_values(value):
    with pytest.raises(ValueError):
        axes.round_up(value)


def test_axis_ends_need_a_study_at_the_corner():
    with pytest.raises(ValueError, match="ss"):
        axes.axis_ends([], "ss", None, {}, "unused")
