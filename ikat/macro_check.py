"""Judge a macro bench run: pattern errors, access time, bitline differential, supply current, timing gaps and
predecode margin."""

import argparse
import json
import os
import sys

import numpy as np

from . import raw
from .measure import average, crossings, first_crossing, last_crossing, value_at

BITS = 4
ROWS = 16
MUXES = 4
HIT_WINDOW = 0.5e-9


class CheckError(RuntimeError):
    pass


def _need(vectors, name):
    if name not in vectors:
        raise CheckError(f"vector {name} is missing from the record")
    return vectors[name]


def pattern_errors(vectors, record, vdd):
    """Count reads that return the wrong word, leave a changed bit unmoved or move a bit more than once, and
    pre-calibration accesses that took."""
    time = _need(vectors, "time")
    do = [_need(vectors, f"do{b}") for b in range(BITS)]
    cal_done = _need(vectors, "cal_done")
    period = record["period_ns"] * 1e-9
    half = vdd / 2
    errors = []
    flips = [np.sort(np.concatenate([crossings(time, wave, half, d) for d in (1, -1)])) for wave in do]

    done_at = first_crossing(time, cal_done, half, +1, time[0])
    if done_at is None:
        errors.append("cal_done never rises")
    elif first_crossing(time, cal_done, half, -1, done_at) is not None:
        errors.append("cal_done falls again")

    previous = None
    for cycle in record["cycles"]:
        rise = cycle["rise_ns"] * 1e-9
        sample = rise + period - 1e-9
        tags = cycle["tags"]
        if cycle["kind"] == "I":
            continue
        if "precal" in tags:
            if done_at is not None and done_at < rise + period:
                errors.append(f"cycle {cycle['cycle']}: pre-calibration {cycle['kind']} after cal_done")
            if cycle["kind"] == "R":
                for b in range(BITS):
                    before = value_at(time, do[b], rise - 1e-9) > half
                    after = value_at(time, do[b], sample) > half
                    moved = any(first_crossing(time, do[b], half, d, rise, sample) is not None for d in (1, -1))
                    if before != after or moved:
                        errors.append(f"cycle {cycle['cycle']}: pre-calibration read reached do{b}")
                        break
            continue
        if done_at is None or done_at > rise:
            errors.append(f"cycle {cycle['cycle']}: access before cal_done")
            continue
        if cycle["kind"] != "R":
            continue

        # no read has set do before the first one, so that read is held to the word do shows at its edge
        if previous is None:
            previous = sum(int(value_at(time, do[b], rise) > half) << b for b in range(BITS))
        for b in range(BITS):
            bit = (cycle["expect"] >> b) & 1
            level = value_at(time, do[b], sample) > half
            changed = bit != (previous >> b) & 1
            moved = first_crossing(time, do[b], half, +1 if bit else -1, rise, sample)
            if level != bool(bit) or (changed and moved is None):
                errors.append(f"cycle {cycle['cycle']}: read of word {cycle['address']} gave a wrong or unmoved do{b}")
                break
        for b in range(BITS):
            count = int(np.searchsorted(flips[b], rise + period) - np.searchsorted(flips[b], rise))
            if count > 1:
                errors.append(f"cycle {cycle['cycle']}: do{b} crossed half the supply {count} times")
        previous = cycle["expect"]
    return errors


def access_times(vectors, record, vdd):
    """Clock edge (50%) to do within 10% of its rail, every bit of every accepted read."""
    time = _need(vectors, "time")
    clk = _need(vectors, "clk")
    do = [_need(vectors, f"do{b}") for b in range(BITS)]
    period = record["period_ns"] * 1e-9
    found = []
    for cycle in record["cycles"]:
        if cycle["kind"] != "R" or "precal" in cycle["tags"]:
            continue
        rise = cycle["rise_ns"] * 1e-9
        edge = first_crossing(time, clk, vdd / 2, +1, rise - 2e-9, rise + 2e-9)
        if edge is None:
            raise CheckError(f"no clock edge near {rise:g} s")
        for b in range(BITS):
            bit = (cycle["expect"] >> b) & 1
            level = 0.9 * vdd if bit else 0.1 * vdd
            reached = first_crossing(time, do[b], level, +1 if bit else -1, edge, rise + period - 1e-9)
            if reached is not None:
                found.append(reached - edge)
    return found


def changed_bits(vectors, record, vdd):
    """Bits that accepted reads must move: those that differ from the read before, the first read against the
    word that do shows at its edge."""
    time = _need(vectors, "time")
    do = [_need(vectors, f"do{b}") for b in range(BITS)]
    previous = None
    count = 0
    for cycle in record["cycles"]:
        if cycle["kind"] != "R" or "precal" in cycle["tags"]:
            continue
        if previous is None:
            rise = cycle["rise_ns"] * 1e-9
            previous = sum(int(value_at(time, do[b], rise) > vdd / 2) << b for b in range(BITS))
        count += bin((cycle["expect"] ^ previous) & ((1 << BITS) - 1)).count("1")
        previous = cycle["expect"]
    return count


def bitline_differentials(vectors, record, vdd):
    """Differential of each drawn column at sae (50%), signed by the stored bit, for reads with opposite columns."""
    time = _need(vectors, "time")
    sae = _need(vectors, "sae")
    period = record["period_ns"] * 1e-9
    cycles = {c["cycle"]: c for c in record["cycles"]}
    found = []
    for index in record["opposite"]:
        cycle = cycles[index]
        rise = cycle["rise_ns"] * 1e-9
        strobe = first_crossing(time, sae, vdd / 2, +1, rise, rise + period / 2)
        if strobe is None:
            raise CheckError(f"sae does not fire in cycle {index}")
        for b in range(BITS):
            sign = 1 if (cycle["expect"] >> b) & 1 else -1
            bl = value_at(time, _need(vectors, f"bl{b}"), strobe)
            blb = value_at(time, _need(vectors, f"blb{b}"), strobe)
            found.append(sign * (bl - blb))
    return found


def supply_current(vectors, record):
    """Average supply current over whole cycles of the alternating write and read section."""
    time = _need(vectors, "time")
    current = _need(vectors, "isupply")
    period = record["period_ns"] * 1e-9
    tagged = [c for c in record["cycles"] if "supply" in c["tags"]]
    if not tagged:
        raise CheckError("the record has no supply section")
    charge = 0.0
    duration = 0.0
    groups = []
    for cycle in tagged:
        if groups and groups[-1][-1]["cycle"] + 1 == cycle["cycle"]:
            groups[-1].append(cycle)
        else:
            groups.append([cycle])
    for group in groups:
        start = group[0]["rise_ns"] * 1e-9
        stop = group[-1]["rise_ns"] * 1e-9 + period
        charge += average(time, current, start, stop) * (stop - start)
        duration += stop - start
    return charge / duration


def timing_gaps(vectors, record, vdd):
    """Gaps on the accessed column's own lines, smallest over every accepted access: wordline off to sel off,
    wordline off to that column's precharge on, wd_en off to sel off in writes, and sel off to precharge on."""
    time = _need(vectors, "time")
    wl = [_need(vectors, f"wl{r}") for r in range(ROWS)]
    sel = [_need(vectors, f"sel{m}") for m in range(MUXES)]
    pre = [_need(vectors, f"pre{m}") for m in range(MUXES)]
    wd_en = _need(vectors, "wd_en")
    period = record["period_ns"] * 1e-9
    half = vdd / 2
    gaps = {"wl_sel_gap_ns": [], "sel_pre_gap_ns": [], "wl_pre_gap_ns": [], "wd_sel_gap_ns": [], "pre_return_ns": []}
    for cycle in record["cycles"]:
        if cycle["kind"] not in "RW" or "precal" in cycle["tags"]:
            continue
        rise = cycle["rise_ns"] * 1e-9
        stop = rise + period
        mux = cycle["mux"]
        wl_off = [last_crossing(time, w, half, -1, rise, stop) for w in wl]
        wl_off = [t for t in wl_off if t is not None]
        sel_off = last_crossing(time, sel[mux], half, -1, rise, stop)
        if not wl_off or sel_off is None:
            continue
        pre_off = first_crossing(time, pre[mux], half, -1, rise - 0.5e-9, stop)
        pre_on = first_crossing(time, pre[mux], half, +1, pre_off, stop) if pre_off is not None else None
        if pre_on is None:
            continue
        gaps["wl_sel_gap_ns"].append(sel_off - max(wl_off))
        gaps["sel_pre_gap_ns"].append(pre_on - sel_off)
        gaps["wl_pre_gap_ns"].append(pre_on - max(wl_off))
        gaps["pre_return_ns"].append(pre_on - rise)
        if cycle["kind"] == "W":
            wd_off = last_crossing(time, wd_en, half, -1, rise, stop)
            if wd_off is None:
                raise CheckError(f"wd_en does not fall in write cycle {cycle['cycle']}")
            gaps["wd_sel_gap_ns"].append(sel_off - wd_off)
    if not gaps["wl_pre_gap_ns"]:
        raise CheckError("no access shows a wordline pulse followed by its column's precharge")
    if not gaps["wd_sel_gap_ns"]:
        raise CheckError("no write shows wd_en and sel falling")
    result = {name: min(values) * 1e9 for name, values in gaps.items() if name != "pre_return_ns"}
    result["pre_return_ns"] = max(gaps["pre_return_ns"]) * 1e9
    return result


def predecode_margins(vectors, record, vdd):
    """Last predecode line within 10% of its final rail to dec_en (50%, rising), every accepted access."""
    time = _need(vectors, "time")
    lines = [_need(vectors, f"{group}{i}") for group in ("pa", "pb") for i in range(4)]
    dec_en = _need(vectors, "dec_en")
    period = record["period_ns"] * 1e-9
    found = []
    for cycle in record["cycles"]:
        if cycle["kind"] not in "RW" or "precal" in cycle["tags"]:
            continue
        rise = cycle["rise_ns"] * 1e-9
        fire = first_crossing(time, dec_en, vdd / 2, +1, rise - 1e-9, rise + period / 2)
        if fire is None:
            continue
        # the input latches open at the clock fall before the edge, and they are closed a quarter
        # period after it, where the line is taken to be at its final rail
        start = rise - period / 2
        final_at = rise + period / 4
        settled = []
        for line in lines:
            high = value_at(time, line, final_at) > vdd / 2
            level, direction = (0.9 * vdd, +1) if high else (0.1 * vdd, -1)
            if (value_at(time, line, fire) - level) * direction > 0:
                entry = last_crossing(time, line, level, direction, start, fire)
            else:
                entry = first_crossing(time, line, level, direction, fire, final_at)
                if entry is None:
                    # never settles in the cycle, so the margin comes out as -inf
                    entry = np.inf
            if entry is not None:
                settled.append(entry)
        if settled:
            found.append(fire - max(settled))
    if not found:
        raise CheckError("no accepted access shows dec_en firing after a predecode line moved")
    return min(found) * 1e9


def ripple_hits(vectors, record, vdd):
    """Events that a supply edge reaches: sense enables, write flips in column 0 and calibration samples."""
    time = _need(vectors, "time")
    wave = _need(vectors, "ripple")
    if np.ptp(wave) < 1e-3:
        return {"ripple_edges": 0, "ripple_sae_hits": 0, "ripple_write_hits": 0, "ripple_sample_hits": 0}
    middle = (wave.max() + wave.min()) / 2
    edges = np.sort(np.concatenate([crossings(time, wave, middle, d) for d in (1, -1)]))
    half = vdd / 2
    period = record["period_ns"] * 1e-9

    def hits(events):
        events = np.asarray(events, dtype=float)
        if not events.size:
            return 0
        distance = np.min(np.abs(events[:, None] - edges[None, :]), axis=1)
        return int(np.sum(distance <= HIT_WINDOW))

    sae_events = crossings(time, _need(vectors, "sae"), half, +1)
    cal = _need(vectors, "cal")
    samples = [t for t in crossings(time, _need(vectors, "clk"), half, -1) if value_at(time, cal, t) > half]
    flips = []
    for cycle in record["cycles"]:
        if cycle["kind"] == "W" and cycle["mux"] == 0 and "precal" not in cycle["tags"]:
            rise = cycle["rise_ns"] * 1e-9
            bit = cycle["data"] & 1
            flip = first_crossing(time, _need(vectors, f"q{cycle['row']}"), half, +1 if bit else -1, rise, rise + period)
            if flip is not None:
                flips.append(flip)
    return {
        "ripple_edges": int(edges.size),
        "ripple_sae_hits": hits(sae_events),
        "ripple_write_hits": hits(flips),
        "ripple_sample_hits": hits(samples),
    }


def judge(vectors, record, vdd):
    errors = pattern_errors(vectors, record, vdd)
    figures = {"errors": len(errors)}
    access = access_times(vectors, record, vdd)
    if access:
        figures["access_ns"] = max(access) * 1e9
    figures["bitline_mv"] = min(bitline_differentials(vectors, record, vdd)) * 1e3
    figures["supply_ua"] = supply_current(vectors, record) * 1e6
    figures.update(timing_gaps(vectors, record, vdd))
    figures["predecode_margin_ns"] = predecode_margins(vectors, record, vdd)
    figures.update(ripple_hits(vectors, record, vdd))
    return figures, errors


def report(figures, errors):
    """Print the failing reads as comments, then each figure as `name = value`."""
    for line in errors[:20]:
        print(f"# {line}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--raw", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "macro.raw"))
    parser.add_argument("--expected", default="benches/macro_expected.json")
    parser.add_argument("--vdd", type=float, default=None)
    args = parser.parse_args(argv)
    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        print("macro_check: no supply voltage given (--vdd or SIGNOFF_VDD)", file=sys.stderr)
        return 2
    try:
        with open(args.expected) as f:
            record = json.load(f)
        vectors = raw.read(args.raw)
        figures, errors = judge(vectors, record, vdd)
    except (OSError, ValueError, KeyError, CheckError) as error:
        print(f"macro_check: {error}", file=sys.stderr)
        return 2
    report(figures, errors)
    return 0


if __name__ == "__main__":
    sys.exit(main())
