import math

import pytest

from yancap.analysis.sizing import STEP, SWEEP_UM, SizingError, crossings, steps_from_crossing

WIDTHS = [100.0, 130.0, 169.0, 219.7]


def test_sweep_is_eight_or_more_equal_log_steps():
    assert len(SWEEP_UM) >= 8
    ratios = [b / a for a, b in zip(SWEEP_UM, SWEEP_UM[1:])]
    assert max(ratios) == pytest.approx(min(ratios), rel=1e-3)


def test_crossing_exactly_between_two_points():
    # ON falls and OFF rises by 2 dB a step, equal halfway between 130 and 169 um
    on = [-60.0, -62.0, -64.0, -66.0]
    off = [-66.0, -64.0, -62.0, -60.0]
    (width,) = crossings(WIDTHS, on, off)
    assert width == pytest.approx(math.sqrt(130.0 * 169.0), rel=1e-9)
    steps, _ = steps_from_crossing(130.0, WIDTHS, on, off)
    assert steps == pytest.approx(0.5, abs=1e-9)


def test_chosen_width_two_steps_away():
    on = [-60.0, -62.0, -64.0, -66.0]
    off = [-66.0, -64.0, -62.0, -60.0]
    steps, _ = steps_from_crossing(219.7 * STEP, WIDTHS, on, off)
    assert steps == pytest.approx(2.5, abs=1e-3)


def test_no_crossing_fails_and_picks_no_end():
    on = [-50.0, -51.0, -52.0, -53.0]
    off = [-70.0, -69.0, -68.0, -67.0]
    with pytest.raises(SizingError, match="do not cross"):
        steps_from_crossing(100.0, WIDTHS, on, off)


def test_two_crossings_give_the_nearest():
    on = [-60.0, -70.0, -70.0, -60.0]
    off = [-65.0, -65.0, -65.0, -65.0]
    found = crossings(WIDTHS, on, off)
    assert len(found) == 2
    near_first, _ = steps_from_crossing(WIDTHS[0], WIDTHS, on, off)
    near_last, _ = steps_from_crossing(WIDTHS[-1], WIDTHS, on, off)
    assert near_first == pytest.approx(0.5, abs=1e-9)
    assert near_last == pytest.approx(0.5, abs=1e-9)


def test_equal_at_a_sweep_point_counts_once():
    on = [-60.0, -65.0, -70.0, -75.0]
    off = [-70.0, -65.0, -60.0, -55.0]
    assert crossings(WIDTHS, on, off) == [130.0]


def test_sense_of_the_difference_does_not_matter():
    on = [-60.0, -62.0, -64.0, -66.0]
    off = [-67.0, -65.0, -63.0, -61.0]
    assert crossings(WIDTHS, on, off) == pytest.approx(crossings(WIDTHS, off, on))


@pytest.mark.parametrize("widths, on, off", [
    pytest.param(WIDTHS, [-60.0, None, -64.0, -66.0], [-67.0, -65.0, -63.0, -61.0], id="missing figure"),
    pytest.param(WIDTHS, [-60.0, math.nan, -64.0, -66.0], [-67.0, -65.0, -63.0, -61.0], id="nan figure"),
    pytest.param(WIDTHS[:3], [-60.0, -62.0, -64.0, -66.0], [-67.0, -65.0, -63.0, -61.0], id="lengths differ"),
    pytest.param([130.0, 100.0, 169.0, 219.7], [-60.0, -62.0, -64.0, -66.0], [-67.0, -65.0, -63.0, -61.0],
                 id="widths not rising"),
    pytest.param([100.0], [-60.0], [-67.0], id="one width"),
])
def test_garbled_sweep_fails(widths, on, off):
    with pytest.raises(SizingError):
        crossings(widths, on, off)


def test_chosen_width_missing_fails():
    with pytest.raises(SizingError):
        steps_from_crossing(None, WIDTHS, [-60.0, -62.0, -64.0, -66.0], [-67.0, -65.0, -63.0, -61.0])
