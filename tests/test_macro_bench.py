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


# sae from the timing run

def test_sae_delay_of_the_recorded_timing_log():
    text = (pathlib.Path(__file__).parent / "cases" / "model_timing_ss.log").read_text()
    assert macro_bench.sae_delay(text) == pytest.approx(1.1419, abs=5e-4)


@pytest.mark.parametrize("text", ["", "t_wl_ns = 0.62\n", "t_sae_ns = \n", "t_sae_ns = 1.2.3\n",
                                  "t_sae_ns = 1.2\nt_sae_ns = 1.3\n", "t_sae_ns = -1.196\n", "t_sae_ns = 0\n",
                                  "t_sae_ns = 11.96\n"])
def test_sae_delay_missing_garbled_or_outside_the_high_phase_fails(text):
    with pytest.raises(macro_bench.BenchError):
        macro_bench.sae_delay(text)


def test_sample_served_with_sae_at_the_slow_corner():
    # (10 - 1.196) mod 20/7 = 0.2325 ns, within the 1 ns of an edge
    assert macro_bench.sample_offset_ns(1.196) == pytest.approx(0.1163, abs=1e-3)
    assert macro_bench.ripple_delay_ns(1.196) == pytest.approx(10.812, abs=2e-3)


def test_sample_not_served_where_the_spacing_forbids():
    assert macro_bench.sample_offset_ns(10.0 - 1.4 - 2 * SPACING) is None


# ripple guard

def hit_counts(sae, sample):
    return {"ripple_edges": 40, "ripple_sae_hits": sae, "ripple_write_hits": 1, "ripple_sample_hits": sample}


@pytest.mark.parametrize("counts, serves, expected", [
    ((4, 3), True, []),
    ((4, 0), False, []),
    ((0, 3), True, ["no ripple edge reached a sense enable"]),
    ((4, 0), True, ["no ripple edge reached a calibration sample"]),
    ((0, 0), True, ["no ripple edge reached a sense enable", "no ripple edge reached a calibration sample"]),
])
def test_ripple_misses(counts, serves, expected):
    assert macro_bench.ripple_misses(hit_counts(*counts), serves) == expected


@pytest.mark.parametrize("figures", [{"ripple_sae_hits": 3}, {"ripple_sample_hits": 3},
                                     {"ripple_sae_hits": "many", "ripple_sample_hits": 3}])
def test_ripple_misses_without_a_count_fails(figures):
    with pytest.raises(macro_bench.BenchError):
        macro_bench.ripple_misses(figures, True)


@pytest.fixture
def bench_run(tmp_path, monkeypatch):
    """main() around stand-ins for the two simulations and the judge; returns the deck's parameters and the
    figures the judge will give."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(HIERARCHICAL)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    monkeypatch.setenv("SIGNOFF_RIPPLE_MV", "150")
    monkeypatch.delenv("SIGNOFF_RIPPLE_SHIFT_NS", raising=False)
    seen = {"figures": {"errors": 0, **hit_counts(4, 3)}}

    def compose(header, netlist_path, params):
        seen["params"] = params
        return ".end\n"

    def run_ngspice(deck_text, folder):
        (folder / "ngspice.log").write_text((pathlib.Path(__file__).parent / "cases" / "ngspice_rusage.log").read_text())
        return 600.0

    monkeypatch.setattr(macro_bench, "measure_sae", lambda folder, header, netlist_path: (4.0, 1.196))
    monkeypatch.setattr(macro_bench, "compose", compose)
    monkeypatch.setattr(macro_bench, "run_ngspice", run_ngspice)
    monkeypatch.setattr(macro_bench.raw, "read", lambda path: {})
    monkeypatch.setattr(macro_bench.macro_check, "judge", lambda vectors, record, vdd: (seen["figures"], []))
    return seen


def test_ripple_run_places_the_wave_on_the_measured_sae(bench_run, capsys):
    assert macro_bench.main() == 0
    assert bench_run["params"]["ripple_delay"] == "10.8123n"
    out = capsys.readouterr().out
    assert "sae_delay_ns = 1.1960" in out and "cpu_s = 604.0" in out


@pytest.mark.parametrize("counts", [(0, 3), (4, 0)])
def test_ripple_run_whose_edges_miss_fails(bench_run, capsys, counts):
    bench_run["figures"].update(hit_counts(*counts))
    assert macro_bench.main() == 1
    assert "did not test what its wave was placed on" in capsys.readouterr().err


def test_shifted_ripple_run_is_not_held_to_sae(bench_run, monkeypatch):
    monkeypatch.setenv("SIGNOFF_RIPPLE_SHIFT_NS", "1.3")
    bench_run["figures"].update(hit_counts(0, 0))
    assert macro_bench.main() == 0
    assert bench_run["params"]["ripple_delay"] == "12.1123n"


def test_failed_timing_run_fails_the_bench(bench_run, monkeypatch):
    def broken(folder, header, netlist_path):
        raise macro_bench.BenchError("timing run: expected one line 't_sae_ns = number', found 0")

    monkeypatch.setattr(macro_bench, "measure_sae", broken)
    assert macro_bench.main() == 1
    assert "params" not in bench_run


def test_sae_delay_of_a_timing_log_without_its_line_fails():
    text = (pathlib.Path(__file__).parent / "cases" / "model_timing_ss.log").read_text()
    with pytest.raises(macro_bench.BenchError):
        macro_bench.sae_delay(text.replace("t_sae_ns = 1.14192", "t_sae_ns = nan"))
    with pytest.raises(macro_bench.BenchError):
        macro_bench.sae_delay(text.replace("t_sae_ns", "t_sae"))
