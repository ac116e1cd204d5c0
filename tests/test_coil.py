import pytest

from duflna import coil


def test_wheeler_by_hand():
    # 200 um outside, five 10 um turns at 2 um: inner 84 um, average 142 um, fill 0.4085
    inductance = coil.wheeler_inductance(200e-6, 5, 10e-6, 2e-6)
    assert inductance == pytest.approx(4.9165e-9, rel=1e-4)


def test_outer_diameter_inverts_wheeler():
    outer = coil.outer_diameter(7.6e-9, 6, 10e-6, 2e-6)
    assert coil.wheeler_inductance(outer, 6, 10e-6, 2e-6) == pytest.approx(7.6e-9, rel=1e-9)
    assert coil.inner_diameter(outer, 6, 10e-6, 2e-6) > 0


def test_keep_out_adds_clearance_on_both_sides():
    outer = coil.outer_diameter(4.6e-9, 5, 10e-6, 2e-6)
    assert coil.keep_out(4.6e-9, 5) == pytest.approx(outer + 40e-6)


def test_more_turns_give_a_smaller_coil():
    assert coil.outer_diameter(7.6e-9, 7, 10e-6, 2e-6) < coil.outer_diameter(7.6e-9, 5, 10e-6, 2e-6)
