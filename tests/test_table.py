import numpy as np
import pytest

from jeqcrit import table
from jeqcrit.table import OutOfRange, Table2, pchip, pchip_inverse


def test_table2_off_grid():
    xs, ys = [1.0, 2.0, 4.0], [10.0, 20.0, 40.0]
    values = [[1.0, 2.0, 4.0], [3.0, 7.0, 8.0], [5.0, 6.0, 9.0]]
    table = Table2(xs, ys, values)

    # first interval, then last interval at u = 0.75, v = 0.25
    assert table.value(1.5, 15.0) == pytest.approx(3.25)
    assert table.value(3.5, 25.0) == pytest.approx(6.875)
    assert table.value(4.0, 40.0) == 9.0


def test_out_of_range_other_lookups():
    xs, ys = [1.0, 2.0, 4.0], [10.0, 20.0, 40.0]
    values = np.arange(9.0).reshape(3, 3)
    with pytest.raises(OutOfRange):
        Table2(xs, ys, values).value(4.0 * (1 + 1e-6), 15.0)
    with pytest.raises(OutOfRange):
        Table2(xs, ys, values).value(0.5, 15.0)
    with pytest.raises(OutOfRange):
        Table2(xs, ys, values).value(1.5, 40.0 * (1 + 1e-6))
    with pytest.raises(OutOfRange):
        pchip(xs, ys)(np.array([1.5, 4.1]))


def test_bound_slack_clamps():
    assert pchip([1.0, 2.0, 4.0], [3.0, 5.0, 6.0])(4.0 * (1 + 1e-12)) == 6.0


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


def test_pchip_inverse_takes_the_first_crossing_of_a_curve_that_dips():
    xs, ys = [0.0, 1.0, 2.0], [0.0, 2.0, 1.0]
    curve = pchip(xs, ys)

    # 1.5 is reached once on the way up and once on the way down
    found = pchip_inverse(xs, ys, 1.5)
    assert 0.0 < found < 1.0 and curve(found) == pytest.approx(1.5)
    assert pchip_inverse(xs, ys, 2.0) == 1.0
    with pytest.raises(OutOfRange):
        pchip_inverse(xs, ys, 2.01)


def test_pchip_inverse_rejects():
    xs = [0.0, 1.0, 2.0]
    with pytest.raises(ValueError):
        pchip_inverse(xs, [0.0, 1.0, 2.0], float("nan"))
    with pytest.raises(OutOfRange):
        pchip_inverse(xs, [0.0, 1.0, 2.0], -0.01)
    with pytest.raises(OutOfRange):
        pchip_inverse(xs, [0.0, 1.0, 2.0], 2.01)


def test_garbled_lookups():
    with pytest.raises(ValueError):
        pchip([0.0, 1.0, 2.0], [1.0, 2.0])
    with pytest.raises(ValueError):
        pchip([0.0, 1.0], [1.0, np.nan])
    with pytest.raises(ValueError):
        pchip([1.0, 0.0], [1.0, 2.0])
    with pytest.raises(ValueError):
        Table2([0.0, 1.0], [0.0, 1.0], [[1.0, 2.0]])
    with pytest.raises(ValueError):
        Table2([0.0, 1.0], [0.0, 1.0], [[1.0, 2.0], [3.0, np.nan]])
    with pytest.raises(ValueError):
        pchip([], [])


SPAN = (0.01, 1.5)


def sliced_table():
    # two slices of their own charge lines, each line over its own
    # transitions; every corner value differs, and the heavy slice's 2 fC
    # line is one node that holds across the range
    light = table.Slice(0.001, [table.Line(0.0, [0.01], [0.0]),
                                table.Line(1.0, [0.01, 0.1, 1.5], [0.010, 0.012, 0.019]),
                                table.Line(4.0, [0.01, 0.05, 0.3, 1.5], [0.030, 0.031, 0.036, 0.047])], SPAN)
    heavy = table.Slice(0.003, [table.Line(0.0, [0.01], [0.0]), table.Line(2.0, [0.01], [0.008]),
                                table.Line(4.0, [0.01, 1.5], [0.021, 0.029])], SPAN)
    return table.SlicedTable([heavy, light])


def log_cubic(nodes, values):
    curve = pchip(np.log(nodes), values)
    return lambda t: curve(np.log(t))


def test_sliced_value_at_a_node_of_a_line():
    model = sliced_table()

    assert model.value(0.1, 1.0, 0.001) == pytest.approx(0.012)
    assert model.value(1.5, 4.0, 0.003) == pytest.approx(0.029)


def test_line_of_one_node_holds_across_the_range():
    model = sliced_table()

    assert model.value(0.01, 2.0, 0.003) == model.value(0.7, 2.0, 0.003) == model.value(1.5, 2.0, 0.003) == 0.008


def test_two_node_line_is_linear_in_the_log_of_transition_by_hand():
    # halfway in log between 0.01 and 1.5 ns: (0.021 + 0.029) / 2
    assert sliced_table().value(np.sqrt(0.01 * 1.5), 4.0, 0.003) == pytest.approx(0.025)


def test_line_is_the_monotone_cubic_in_log_transition():
    line = table.Line(4.0, [0.01, 0.05, 0.3, 1.5], [0.030, 0.031, 0.036, 0.047])

    for t in (0.013, 0.2, 0.9):
        assert line.value(t) == pytest.approx(log_cubic([0.01, 0.05, 0.3, 1.5], [0.030, 0.031, 0.036, 0.047])(t))
    # not linear in transition: 0.9 ns lies 0.5 of the way from 0.3 to 1.5 ns
    assert line.value(0.9) != pytest.approx(0.0415, rel=1e-3)


def test_sliced_value_between_slices_by_hand():
    # at load 0.0025 (three quarters of the way) and 1.5 ns, charge 4 is a
    # node of both slices: 0.25 * 0.047 + 0.75 * 0.029
    assert sliced_table().value(1.5, 4.0, 0.0025) == pytest.approx(0.25 * 0.047 + 0.75 * 0.029)


def test_sliced_value_off_the_grid_in_every_axis_and_in_the_last_interval():
    model = sliced_table()
    t, charge, load = 0.8, 3.1, 0.0027
    found = model.curve(t, load)
    charges, curve = found.axis, found.data
    light = pchip([0.0, 1.0, 4.0], [0.0, log_cubic([0.01, 0.1, 1.5], [0.010, 0.012, 0.019])(t),
                                     log_cubic([0.01, 0.05, 0.3, 1.5], [0.030, 0.031, 0.036, 0.047])(t)])
    heavy = pchip([0.0, 2.0, 4.0], [0.0, 0.008, log_cubic([0.01, 1.5], [0.021, 0.029])(t)])
    share = (load - 0.001) / 0.002

    assert list(charges) == [0.0, 1.0, 2.0, 4.0]
    assert curve == pytest.approx([(1 - share) * light(q) + share * heavy(q) for q in charges])
    assert model.value(t, charge, load) == pytest.approx(pchip(charges, curve)(charge))
    assert model.charge(t, load, model.value(t, charge, load)) == pytest.approx(charge)


def test_sliced_value_off_the_grid_in_the_first_intervals():
    model = sliced_table()
    t, charge, load = 0.02, 0.4, 0.0012
    light = pchip([0.0, 1.0, 4.0], [0.0, log_cubic([0.01, 0.1, 1.5], [0.010, 0.012, 0.019])(t),
                                     log_cubic([0.01, 0.05, 0.3, 1.5], [0.030, 0.031, 0.036, 0.047])(t)])
    heavy = pchip([0.0, 2.0, 4.0], [0.0, 0.008, log_cubic([0.01, 1.5], [0.021, 0.029])(t)])
    charges = [0.0, 1.0, 2.0, 4.0]
    curve = [0.9 * light(q) + 0.1 * heavy(q) for q in charges]

    assert model.value(t, charge, load) == pytest.approx(pchip(charges, curve)(charge))


@pytest.mark.parametrize("t, charge, load", [(1.6, 1.0, 0.002), (0.009, 1.0, 0.002), (0.5, 4.5, 0.002),
                                             (0.5, -0.1, 0.002), (0.5, 1.0, 0.0005), (0.5, 1.0, 0.0031)])
def test_sliced_query_beyond_the_table_is_out_of_range(t, charge, load):
    with pytest.raises(table.OutOfRange):
        sliced_table().value(t, charge, load)


def test_sliced_target_beyond_the_curve_is_out_of_range():
    with pytest.raises(table.OutOfRange):
        sliced_table().charge(0.5, 0.002, 0.2)


def test_nan_transition_fails():
    with pytest.raises(ValueError):
        sliced_table().value(float("nan"), 1.0, 0.002)


def test_two_slices_at_one_load_fail():
    one = table.Slice(0.001, [table.Line(0.0, [0.01], [0.0])], SPAN)
    with pytest.raises(ValueError, match="same load"):
        table.SlicedTable([one, one])


@pytest.mark.parametrize("lines, match", [
    ([table.Line(0.0, [0.01], [0.0]), table.Line(1.0, [0.01, 1.2], [0.01, 0.02])], "not over the transition range"),
    ([table.Line(0.0, [0.01], [0.0]), table.Line(1.0, [0.02, 1.5], [0.01, 0.02])], "not over the transition range"),
    ([table.Line(0.0, [1.6], [0.0])], "outside the transition range"),
    ([table.Line(1.0, [0.01], [0.0]), table.Line(1.0, [0.01], [0.0])], "not strictly increasing"),
    ([], "no charge line"),
])
def test_garbled_slice_fails(lines, match):
    with pytest.raises(ValueError, match=match):
        table.Slice(0.001, lines, SPAN)


@pytest.mark.parametrize("transitions, values", [([0.01, 0.005], [0.0, 1.0]), ([0.01, 1.5], [0.0, np.nan]),
                                                 ([0.0, 1.5], [0.0, 1.0]), ([0.01, 1.5], [0.0]), ([], [])])
def test_garbled_line_fails(transitions, values):
    with pytest.raises(ValueError):
        table.Line(1.0, transitions, values)


def test_slices_over_different_transition_ranges_fail():
    one = table.Slice(0.001, [table.Line(0.0, [0.01], [0.0])], SPAN)
    other = table.Slice(0.002, [table.Line(0.0, [0.01], [0.0])], (0.01, 1.0))
    with pytest.raises(ValueError, match="different transition ranges"):
        table.SlicedTable([one, other])


@pytest.mark.parametrize("share, inside", [(0.99e-4, True), (1.01e-4, False)])
def test_a_load_just_below_the_first_reads_as_it_only_within_its_share(share, inside):
    model = sliced_table()
    window = Table2([0.01, 1.5], [0.001, 0.003], [[0.05, 0.09], [0.07, 0.12]])
    load = 0.001 * (1 - share)

    if inside:
        assert model.value(0.1, 1.0, load) == model.value(0.1, 1.0, 0.001)
        assert window.value(0.01, load) == 0.05
    else:
        with pytest.raises(OutOfRange, match=r"the net's load 0.9998\d* fF is below the table's first load 1 fF"):
            model.value(0.1, 1.0, load)
        with pytest.raises(OutOfRange, match="below the table's first load 1 fF"):
            window.value(0.01, load)


def test_the_list_paths_of_a_curve_equal_its_array_paths():
    xs = [0.0, 0.5, 1.0, 2.0, 8.0, 32.0]
    ys = [0.0, 0.002, 0.0051, 0.0148, 0.088, 0.21]
    curve = table.Curve(xs, ys)
    points = sorted([0.0, 0.1, 0.5, 0.77, 1.0, 1.9, 5.0, 8.0, 31.9, 32.0])
    assert curve.values_at(points) == [float(v) for v in curve.value(np.array(points))]
    assert curve.top() == 0.21
    # the inverse lands on a node exactly, and off the nodes on the curve
    assert curve.inverse(0.0148) == 2.0
    assert curve.value(curve.inverse(0.05)) == pytest.approx(0.05, rel=1e-12)


def test_a_blend_of_two_slices_is_the_same_on_lists_as_on_arrays():
    lines = {load: [table.Line(q, [0.01, 0.1, 1.5], [scale * q * f for f in (1.0, 1.1, 1.3)])
                    for q in charges]
             for load, scale, charges in ((0.003, 0.01, (0.0, 1.0, 4.0, 16.0)),
                                          (0.01, 0.006, (0.0, 2.0, 8.0, 16.0)))}
    model = table.SlicedTable([table.Slice(load, found, (0.01, 1.5)) for load, found in lines.items()])
    curve = model.curve(0.3, 0.006)
    fraction = (0.006 - 0.003) / (0.01 - 0.003)
    charges = [0.0, 1.0, 2.0, 4.0, 8.0, 16.0]
    low = model.slices[0].curve(0.3).value(np.array(charges))
    high = model.slices[1].curve(0.3).value(np.array(charges))
    assert list(curve.axis) == charges
    assert list(curve.data) == list((1 - fraction) * low + fraction * high)


def test_a_blend_never_extrapolates_a_slice_past_its_last_charge():
    # the heavier slice's lines end at 8 fC, so a blend needing 16 fC there is out of range
    lines = {0.003: [table.Line(q, [0.01, 1.5], [0.01 * q, 0.012 * q]) for q in (0.0, 4.0, 16.0)],
             0.01: [table.Line(q, [0.01, 1.5], [0.006 * q, 0.007 * q]) for q in (0.0, 2.0, 8.0)]}
    model = table.SlicedTable([table.Slice(load, found, (0.01, 1.5)) for load, found in lines.items()])
    with pytest.raises(OutOfRange, match="16.0 outside"):
        model.curve(0.3, 0.006)
    with pytest.raises(OutOfRange):
        table.Curve([0.0, 1.0], [0.0, 1.0]).values_at([0.5, 1.01])
