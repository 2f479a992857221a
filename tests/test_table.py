import numpy as np
import pytest

from jeqcrit import table
from jeqcrit.table import (OutOfRange, Table2, Table3, interp1, interp2, pchip,
                           pchip_inverse)

TRANSITIONS = [0.01, 0.05, 0.2]
CHARGES = [0.0, 5.0, 20.0, 60.0]
LOADS = [0.001, 0.01, 0.05]


def planar(t, q, c):
    return 1 + 2 * t + 3 * q + 5 * c + 7 * t * c + 0.5 * t * q * c


def planar_table():
    values = [[[planar(t, q, c) for c in LOADS] for q in CHARGES] for t in TRANSITIONS]
    return Table3(TRANSITIONS, CHARGES, LOADS, values)


def soft_table():
    values = np.empty((3, 4, 3))
    for i in range(3):
        for j, q in enumerate(CHARGES):
            for k in range(3):
                values[i, j, k] = (1 + i + 2 * k + 0.1 * i * k) * q * q / (q * q + 100)
    return Table3(TRANSITIONS, CHARGES, LOADS, values)


def test_interp1_off_grid():
    xs, ys = [0.0, 1.0, 3.0], [2.0, 5.0, 4.0]
    assert interp1(0.25, xs, ys) == pytest.approx(2.75)
    assert interp1(2.0, xs, ys) == pytest.approx(4.5)
    assert interp1(3.0, xs, ys) == 4.0


def test_interp2_and_table2_off_grid():
    xs, ys = [1.0, 2.0, 4.0], [10.0, 20.0, 40.0]
    values = [[1.0, 2.0, 4.0], [3.0, 7.0, 8.0], [5.0, 6.0, 9.0]]
    table = Table2(xs, ys, values)

    # first interval, then last interval at u = 0.75, v = 0.25
    assert interp2(1.5, 15.0, xs, ys, values) == pytest.approx(3.25)
    assert interp2(3.5, 25.0, xs, ys, values) == pytest.approx(6.875)
    assert table.value(3.5, 25.0) == pytest.approx(6.875)
    assert table.value(4.0, 40.0) == 9.0


def test_table3_off_grid_all_axes():
    table = planar_table()

    # rows linear in charge make pchip linear, so the blend is exact
    for t, q, c in [(0.1, 40.0, 0.03), (0.02, 2.0, 0.004), (0.2, 60.0, 0.05)]:
        assert table.value(t, q, c) == pytest.approx(planar(t, q, c), rel=1e-12)


def test_table3_bilinear_at_charge_node():
    table = soft_table()
    t, c = 0.1, 0.03
    u = (t - 0.05) / (0.2 - 0.05)
    v = (c - 0.01) / (0.05 - 0.01)
    corners = table.values[1:, 2, 1:]
    expected = ((1 - u) * ((1 - v) * corners[0, 0] + v * corners[0, 1])
                + u * ((1 - v) * corners[1, 0] + v * corners[1, 1]))
    assert table.value(t, 20.0, c) == pytest.approx(expected, rel=1e-14)


def test_table3_value_is_pchip_of_curve():
    table = soft_table()
    for t, q, c in [(0.03, 3.0, 0.002), (0.1, 12.5, 0.03), (0.15, 45.0, 0.04)]:
        assert table.value(t, q, c) == pchip(CHARGES, table.curve(t, c))(q)


def test_table3_charge_round_trip():
    table = soft_table()
    for q in [2.0, 12.5, 45.0]:
        target = table.value(0.1, q, 0.03)
        assert table.charge(0.1, 0.03, target) == pytest.approx(q, rel=1e-12)


@pytest.mark.parametrize("t, q, c", [
    (0.005, 10.0, 0.02), (0.2 * (1 + 1e-6), 10.0, 0.02),
    (0.1, -1.0, 0.02), (0.1, 60.0 * (1 + 1e-6), 0.02),
    (0.1, 10.0, 0.0005), (0.1, 10.0, 0.05 * (1 + 1e-6)),
])
def test_table3_out_of_range(t, q, c):
    with pytest.raises(OutOfRange):
        soft_table().value(t, q, c)


def test_out_of_range_other_lookups():
    xs, ys = [1.0, 2.0, 4.0], [10.0, 20.0, 40.0]
    values = np.arange(9.0).reshape(3, 3)
    with pytest.raises(OutOfRange):
        interp1(4.0 * (1 + 1e-6), xs, ys)
    with pytest.raises(OutOfRange):
        interp1(0.5, xs, ys)
    with pytest.raises(OutOfRange):
        interp2(4.0 * (1 + 1e-6), 15.0, xs, ys, values)
    with pytest.raises(OutOfRange):
        Table2(xs, ys, values).value(1.5, 40.0 * (1 + 1e-6))
    with pytest.raises(OutOfRange):
        pchip(xs, ys)(np.array([1.5, 4.1]))


def test_bound_slack_clamps():
    assert interp1(4.0 * (1 + 1e-12), [1.0, 2.0, 4.0], [3.0, 5.0, 6.0]) == 6.0


def test_pchip_reproduces_nodes():
    xs = [0.0, 0.5, 2.0, 3.0, 7.0]
    ys = [1.0, -2.0, 4.0, 4.5, 0.25]
    f = pchip(xs, ys)
    assert [f(x) for x in xs] == ys
    assert np.array_equal(f(np.array(xs)), ys)


def test_pchip_monotone_no_overshoot():
    xs = np.array([0.0, 1.0, 2.0, 2.5, 4.0, 6.0])
    ys = np.array([0.0, 0.05, 0.1, 5.0, 5.05, 5.1])
    samples = pchip(xs, ys)(np.linspace(0.0, 6.0, 2001))
    assert np.all(np.diff(samples) >= 0)
    assert samples.min() >= 0.0 and samples.max() <= 5.1

    # flat ends stay flat
    step = pchip([0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 1.0, 1.0])(np.linspace(0.0, 3.0, 301))
    assert np.all(np.diff(step) >= 0) and step.min() == 0.0 and step.max() == 1.0


def test_pchip_hand_slopes():
    # h = 1, 2 and secants 1, 0.5 at x = 1 give weights 5, 4 and slope 9/13
    xs, ys = [0.0, 1.0, 3.0, 4.0], [0.0, 1.0, 2.0, 5.0]
    f = pchip(xs, ys)
    step = 1e-6
    assert (f(1 + step) - f(1 - step)) / (2 * step) == pytest.approx(9 / 13, abs=1e-6)

    # end slope ((2 + 2) * 1 - 0.5) / 3 = 7/6
    assert f(0.5) == pytest.approx(0.5 + 0.125 * (7 / 6 - 9 / 13), rel=1e-14)


def test_pchip_inverse_round_trip():
    xs = [0.0, 1.0, 3.0, 4.0, 7.0]
    ys = [0.0, 0.2, 1.5, 1.6, 5.0]
    f = pchip(xs, ys)
    for x in [0.4, 2.2, 6.1]:
        assert pchip_inverse(xs, ys, f(x)) == pytest.approx(x, rel=1e-12)
    assert pchip_inverse(xs, ys, 0.0) == 0.0
    assert pchip_inverse(xs, ys, 5.0) == 7.0


def test_pchip_inverse_flat_run_takes_first():
    assert pchip_inverse([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.0, 2.0], 1.0) == 1.0


def test_pchip_inverse_rejects():
    xs = [0.0, 1.0, 2.0]
    with pytest.raises(ValueError):
        pchip_inverse(xs, [0.0, 2.0, 1.0], 0.5)
    with pytest.raises(OutOfRange):
        pchip_inverse(xs, [0.0, 1.0, 2.0], -0.01)
    with pytest.raises(OutOfRange):
        pchip_inverse(xs, [0.0, 1.0, 2.0], 2.01)


def garbled_tables():
    good = np.ones((3, 4, 3))
    nan_values = good.copy()
    nan_values[1, 2, 0] = np.nan
    return [
        (TRANSITIONS, CHARGES, LOADS, nan_values),
        (TRANSITIONS, CHARGES, LOADS, np.ones((3, 3, 4))),
        (TRANSITIONS, CHARGES, LOADS, np.ones((3, 4))),
        ([0.01, 0.05, 0.05], CHARGES, LOADS, good),
        (TRANSITIONS, [0.0, 20.0, 5.0, 60.0], LOADS, good),
        (TRANSITIONS, CHARGES, [0.001, np.nan, 0.05], good),
        ([], CHARGES, LOADS, np.ones((0, 4, 3))),
    ]


@pytest.mark.parametrize("case", garbled_tables())
def test_table3_garbled(case):
    with pytest.raises(ValueError):
        Table3(*case)


def test_garbled_lookups():
    with pytest.raises(ValueError):
        interp1(0.5, [0.0, 1.0, 2.0], [1.0, 2.0])
    with pytest.raises(ValueError):
        interp1(0.5, [0.0, 1.0], [1.0, np.nan])
    with pytest.raises(ValueError):
        interp1(0.5, [1.0, 0.0], [1.0, 2.0])
    with pytest.raises(ValueError):
        interp2(0.5, 0.5, [0.0, 1.0], [0.0, 1.0], [[1.0, 2.0]])
    with pytest.raises(ValueError):
        Table2([0.0, 1.0], [0.0, 1.0], [[1.0, 2.0], [3.0, np.nan]])
    with pytest.raises(ValueError):
        pchip([], [])


def sliced_table():
    # two slices of their own axes; every corner value differs
    light = table.Slice(0.001, [0.0, 0.5, 1.0], [0.0, 1.0, 4.0],
                        [[0.0, 0.010, 0.030], [0.0, 0.013, 0.037], [0.0, 0.017, 0.045]])
    heavy = table.Slice(0.003, [0.0, 1.0], [0.0, 2.0, 4.0],
                        [[0.0, 0.008, 0.021], [0.0, 0.011, 0.029]])
    return table.SlicedTable([heavy, light])


def test_sliced_value_at_a_node_of_a_slice():
    model = sliced_table()

    assert model.value(0.5, 1.0, 0.001) == pytest.approx(0.013)
    assert model.value(1.0, 2.0, 0.003) == pytest.approx(0.011)


def test_sliced_value_inside_a_slice_is_linear_in_ratio():
    # in the last ratio interval of the light slice at a charge node: 0.013 + 0.5 * (0.017 - 0.013)
    assert sliced_table().value(0.75, 1.0, 0.001) == pytest.approx(0.015)


def test_sliced_value_between_slices_by_hand():
    # at load 0.0025 (three quarters of the way) and ratio 1, charge 4 is a node of both
    # slices: 0.25 * 0.045 + 0.75 * 0.029
    assert sliced_table().value(1.0, 4.0, 0.0025) == pytest.approx(0.25 * 0.045 + 0.75 * 0.029)


def test_sliced_value_off_the_grid_in_every_axis_and_in_the_last_interval():
    model = sliced_table()
    ratio, charge, load = 0.8, 3.1, 0.0027
    charges, curve = model.curve(ratio, load)
    light = table.pchip([0.0, 1.0, 4.0], [0.0, 0.4 * 0.013 + 0.6 * 0.017, 0.4 * 0.037 + 0.6 * 0.045])
    heavy = table.pchip([0.0, 2.0, 4.0], [0.0, 0.2 * 0.008 + 0.8 * 0.011, 0.2 * 0.021 + 0.8 * 0.029])
    share = (load - 0.001) / 0.002

    assert list(charges) == [0.0, 1.0, 2.0, 4.0]
    assert curve == pytest.approx([(1 - share) * light(q) + share * heavy(q) for q in charges])
    assert model.value(ratio, charge, load) == pytest.approx(table.pchip(charges, curve)(charge))
    assert model.charge(ratio, load, model.value(ratio, charge, load)) == pytest.approx(charge)


@pytest.mark.parametrize("ratio, charge, load", [(1.2, 1.0, 0.002), (0.5, 4.5, 0.002), (0.5, 1.0, 0.0005),
                                                 (0.5, 1.0, 0.0031), (-0.1, 1.0, 0.002)])
def test_sliced_query_beyond_the_table_is_out_of_range(ratio, charge, load):
    with pytest.raises(table.OutOfRange):
        sliced_table().value(ratio, charge, load)


def test_sliced_target_beyond_the_curve_is_out_of_range():
    with pytest.raises(table.OutOfRange):
        sliced_table().charge(0.5, 0.002, 0.2)


def test_two_slices_at_one_load_fail():
    one = table.Slice(0.001, [0.0, 1.0], [0.0, 1.0], [[0.0, 0.01], [0.0, 0.02]])
    with pytest.raises(ValueError, match="same load"):
        table.SlicedTable([one, one])


def test_slice_with_values_of_the_wrong_shape_fails():
    with pytest.raises(ValueError, match="shape"):
        table.Slice(0.001, [0.0, 1.0], [0.0, 1.0, 2.0], [[0.0, 0.01], [0.0, 0.02]])
