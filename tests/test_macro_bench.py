import pytest

from ikat import macro_bench

SPACING = 20.0 / 7.0


def nearest(centre, event):
    """Distance from event to the closest edge of the set centre + k * SPACING."""
    k = round((event - centre) / SPACING)
    return abs(event - centre - k * SPACING)


@pytest.mark.parametrize("sae", [0.9, 2.1, 0.55])
def test_edge_lands_on_sae_and_sample(sae):
    centre = macro_bench.ripple_delay_ns(sae) + 0.5 - 10.0
    assert nearest(centre, sae) <= 0.5
    assert nearest(centre, 10.0) <= 0.5


def test_known_delay_at_typical():
    assert macro_bench.ripple_delay_ns(0.9) == pytest.approx(10.664, abs=0.002)


def test_sae_served_alone_when_spacing_forbids_both():
    sae = 10.0 - 1.4 - 2 * SPACING
    centre = macro_bench.ripple_delay_ns(sae) + 0.5 - 10.0
    assert centre == pytest.approx(sae)
    assert nearest(centre, 10.0) > 0.5


def test_compose_inlines_root_and_overrides(tmp_path):
    deck = macro_bench.compose("/h.spice", "/n.spice", {"ripple_mv": "150"})
    lines = deck.splitlines()
    assert lines[1] == ".include /h.spice" and lines[2] == ".include /n.spice"
    assert "$ROOT" not in deck
    assert deck.rstrip().endswith(".param ripple_mv=150\n.end".rstrip())
