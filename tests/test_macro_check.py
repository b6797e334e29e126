import numpy as np
import pytest

from ikat import macro_check, pattern, raw
from ikat.measure import average, crossings, first_crossing

from . import synth


@pytest.fixture(scope="module")
def rec():
    return synth.record()


@pytest.fixture(scope="module")
def clean(rec):
    return synth.synthesize(rec)


def reads(rec):
    return [c for c in rec["cycles"] if c["kind"] == "R" and "precal" not in c["tags"]]


def test_clean_record_has_known_figures(rec, clean):
    figures, errors = macro_check.judge(clean, rec, 1.8)
    assert errors == []
    assert figures["errors"] == 0
    assert figures["access_ns"] == pytest.approx(1.4 - 0.01, abs=0.005)
    assert figures["bitline_mv"] == pytest.approx(120, abs=0.5)
    assert figures["supply_ua"] == pytest.approx(2.0e-12 / 20e-9 * 1e6, rel=0.01)
    assert figures["wl_sel_gap_ns"] == pytest.approx(0.4, abs=0.01)
    assert figures["sel_pre_gap_ns"] == pytest.approx(0.4, abs=0.01)
    assert figures["wl_pre_gap_ns"] == pytest.approx(0.8, abs=0.01)
    assert figures["wd_sel_gap_ns"] == pytest.approx(0.2, abs=0.01)
    assert figures["pre_return_ns"] == pytest.approx(3.825, abs=0.005)
    assert figures["predecode_margin_ns"] == pytest.approx(1.415, abs=0.01)
    assert figures["ripple_edges"] == 0


@pytest.mark.parametrize("fault", ["missed", "stale"])
def test_missed_or_stale_read_is_an_error(rec, fault):
    target = reads(rec)[10]["cycle"]
    vectors = synth.synthesize(rec, faults=[(fault, target)])
    figures, errors = macro_check.judge(vectors, rec, 1.8)
    assert figures["errors"] >= 1
    assert any(f"cycle {target}:" in e for e in errors)


def test_destructive_read_is_an_error(rec):
    figures, _ = macro_check.judge(synth.synthesize(rec, faults=["destructive"]), rec, 1.8)
    assert figures["errors"] >= 1


def test_accepted_precalibration_write_is_an_error(rec):
    figures, errors = macro_check.judge(synth.synthesize(rec, faults=["precal_write"]), rec, 1.8)
    assert figures["errors"] >= 1
    check = next(c for c in rec["cycles"] if "precal_check" in c["tags"])
    assert any(f"cycle {check['cycle']}:" in e for e in errors)


def test_accepted_precalibration_read_is_an_error(rec):
    figures, errors = macro_check.judge(synth.synthesize(rec, faults=["precal_read"]), rec, 1.8)
    assert figures["errors"] >= 1
    assert any("pre-calibration read" in e for e in errors)


def test_slowest_read_is_taken_in_either_order(rec):
    first, second = reads(rec)[5]["cycle"], reads(rec)[30]["cycle"]
    for slow, fast in ((first, second), (second, first)):
        vectors = synth.synthesize(rec, access_by_cycle={slow: 3.0, fast: 2.0})
        figures, _ = macro_check.judge(vectors, rec, 1.8)
        assert figures["access_ns"] == pytest.approx(3.0 - 0.01, abs=0.005)


def test_smallest_differential_is_taken_in_either_order(rec):
    first, second = rec["opposite"][0], rec["opposite"][-1]
    for small, large in ((first, second), (second, first)):
        vectors = synth.synthesize(rec, dv_by_cycle={small: 70.0, large: 150.0})
        figures, _ = macro_check.judge(vectors, rec, 1.8)
        assert figures["bitline_mv"] == pytest.approx(70, abs=0.5)


def test_supply_current_scales_with_charge(rec):
    one, _ = macro_check.judge(synth.synthesize(rec, charge_pc=1.0), rec, 1.8)
    two, _ = macro_check.judge(synth.synthesize(rec, charge_pc=2.0), rec, 1.8)
    assert two["supply_ua"] == pytest.approx(2 * one["supply_ua"], rel=0.01)
    assert one["supply_ua"] == pytest.approx(50.0, rel=0.01)


def test_precharge_before_wordline_off_gives_negative_gap(rec, clean):
    vectors = dict(clean)
    time = vectors["time"]
    # wordlines held on to 4 ns after each edge, past the precharge return at 3.8 ns
    late = np.zeros_like(time)
    for c in rec["cycles"]:
        if c["kind"] in "RW" and "precal" not in c["tags"]:
            rise = c["rise_ns"] * 1e-9
            late[(time >= rise + 0.45e-9) & (time <= rise + 4.0e-9)] = 1.8
    vectors["wl3"] = late
    gaps = macro_check.timing_gaps(vectors, rec, 1.8)
    assert gaps["wl_pre_gap_ns"] < 0


def _accesses(rec):
    return [c for c in rec["cycles"] if c["kind"] in "RW" and "precal" not in c["tags"]]


def test_gap_is_taken_on_the_accessed_column_line(rec, clean):
    time = clean["time"]
    mux0 = [c["rise_ns"] * 1e-9 for c in _accesses(rec) if c["mux"] == 0]
    # an idle column's line pulsing and returning at 2 ns does not count
    idle = np.array(clean["pre1"])
    for rise in mux0:
        idle[(time >= rise + 0.1e-9) & (time <= rise + 2.0e-9)] = 0.0
    gaps = macro_check.timing_gaps(dict(clean, pre1=idle), rec, 1.8)
    assert gaps["wl_pre_gap_ns"] == pytest.approx(0.8, abs=0.01)
    # the accessed column's own line returning at 2 ns, before its wordline falls at 3 ns, does
    own = np.array(clean["pre0"])
    for rise in mux0:
        own[(time >= rise + 2.0e-9) & (time <= rise + 4.0e-9)] = 1.8
    gaps = macro_check.timing_gaps(dict(clean, pre0=own), rec, 1.8)
    assert gaps["wl_pre_gap_ns"] == pytest.approx(-1.0, abs=0.06)


def test_wd_en_after_sel_gives_negative_gap(rec, clean):
    vectors = dict(clean)
    time = vectors["time"]
    late = np.zeros_like(time)
    for c in _accesses(rec):
        if c["kind"] == "W":
            rise = c["rise_ns"] * 1e-9
            late[(time >= rise + 0.3e-9) & (time <= rise + 3.6e-9)] = 1.8
    vectors["wd_en"] = late
    gaps = macro_check.timing_gaps(vectors, rec, 1.8)
    assert gaps["wd_sel_gap_ns"] == pytest.approx(-0.2, abs=0.01)


def test_missing_precharge_line_fails(rec, clean):
    vectors = dict(clean)
    del vectors["pre2"]
    with pytest.raises(macro_check.CheckError):
        macro_check.timing_gaps(vectors, rec, 1.8)


def test_predecode_margin_has_known_value(rec, clean):
    # line 90% at 2 ns - 0.6 ns + 0.36 ns before the edge, dec_en 50% at 0.375 ns after it
    assert macro_check.predecode_margins(clean, rec, 1.8) == pytest.approx(1.415, abs=0.01)


def test_latest_predecode_line_is_taken_in_either_order(rec):
    first, second = reads(rec)[4]["cycle"], reads(rec)[25]["cycle"]
    for slow, fast in ((first, second), (second, first)):
        vectors = synth.synthesize(rec, predecode_by_cycle={slow: 1.5, fast: 1.0})
        assert macro_check.predecode_margins(vectors, rec, 1.8) == pytest.approx(0.515, abs=0.01)


def test_predecode_line_settling_after_dec_en_gives_negative_margin(rec):
    write = next(c for c in rec["cycles"] if c["kind"] == "W" and "precal" not in c["tags"])
    vectors = synth.synthesize(rec, predecode_by_cycle={write["cycle"]: 2.6})
    figures, _ = macro_check.judge(vectors, rec, 1.8)
    assert figures["predecode_margin_ns"] == pytest.approx(-0.585, abs=0.01)


def test_missing_predecode_vector_fails(rec, clean):
    for name in ("pb2", "dec_en"):
        vectors = dict(clean)
        del vectors[name]
        with pytest.raises(macro_check.CheckError):
            macro_check.judge(vectors, rec, 1.8)


def test_ripple_edges_on_sense_enable_are_counted(rec):
    first = rec["cycles"][rec["reset_cycles"] + 1]["rise_ns"]
    vectors = synth.synthesize(rec, ripple_edges_ns=[first + 0.9, first + 20 + 5.0])
    figures, _ = macro_check.judge(vectors, rec, 1.8)
    assert figures["ripple_edges"] == 2
    assert figures["ripple_sae_hits"] == 1
    assert figures["ripple_sample_hits"] == 0


def test_missing_vector_fails(rec, clean):
    vectors = dict(clean)
    del vectors["sae"]
    with pytest.raises(macro_check.CheckError):
        macro_check.judge(vectors, rec, 1.8)


def test_raw_round_trip_binary_and_ascii(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    vectors = {"time": time, "v(a)": np.sin(time * 1e9)}
    for binary in (True, False):
        path = tmp_path / f"r{binary}.raw"
        synth.write_raw(path, vectors, binary=binary)
        back = raw.read(path)
        assert np.allclose(back["v(a)"], vectors["v(a)"])
        assert np.allclose(back["time"], time)


def test_raw_bare_names_from_ngspice_wrappers(tmp_path):
    path = tmp_path / "w.raw"
    synth.write_raw(path, {"time": np.arange(3.0), "v(sae)": np.arange(3.0) * 2, "i(isupply)": -np.arange(3.0)})
    back = raw.read(path)
    assert list(back["sae"]) == [0, 2, 4]
    assert list(back["isupply"]) == [0, -1, -2]


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "bad.raw"
    synth.write_raw(path, {"time": np.arange(5.0), "x": np.arange(5.0)})
    path.write_bytes(path.read_bytes()[:-12])
    with pytest.raises(raw.RawError):
        raw.read(path)
    path.write_bytes(b"Title: x\nNo. Variables: 2\n")
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_main_fails_without_input(tmp_path, capsys):
    assert macro_check.main(["--raw", str(tmp_path / "none.raw"), "--vdd", "1.8"]) == 2
    assert macro_check.main(["--raw", str(tmp_path / "none.raw")]) == 2


def test_crossings_direction_and_place():
    time = np.linspace(0, 1, 1001)
    wave = np.sin(2 * np.pi * time)
    assert crossings(time, wave, 0.0, -1) == pytest.approx([0.5], abs=1e-3)
    assert first_crossing(time, wave, 0.5, +1, 0) == pytest.approx(1 / 12, abs=1e-3)
    assert first_crossing(time, wave, 0.5, -1, 0) == pytest.approx(5 / 12, abs=1e-3)
    assert average(time, np.full_like(time, 3.0), 0.2, 0.7) == pytest.approx(3.0)


def test_pattern_keeps_its_properties():
    cycles = pattern.build()
    assert pattern.check_properties(cycles) == []
    assert {c.expect for c in pattern.opposite_reads(cycles)} == {0, pattern.ALL}
    assert len(cycles) <= 140


def _supply_gap(cycles):
    section = [c for c in cycles if "supply" in c.tags]
    section[2].tags.remove("supply")


def _reread_dropped(cycles):
    # two neighbouring reads go, so the reads still alternate
    first = next(i for i, c in enumerate(cycles) if c.kind == "R" and c.word == (1, 0))
    del cycles[first + 2:first + 4]


def _final_untagged(cycles):
    next(c for c in cycles if c.word == (5, 0) and "final" in c.tags).tags.remove("final")


def _opposite_untagged(cycles):
    for c in cycles:
        if "opposite" in c.tags and c.expect == pattern.ALL:
            c.tags.remove("opposite")


def _opposite_false(cycles):
    next(c for c in cycles if c.kind == "R" and c.word == (3, 0)).tags.append("opposite")


def _precal_written_first(cycles):
    target = next(c for c in cycles if c.kind == "W" and "precal" in c.tags)
    target.row, target.mux = pattern.MUX_ROW, 1


def _same_word(cycles):
    reads = [c for c in cycles if "final" in c.tags]
    reads[1].expect = reads[0].expect


def _mixed_reads_dropped(cycles):
    cycles[:] = [c for c in cycles if not (c.kind == "R" and c.expect not in (0, pattern.ALL))]


def _first_read_whole(cycles):
    first = next(c for c in cycles if c.kind == "R" and "precal" not in c.tags)
    first.expect = pattern.ALL ^ pattern.DO_START


@pytest.mark.parametrize("breaker, problem", [
    (_supply_gap, "supply section"),
    (_reread_dropped, "single read"),
    (_final_untagged, "final section"),
    (_opposite_untagged, "no read of 1111"),
    (_opposite_false, "tagged opposite"),
    (_precal_written_first, "not read back before a write"),
    (_same_word, "the same word"),
    (_mixed_reads_dropped, "no two reads in a row return 1 on bit 2"),
    (_first_read_whole, "first read after calibration"),
])
def test_pattern_with_a_broken_property_is_refused(breaker, problem):
    cycles = pattern.build()
    breaker(cycles)
    problems = pattern.check_properties(cycles)
    assert any(problem in p for p in problems), problems


def _kept_bits(rec, value):
    """A read after which some bits keep the given value, and those bits."""
    for first, second in zip(reads(rec), reads(rec)[1:]):
        kept = [b for b in range(4) if (first["expect"] >> b) & 1 == value == (second["expect"] >> b) & 1]
        if kept and first["expect"] != second["expect"]:
            return second["cycle"], kept
    raise AssertionError(f"no read keeps a {value}")


@pytest.mark.parametrize("value", [1, 0])
def test_kept_bit_that_crosses_twice_is_an_error(rec, value):
    cycle, kept = _kept_bits(rec, value)
    figures, errors = macro_check.judge(synth.synthesize(rec, glitch_by_cycle={cycle: 1.0}), rec, 1.8)
    assert figures["errors"] == len(kept)
    assert sorted(errors) == sorted(f"cycle {cycle}: do{b} crossed half the supply 2 times" for b in kept)


@pytest.mark.parametrize("value", [1, 0])
def test_kept_bit_is_judged_at_half_the_supply(rec, value):
    cycle, kept = _kept_bits(rec, value)
    for fraction, counted in ((0.4, 0), (0.6, len(kept))):
        _, errors = macro_check.judge(synth.synthesize(rec, glitch_by_cycle={cycle: fraction}), rec, 1.8)
        assert sum("crossed half the supply" in e for e in errors) == counted


def test_glitch_is_counted_in_its_own_read_only(rec):
    first, second = _kept_bits(rec, 1)[0], _kept_bits(rec, 0)[0]
    for glitched, clean in ((first, second), (second, first)):
        _, errors = macro_check.judge(synth.synthesize(rec, glitch_by_cycle={glitched: 1.0}), rec, 1.8)
        assert errors and all(e.startswith(f"cycle {glitched}:") for e in errors)
        assert not any(e.startswith(f"cycle {clean}:") for e in errors)


def test_first_read_that_drops_a_kept_bit_is_an_error(rec):
    first = reads(rec)[0]
    kept = [b for b in range(4) if (pattern.DO_START >> b) & 1 == (first["expect"] >> b) & 1 == 1]
    assert kept
    _, errors = macro_check.judge(synth.synthesize(rec, glitch_by_cycle={first["cycle"]: 1.0}), rec, 1.8)
    assert sorted(errors) == sorted(f"cycle {first['cycle']}: do{b} crossed half the supply 2 times" for b in kept)


def test_first_read_is_held_to_the_word_on_do_at_its_edge(rec):
    vectors = synth.synthesize(rec)
    first = reads(rec)[0]
    rise = first["rise_ns"] * 1e-9
    # do set to the read's own word before its edge, as the io leaves it after calibration, moves no bit
    for b in range(4):
        wave = np.array(vectors[f"do{b}"])
        wave[(vectors["time"] > rise - 5e-9) & (vectors["time"] < rise + 2e-9)] = 1.8 * ((first["expect"] >> b) & 1)
        vectors[f"do{b}"] = wave
    assert macro_check.pattern_errors(vectors, rec, 1.8) == []


def test_inputs_are_valid_only_in_their_window():
    cycles = pattern.build()
    points = pattern.waveforms(cycles)["we"]
    write = next(c for c in cycles if c.kind == "W" and "precal" not in c.tags)
    rise = pattern.rise_ns(write.cycle)
    times = np.array([t for t, _ in points]) + np.arange(len(points)) * 1e-9
    levels = np.array([v for _, v in points])
    assert np.interp(rise - 1.95, times, levels) == 1
    assert np.interp(rise + 0.25, times, levels) == 1
    assert np.interp(rise + 2.0, times, levels) == 0
    assert np.interp(rise - 2.15, times, levels) == 0
    assert np.interp(rise - 5.0, times, levels) == 0


def test_report_prints_figures_after_errors(capsys):
    macro_check.report({"errors": 1, "access_ns": 1.23456789}, ["cycle 3: missed"])
    assert capsys.readouterr().out.splitlines() == ["# cycle 3: missed", "errors = 1", "access_ns = 1.23457"]


def test_input_edges_fall_only_in_the_window_edges_or_the_clock_fall():
    cycles = pattern.build()
    edges = set()
    for pin, points in pattern.waveforms(cycles).items():
        if pin == "rst_n":
            continue
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if v0 != v1:
                edges.add(round(t0, 3))
    for c in cycles:
        rise = pattern.rise_ns(c.cycle)
        edges -= {round(rise - 2.1, 3), round(rise + 0.3, 3), round(rise - 10.05, 3)}
    assert edges == set()
    # a pin changes its complement on the clock fall only when the coming word differs
    a2 = pattern.waveforms(cycles)["a2"]
    assert len(a2) < 6 * len(cycles)


def test_changed_bits_of_the_clean_record(rec, clean):
    reads = [c for c in rec["cycles"] if c["kind"] == "R" and "precal" not in c["tags"]]
    previous = pattern.DO_START
    expected = 0
    for cycle in reads:
        expected += bin(cycle["expect"] ^ previous).count("1")
        previous = cycle["expect"]
    changed = macro_check.changed_bits(clean, rec, 1.8)
    assert changed == expected < 4 * len(reads)
    assert len(macro_check.access_times(clean, rec, 1.8)) == changed


def _two_reads(first, second):
    cycles = [{"kind": "R", "tags": [], "rise_ns": 10.0 + 20.0 * k, "expect": word, "cycle": k}
              for k, word in enumerate((first, second))]
    return {"period_ns": 20.0, "cycles": cycles}


@pytest.mark.parametrize("held, first, second, expected", [
    (0b1111, 0b1111, 0b0000, 4),
    (0b0000, 0b1111, 0b0000, 8),
    (0b0011, 0b0111, 0b0110, 2),
])
def test_first_read_is_counted_against_do_at_its_edge(held, first, second, expected):
    time = np.linspace(0, 60e-9, 61)
    vectors = {"time": time}
    for b in range(4):
        vectors[f"do{b}"] = np.full_like(time, 1.8 * (held >> b & 1))
    assert macro_check.changed_bits(vectors, _two_reads(first, second), 1.8) == expected


def test_changed_bits_without_do_fails(rec, clean):
    vectors = {k: v for k, v in clean.items() if k != "do2"}
    with pytest.raises(macro_check.CheckError):
        macro_check.changed_bits(vectors, rec, 1.8)
