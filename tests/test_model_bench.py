import math
import pathlib

import numpy as np
import pytest

from ikat import model_bench, model_measure, model_stimulus, pattern
from ikat.model_measure import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"


def synthetic_runs(tau=0.2, swing=8000.0, t_out=(0.7, 0.9), dv_nominal=(150.0, 160.0)):
    """Column runs whose latch follows tau * ln(swing / dV) exactly and grows by e every tau; polarity 1 has the
    first t_out and dV."""
    runs = []
    for polarity, out, dv1 in ((1, t_out[0], dv_nominal[0]), (0, t_out[1], dv_nominal[1])):
        for factor in (0.6, 1.0, 1.6):
            dv = dv1 * factor
            sae = 1.4 + 0.5 * factor
            resolve = sae + tau * math.log(swing / dv)
            runs.append({"polarity": polarity, "factor": factor, "wl_ns": 1.4, "sae_ns": sae, "dv_mv": dv,
                         "bl_mv": dv + 15, "onset_ns": resolve - tau * math.log(5), "resolve_ns": resolve,
                         "do_ns": resolve + out})
    return runs


# figures

def test_figures_reads_each_name():
    text = "noise\nt_sae_ns = 0.91913\nt_wl_ns = 4.3e-1\n"
    assert model_measure.figures(text, ["t_sae_ns", "t_wl_ns"]) == {"t_sae_ns": 0.91913, "t_wl_ns": 0.43}


@pytest.mark.parametrize("text", ["t_wl_ns = 1\n", "t_sae_ns = \nt_wl_ns = 1\n", "t_sae_ns = 1\nt_sae_ns = 2\nt_wl_ns = 1\n",
                                  "t_sae_ns = 1.2.3\nt_wl_ns = 1\n"])
def test_figures_missing_empty_repeated_or_garbled_fail(text):
    with pytest.raises(MeasureError):
        model_measure.figures(text, ["t_sae_ns", "t_wl_ns"])


# column runs and the latch fit

def test_column_runs_parse_the_recorded_log():
    runs = model_measure.column_runs((CASES / "model_bench_column.log").read_text())
    assert len(runs) == 6
    assert {(r["polarity"], r["factor"]) for r in runs} == {(p, f) for p in (0, 1) for f in (0.6, 1.0, 1.6)}
    first = runs[0]
    assert first["polarity"] == 1 and first["sae_ns"] == pytest.approx(1.72473) and first["dv_mv"] == pytest.approx(79.0386)


def test_column_runs_garbled_or_absent_fail():
    with pytest.raises(MeasureError):
        model_measure.column_runs("column polarity 1 factor 1 wl_ns 1.4 sae_ns 1.9 dv_mv 150\n")
    with pytest.raises(MeasureError):
        model_measure.column_runs("Transient iterations = 5\n")


def test_latch_fit_recovers_tau_and_swing():
    fit = model_measure.latch_fit(synthetic_runs(tau=0.2, swing=8000.0))
    assert fit["tau_ns"] == pytest.approx(0.2, rel=1e-6)
    assert fit["swing_mv"] == pytest.approx(8000.0, rel=1e-6)
    assert fit["latch_fit_error_ns"] < 1e-9
    doubled = model_measure.latch_fit(synthetic_runs(tau=0.4, swing=8000.0))
    assert doubled["tau_ns"] == pytest.approx(0.4, rel=1e-6)


def test_latch_fit_of_a_latch_whose_time_ignores_the_input():
    runs = synthetic_runs(tau=0.2, swing=8000.0)
    for run in runs:
        run["resolve_ns"] = run["sae_ns"] + 0.7
        run["onset_ns"] = run["resolve_ns"] - 0.2 * math.log(5)
    fit = model_measure.latch_fit(runs)
    assert fit["tau_ns"] == pytest.approx(0.2)
    # swing puts 0.7 ns at the geometric mean of 150 and 160 mV, and the worst miss is polarity 1 at 90 mV
    assert fit["latch_fit_error_ns"] == pytest.approx(0.2 * math.log(math.sqrt(150 * 160) / 90), rel=1e-6)


def test_latch_fit_rejects_a_wrong_read_and_an_onset_after_resolution():
    runs = synthetic_runs()
    runs[0]["dv_mv"] = -5.0
    with pytest.raises(MeasureError):
        model_measure.latch_fit(runs)
    runs = synthetic_runs()
    runs[2]["onset_ns"] = runs[2]["resolve_ns"] + 0.01
    with pytest.raises(MeasureError):
        model_measure.latch_fit(runs)


@pytest.mark.parametrize("order", [(150.0, 160.0), (160.0, 150.0)])
def test_column_parameters_take_the_smaller_slope(order):
    result = model_measure.column_parameters(synthetic_runs(dv_nominal=order))
    # sae - wl at factor 1 is 0.5 ns
    assert result["slope_mv_per_ns"] == pytest.approx(300.0)


@pytest.mark.parametrize("order", [(0.7, 0.9), (0.9, 0.7)])
def test_column_parameters_take_the_larger_output_delay(order):
    assert model_measure.column_parameters(synthetic_runs(t_out=order))["t_out_ns"] == pytest.approx(0.9)


def test_column_parameters_need_both_polarities_at_factor_1():
    runs = [r for r in synthetic_runs() if not (r["polarity"] == 0 and r["factor"] == 1.0)]
    with pytest.raises(MeasureError):
        model_measure.column_parameters(runs)


def test_column_parameters_of_the_recorded_log():
    result = model_measure.column_parameters(model_measure.column_runs((CASES / "model_bench_column.log").read_text()))
    # polarity 1 at factor 1: 156.256 mV over 1.91965 - 1.43265 ns
    assert result["slope_mv_per_ns"] == pytest.approx(156.256 / 0.487, rel=1e-4)
    # polarity 0 at factor 1.6: 3.75068 - 2.89425 ns
    assert result["t_out_ns"] == pytest.approx(0.85643, rel=1e-4)
    # growth from 0.18 V to 0.9 V, 0.2990 to 0.3734 ns over the six runs, over ln 5
    assert result["tau_ns"] == pytest.approx(0.32462 / math.log(5), rel=1e-4)


# trip points and the offset

def test_trip_points_of_the_recorded_log():
    trips = model_measure.trip_points((CASES / "model_bench_offset.log").read_text())
    assert trips[8] == pytest.approx((-4.54264 - 4.25784) / 2)
    assert set(trips) == {4, 8, 12}


def test_trip_points_garbled_or_unbracketed_fail():
    with pytest.raises(MeasureError):
        model_measure.trip_points("trip code 8 low_mv -4.5 high_mv\n")
    with pytest.raises(MeasureError):
        model_measure.trip_points("trip code 8 low_mv 3.0 high_mv 2.5\n")


def test_offset_sign_and_step():
    # trips -24, -4 and 16 mV: reads 1 with no input, and a higher code asks for more input to read 1
    result = model_measure.offset_parameters({4: -24.0, 8: -4.0, 12: 16.0})
    assert result["untrimmed_mv"] == pytest.approx(4.0)
    assert result["step_mv"] == pytest.approx(5.0)
    assert model_measure.offset_parameters({4: -16.0, 8: 4.0, 12: 24.0})["untrimmed_mv"] == pytest.approx(-4.0)


def test_offset_with_a_reversed_trim_a_missing_code_or_a_trip_at_the_range_end_fails():
    with pytest.raises(MeasureError):
        model_measure.offset_parameters({4: 16.0, 8: -4.0, 12: -24.0})
    with pytest.raises(MeasureError):
        model_measure.offset_parameters({4: -24.0, 12: 16.0})
    with pytest.raises(MeasureError):
        model_measure.offset_parameters({4: -99.5, 8: -4.0, 12: 16.0})


# extracted wire

def test_port_capacitance_sums_each_ports_capacitors():
    text = (CASES / "model_bench_extracted.spice").read_text()
    wires = model_measure.port_capacitance(text, "ikat_column_sense", ["sae", "wl0", "pre", "sel"])
    assert wires["sae"] == pytest.approx(1.75e-15)
    assert wires["wl0"] == pytest.approx(2.1e-15)
    assert wires["pre"] == pytest.approx(0.25e-15)
    assert wires["sel"] == 0.0


def test_port_capacitance_of_a_schematic_is_zero_and_of_a_missing_cell_or_port_fails():
    text = (CASES / "model_bench_schematic.spice").read_text()
    assert model_measure.port_capacitance(text, "ikat_column_sense", ["sae"]) == {"sae": 0.0}
    with pytest.raises(MeasureError):
        model_measure.port_capacitance(text, "ikat_column", ["sae"])
    with pytest.raises(MeasureError):
        model_measure.port_capacitance(text, "ikat_column_sense", ["pre_dl"])


@pytest.mark.parametrize("token, value", [("1.5f", 1.5e-15), ("2e-15", 2e-15), ("3meg", 3e6), ("100a", 1e-16),
                                          ("4.7pF", 4.7e-12)])
def test_spice_number(token, value):
    assert model_measure.spice_number(token) == pytest.approx(value)


def test_spice_number_garbled_fails():
    with pytest.raises(MeasureError):
        model_measure.spice_number("x1f")


# Newton statistics

def test_newton_runs_of_the_recorded_log():
    ratios = model_measure.newton_runs((CASES / "model_bench_column.log").read_text())
    assert len(ratios) == 6
    assert ratios[0] == pytest.approx(466 / 119)


def test_newton_runs_incomplete_fails():
    with pytest.raises(MeasureError):
        model_measure.newton_runs("Transient iterations = 400\n")
    with pytest.raises(MeasureError):
        model_measure.newton_runs("Transient iterations = 400\nAccepted timepoints = 0\n")


# parameter file and the model's output

def parameters():
    values = {name: 1.0 for name in model_measure.PARAMETERS}
    values.update(period_ns=20.0, swing_mv=3.7e7, noise_mv=0.0)
    return values


def test_parameter_text_holds_every_name_once_in_order():
    text = model_measure.parameter_text(parameters())
    names = [line.split()[0] for line in text.splitlines() if line and not line.startswith("#")]
    assert names == list(model_measure.PARAMETERS)
    assert "swing_mv 3.7e+07" in text


def test_parameter_text_missing_or_not_finite_fails():
    values = parameters()
    del values["tau_ns"]
    with pytest.raises(MeasureError):
        model_measure.parameter_text(values)
    values = parameters()
    values["tau_ns"] = float("nan")
    with pytest.raises(MeasureError):
        model_measure.parameter_text(values)


def test_model_output_of_the_recorded_log():
    found = model_measure.model_output((CASES / "model_bench_tb.log").read_text(), reads=4)
    assert found["access_ns"] == pytest.approx(2.4755)
    assert found["code_3"] == 9 and found["residual_mv_0"] == pytest.approx(-0.7809)
    assert found["read_errors"] == 0


def test_model_output_with_a_read_missing_a_wrong_worst_or_no_figure_fails():
    text = (CASES / "model_bench_tb.log").read_text()
    with pytest.raises(MeasureError):
        model_measure.model_output(text, reads=5)
    with pytest.raises(MeasureError):
        model_measure.model_output(text.replace("access_ns = 2.4755", "access_ns = 2.3981"), reads=4)
    with pytest.raises(MeasureError):
        model_measure.model_output(text.replace("code_2 = 9\n", ""), reads=4)


def test_error_pct():
    assert model_measure.error_pct(2.2, 2.0) == pytest.approx(10.0)
    assert model_measure.error_pct(1.8, 2.0) == pytest.approx(10.0)
    assert model_measure.error_pct(4.0, 2.0) == pytest.approx(100.0)
    with pytest.raises(MeasureError):
        model_measure.error_pct(2.0, 0.0)


# transistor read events

def ramp(time, start, vdd, rise=0.1e-9):
    return np.clip((time - start) / rise, 0, 1) * vdd


def test_read_events_measure_from_the_clock_edge():
    vdd = 1.8
    time = np.linspace(0, 20e-9, 20001)
    vectors = {"time": time, "clk": ramp(time, 10e-9 - 0.05e-9, vdd), "sae": ramp(time, 10.9e-9, vdd),
               "wl3": ramp(time, 10.4e-9, vdd)}
    for b in range(4):
        high = ramp(time, 10.4e-9, 0.3)
        vectors[f"bl{b}"] = high if b != 2 else np.zeros_like(time)
        vectors[f"blb{b}"] = np.zeros_like(time) if b != 2 else high
    record = {"period_ns": 20.0, "cycles": [{"kind": "R", "tags": [], "rise_ns": 10.0, "row": 3, "cycle": 0,
                                             "expect": 0b1011}]}
    events = model_measure.read_events(vectors, record, vdd)
    assert events["sae_ns"][0] == pytest.approx(0.95, abs=2e-3)
    assert events["wl_ns"][0] == pytest.approx(0.45, abs=2e-3)
    # bl rises by 0.3 V in 0.1 ns from 10.4 ns, and sae is at 10.95 ns
    assert events["bitline_mv"] == pytest.approx([300.0] * 4, abs=1.0)
    vectors.pop("wl3")
    with pytest.raises(MeasureError):
        model_measure.read_events(vectors, record, vdd)


# decks and stimulus

def test_compose_puts_overrides_before_end_and_renames_probes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "model_bench_extracted.spice").read_text())
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param t_sae=1n\n.save v(xsense.xamp.o1)\n.end\n")
    text = model_bench.compose(deck, "header.spice", str(netlist), {"t_sae": "0.9n"})
    lines = text.splitlines()
    assert lines[0] == "title" and lines[1] == ".include header.spice"
    assert lines.index(".param t_sae=0.9n") == lines.index(".end") - 1
    assert "v(xsense.xamp_o1)" in text


def test_compose_without_end_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param t_sae=1n\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "model_bench_extracted.spice").read_text())
    with pytest.raises(model_bench.BenchError):
        model_bench.compose(deck, "header.spice", str(netlist), {"t_sae": "0.9n"})


def test_read_deck_swaps_the_stimulus(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "model_bench_extracted.spice").read_text())
    text = model_bench.read_deck("header.spice", str(netlist))
    assert "generated by ikat/model_stimulus.py" in text
    assert "generated by ikat/pattern.py" not in text
    assert ".param t_stop=672.0n" in text


def test_short_read_alternates_and_covers_both_polarities_of_two_words():
    cycles = model_stimulus.build()
    reads = [c for c in cycles if c.kind == "R"]
    assert all(first.expect ^ second.expect == pattern.ALL for first, second in zip(reads, reads[1:]))
    for word in model_stimulus.WORDS:
        assert {c.data for c in cycles if c.kind == "W" and c.word == word} == {0, pattern.ALL}
        assert {c.expect for c in reads if c.word == word} == {0, pattern.ALL}
    # do starts from the complement of the first read
    assert ".ic v(xmacro.xio.dx0)={0*vdd}" in model_stimulus.stimulus(cycles)


def test_access_list_matches_the_cycles():
    lines = [l for l in model_stimulus.access_list(model_stimulus.build()).splitlines() if not l.startswith("#")]
    assert lines == ["W 4 0", "R 4", "W 56 15", "R 56", "W 4 15", "W 56 0", "R 56", "R 4"]


def test_committed_stimulus_is_current():
    committed = (pathlib.Path(__file__).parent.parent / model_bench.STIMULUS).read_text()
    assert committed == model_stimulus.stimulus(model_stimulus.build())


# runs

def test_a_failing_command_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.run(["sh", "-c", "echo partial; exit 3"], tmp_path, "fail.log")


def test_a_missing_model_source_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "MODEL_SOURCES", ("model/absent_model.sv",))
    values = {name: 1.0 for name in model_measure.PARAMETERS}
    with pytest.raises(model_bench.BenchError):
        model_bench.model_run(tmp_path, values, model_stimulus.build())


def test_main_without_the_signoff_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() != 0


def test_block_times_carry_the_timing_run_in_ns():
    timing = {"pre_ns": 0.29, "pre_dl_ns": 0.27, "sel_ns": 0.37, "t_wl_ns": 0.43, "t_sae_ns": 0.92, "do_en_ns": 0.9,
              "wl_rise_ns": 0.24, "sae_rise_ns": 0.13}
    times = model_bench.block_times(timing)
    assert times["t_sae"] == "0.9200n" and times["t_wl"] == "0.4300n" and times["wl_rise"] == "0.2400n"
    del timing["do_en_ns"]
    with pytest.raises(KeyError):
        model_bench.block_times(timing)


def test_column_deck_loops_over_the_benchs_factors():
    text = model_bench.COLUMN_DECK.read_text()
    loops = [line.split()[2:] for line in text.splitlines() if line.strip().startswith("foreach fac ")]
    assert len(loops) == 1
    assert tuple(float(value) for value in loops[0]) == model_bench.FACTORS
