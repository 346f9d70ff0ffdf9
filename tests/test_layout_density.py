# ==============================================================================
# test_layout_density.py  DC current rule of the drawn cells' wiring
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import density  # noqa: E402

CASES = ROOT / "tests" / "cases"


@pytest.fixture
def limits():
    return density.read_limits(CASES / "density.lef")


# ------------------------------------------------------------------ reading

def test_layers_and_their_lines(limits):
    assert set(limits) == {"Metal1", "Via1", "Metal2"}
    assert limits["Metal2"][:2] == ("ROUTING", 2.0)
    assert limits["Via1"][:2] == ("CUT", 0.4)
    assert limits["Via1"][2].startswith("density.lef:16:")


def test_missing_lef_fails(tmp_path):
    with pytest.raises(density.DensityError):
        density.read_limits(tmp_path / "nothing.lef")


def test_lef_without_densities_fails(tmp_path):
    path = tmp_path / "bare.lef"
    path.write_text("LAYER Metal2\n  TYPE ROUTING ;\nEND Metal2\n")
    with pytest.raises(density.DensityError):
        density.read_limits(path)


def test_garbled_density_fails():
    with pytest.raises(density.DensityError):
        density.read_limits(CASES / "density_garbled.lef")


def test_kit_lef_gives_the_known_limits():
    limits = density.read_limits(density.kit_lef())
    assert [limits[layer][:2] for layer in ("Metal1", "Metal2", "Metal3", "Metal4")] == \
        [("ROUTING", 1.0), ("ROUTING", 2.0), ("ROUTING", 2.0), ("ROUTING", 2.0)]
    assert [limits[layer][:2] for layer in ("Via1", "Via2", "Via3")] == [("CUT", 0.4)] * 3


# ------------------------------------------------------------------ arithmetic

def test_wire_ratio_known_answer(limits):
    assert density.ratio(limits, "Metal2", 0.4, width=0.2) == pytest.approx(1.0)
    assert density.ratio(limits, "Metal2", 0.3, width=0.3) == pytest.approx(0.5)
    assert density.ratio(limits, "Metal1", 0.4, width=0.2) == pytest.approx(2.0)


def test_doubled_current_doubles_the_ratio(limits):
    single = density.ratio(limits, "Metal2", 0.25, width=0.2)
    assert density.ratio(limits, "Metal2", 0.5, width=0.2) == pytest.approx(2 * single)


def test_via_limit_scales_with_its_cuts(limits):
    assert density.limit(limits, "Via1", cuts=1) == pytest.approx(0.4)
    assert density.limit(limits, "Via1", cuts=3) == pytest.approx(1.2)
    assert density.ratio(limits, "Via1", 0.6, cuts=1) == pytest.approx(1.5)
    assert density.ratio(limits, "Via1", 0.6, cuts=2) == pytest.approx(0.75)


def test_sizes_for_a_current(limits):
    assert density.width_for(limits, "Metal2", 0.6, 0.2) == pytest.approx(0.3)
    assert density.width_for(limits, "Metal2", 0.4, 0.2) == pytest.approx(0.2)
    assert density.width_for(limits, "Metal2", 0.1, 0.2) == pytest.approx(0.2)
    assert density.cuts_for(limits, "Via1", 0.4) == 1
    assert density.cuts_for(limits, "Via1", 0.41) == 2
    assert density.cuts_for(limits, "Via1", 0.0) == 1


@pytest.mark.parametrize("layer", ["Metal9", "Poly", "nokit"])
def test_layer_without_a_limit_fails(limits, layer):
    with pytest.raises(density.DensityError):
        density.ratio(limits, layer, 0.1, width=0.2)


def test_wire_without_width_and_via_without_cuts_fail(limits):
    for layer, size in (("Metal2", {}), ("Metal2", {"cuts": 1}), ("Via1", {}), ("Via1", {"width": 0.2}),
                        ("Via1", {"cuts": 0}), ("Via1", {"cuts": 1.5}), ("Metal2", {"width": 0.0})):
        with pytest.raises(density.DensityError):
            density.ratio(limits, layer, 0.1, **size)


def test_negative_or_missing_current_fails(limits):
    for current in (-0.1, float("nan")):
        with pytest.raises(density.DensityError):
            density.ratio(limits, "Metal2", current, width=0.2)


# ------------------------------------------------------------------ worst

def test_worst_in_either_order(limits):
    narrow = ("Metal2", 0.4, 0.2, None, "narrow wire")
    single = ("Via1", 0.6, None, 1, "single cut")
    for items in ([narrow, single], [single, narrow]):
        ratio, layer, *_, name = density.worst(limits, items)
        assert (ratio, layer, name) == (pytest.approx(1.5), "Via1", "single cut")


def test_worst_of_nothing_fails(limits):
    with pytest.raises(density.DensityError):
        density.worst(limits, [])


# ------------------------------------------------------------------ finger stripes

def test_stripe_share_known_answer():
    assert density.stripe_share(4.0, [1.0, 0.05, 0.22]) == pytest.approx(0.25)
    assert density.stripe_share(2.0, [0.05, 1.0]) == pytest.approx(0.5)


def test_stripe_share_takes_the_longest_run_in_either_order():
    assert density.stripe_share(4.2, [0.55, 0.05]) == density.stripe_share(4.2, [0.05, 0.55])
    assert density.stripe_share(4.2, [0.05, 0.55]) == pytest.approx(0.55 / 4.2)


def test_uncut_stripe_carries_its_whole_current(limits):
    share = density.stripe_share(4.2, [4.2])
    assert density.ratio(limits, "Metal1", 0.6 * share, width=0.16) == pytest.approx(3.75)


@pytest.mark.parametrize("finger, runs", [(0.0, [0.1]), (-1.0, [0.1]), (2.0, []), (2.0, [-0.1, 0.5]),
                                          (2.0, [2.5]), (float("nan"), [0.1])])
def test_runs_that_do_not_fit_fail(finger, runs):
    with pytest.raises(density.DensityError):
        density.stripe_share(finger, runs)
