import pathlib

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


def test_newton_statistics_from_log():
    text = (pathlib.Path(__file__).parent / "cases" / "ngspice_rusage.log").read_text()
    found = macro_bench.newton_statistics(text)
    assert found["per_point"] == pytest.approx(5.6)
    assert (found["accepted"], found["rejected"]) == (25000, 6000)


@pytest.mark.parametrize("drop", ["Transient iterations", "Accepted timepoints"])
def test_newton_statistics_missing_line_fails(drop):
    text = (pathlib.Path(__file__).parent / "cases" / "ngspice_rusage.log").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith(drop))
    with pytest.raises(macro_bench.BenchError):
        macro_bench.newton_statistics(text)


def test_newton_statistics_garbled_count_fails():
    with pytest.raises(macro_bench.BenchError):
        macro_bench.newton_statistics("Transient iterations = many\nAccepted timepoints = 10\nRejected timepoints = 0\n")


HIERARCHICAL = """.subckt ikat_column_sense wl0 bl_port vdd vss
x0 wl0 bl blb vdd vss ikat_bitcell
xamp dl dlb sae pre_dl cal t0 t1 t2 t3 out vdd vss ikat_sense_amp
.ends
"""

FLAT = """.subckt ikat_column_sense wl0 bl_port vdd vss
X0 x0_qb wl0 blb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5
X1 vdd xamp_saeb xamp_tail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends
"""

DECK = ".ic v(xmacro.xarray.xslice0.xsense.x0.q)=0 v(xmacro.xarray.xslice2.xsense.bl)=0 v(xmacro.xarray.xslice1.xcol2.x3.q)=0"


def test_probes_kept_on_the_schematic():
    assert macro_bench.flat_probes(DECK, HIERARCHICAL) == DECK


def test_probes_flattened_on_the_extraction():
    deck = macro_bench.flat_probes(DECK, FLAT)
    assert "xslice0.xsense.x0_q)" in deck
    assert "xslice2.xsense.bl)" in deck
    assert "xslice1.xcol2.x3.q)" in deck


def test_probes_without_the_column_fail():
    with pytest.raises(macro_bench.BenchError):
        macro_bench.flat_probes(DECK, ".subckt other a b\n.ends\n")
