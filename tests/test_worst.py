import math

import pytest

from duflna import measure


@pytest.mark.parametrize("values", [[11.2, 12.5], [12.5, 11.2]])
def test_min_bound_takes_the_least(values):
    assert measure.worst(values, "min") == 11.2


@pytest.mark.parametrize("values", [[-9.5, -12.0], [-12.0, -9.5]])
def test_max_bound_takes_the_greatest(values):
    assert measure.worst(values, "max") == -9.5


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [math.inf, 2.0]])
def test_empty_or_nan_fails(values):
    with pytest.raises(measure.MeasureError):
        measure.worst(values, "min")


def test_unknown_bound_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, 2.0], "least")
