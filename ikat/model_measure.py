"""Measurements of the model bench."""

import math
import re

import numpy as np

from .measure import first_crossing, value_at

BITS = 4
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# the contract's parameter file, in its order
PARAMETERS = (
    "period_ns", "t_sae_ns", "t_wl_ns", "slope_mv_per_ns", "tau_ns", "swing_mv", "t_out_ns",
    *(f"untrimmed_mv_{b}" for b in range(BITS)), *(f"step_mv_{b}" for b in range(BITS)), "noise_mv",
)


class MeasureError(RuntimeError):
    pass


def figures(text, names):
    """Values of `name = number` lines; every name asked for must appear exactly once with a number."""
    found = {}
    for name in names:
        lines = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", text, re.M)
        if len(lines) != 1:
            raise MeasureError(f"expected one line '{name} = number', found {len(lines)}")
        if not re.fullmatch(NUMBER, lines[0]):
            raise MeasureError(f"'{name} = {lines[0]}' is not a number")
        found[name] = float(lines[0])
    return found


COLUMN_FIELDS = ("wl_ns", "sae_ns", "dv_mv", "bl_mv", "onset_ns", "resolve_ns", "do_ns")
# the latch differential counts as resolved at half the supply, and its regeneration is timed from a tenth
ONSET, RESOLVED = 0.1, 0.5


def column_runs(text):
    """Runs of the column deck: one `column polarity P factor F wl_ns .. do_ns ..` line each."""
    runs = []
    for line in text.splitlines():
        if not line.startswith("column "):
            continue
        pattern = r"column polarity ([01]) factor (NUMBER)" + "".join(rf" {f} (NUMBER)" for f in COLUMN_FIELDS)
        match = re.fullmatch(pattern.replace("NUMBER", NUMBER), line.strip())
        if not match:
            raise MeasureError(f"garbled column line: {line!r}")
        values = [float(v) for v in match.groups()[1:]]
        run = {"polarity": int(match.group(1)), "factor": values[0]}
        run.update(zip(COLUMN_FIELDS, values[1:]))
        runs.append(run)
    if not runs:
        raise MeasureError("the column log has no run lines")
    return runs


def latch_fit(runs):
    """tau and swing of t_latch = tau * ln(swing / dV) (dV in mV, times in ns). tau is the regeneration time
    constant, the latch differential's growth from a tenth to half of the supply averaged over the runs; swing
    then gives the mean resolve time of the runs at factor 1. The largest miss over every run is reported too."""
    for run in runs:
        if run["dv_mv"] <= 0:
            raise MeasureError("a run read the wrong way: its differential at sae is not positive")
        if not run["sae_ns"] < run["onset_ns"] < run["resolve_ns"]:
            raise MeasureError("a latch does not grow from sae through its onset to resolved")
    tau = float(np.mean([(r["resolve_ns"] - r["onset_ns"]) / math.log(RESOLVED / ONSET) for r in runs]))
    nominal = [r for r in runs if abs(r["factor"] - 1) < 1e-9]
    if not nominal:
        raise MeasureError("no column run at factor 1")
    swing = math.exp(np.mean([math.log(r["dv_mv"]) + (r["resolve_ns"] - r["sae_ns"]) / tau for r in nominal]))
    miss = max(abs(tau * math.log(swing / r["dv_mv"]) - (r["resolve_ns"] - r["sae_ns"])) for r in runs)
    return {"tau_ns": tau, "swing_mv": swing, "latch_fit_error_ns": miss}


def column_parameters(runs):
    """slope, tau, swing and t_out from the column runs; the slope is the smaller of the two polarities' at
    factor 1, and t_out the largest over every run."""
    nominal = [r for r in runs if abs(r["factor"] - 1) < 1e-9]
    if {r["polarity"] for r in nominal} != {0, 1}:
        raise MeasureError("the column log lacks a run of each polarity at factor 1")
    slopes = []
    for run in nominal:
        interval = run["sae_ns"] - run["wl_ns"]
        if not interval > 0:
            raise MeasureError("sae does not follow the wordline in the column run")
        slopes.append(run["dv_mv"] / interval)
    result = {"slope_mv_per_ns": min(slopes)}
    result.update(latch_fit(runs))
    outputs = [r["do_ns"] - r["resolve_ns"] for r in runs]
    if min(outputs) <= 0:
        raise MeasureError("do reached its level before the latch resolved")
    result["t_out_ns"] = max(outputs)
    return result


def trip_points(text):
    """Trip point (mV, the differential bl - blb at which the decision turns to 1) at each code of the offset log."""
    trips = {}
    for line in text.splitlines():
        if not line.startswith("trip code") or " low_mv " not in line:
            continue
        match = re.fullmatch(rf"trip code (\d+) low_mv ({NUMBER}) high_mv ({NUMBER})", line.strip())
        if not match:
            raise MeasureError(f"garbled trip line: {line!r}")
        low, high = float(match.group(2)), float(match.group(3))
        if not low < high:
            raise MeasureError(f"trip search at code {match.group(1)} did not bracket a decision")
        trips[int(match.group(1))] = (low + high) / 2
    return trips


def offset_parameters(trips, search_mv=100.0):
    """Untrimmed offset at code 8 (positive when the latch reads 1 with no input) and the step of one code (positive
    when a higher code moves the trip toward a 0 decision), from trips at codes 4, 8 and 12."""
    for code in (4, 8, 12):
        if code not in trips:
            raise MeasureError(f"no trip point at code {code}")
        if abs(trips[code]) > 0.98 * search_mv:
            raise MeasureError(f"the trip at code {code} lies at the end of the search")
    step = (trips[12] - trips[4]) / 8
    if not step > 0:
        raise MeasureError(f"the trim step is not positive ({step:.4g} mV)")
    return {"untrimmed_mv": -trips[8], "step_mv": step}


def port_capacitance(netlist_text, cell, ports):
    """Wire capacitance on each of the cell's ports in an extracted netlist: every capacitor with a port on one
    side, to any other net. A schematic carries none, which gives zero."""
    match = re.search(rf"^\.subckt\s+{cell}\b(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise MeasureError(f"the netlist has no {cell}")
    header, _, body = match.group(1).partition("\n")
    known = set(header.split())
    total = {}
    for port in ports:
        if port not in known:
            raise MeasureError(f"{cell} has no port {port}")
        total[port] = 0.0
    for line in body.splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("c"):
            continue
        if len(fields) < 4:
            raise MeasureError(f"garbled capacitor line: {line!r}")
        value = spice_number(fields[3])
        for port in ports:
            if port in fields[1:3] and fields[1] != fields[2]:
                total[port] += value
    return total


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}


def spice_number(token):
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpfa])?[a-z]*", token.lower())
    if not match:
        raise MeasureError(f"not a SPICE number: {token!r}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def newton_runs(log_text):
    """Transient iterations per accepted time point of each `rusage all` report in an ngspice log."""
    iterations = re.findall(r"^Transient iterations\s*=\s*(\d+)\s*$", log_text, re.M)
    accepted = re.findall(r"^Accepted timepoints\s*=\s*(\d+)\s*$", log_text, re.M)
    if not iterations or len(iterations) != len(accepted):
        raise MeasureError("the log has no complete Newton statistics")
    ratios = []
    for its, points in zip(iterations, accepted):
        if int(points) <= 0:
            raise MeasureError("a run reports no accepted time point")
        ratios.append(int(its) / int(points))
    return ratios


def parameter_text(values):
    """The model's parameter file: `name value` lines in the contract's order."""
    lines = ["# ikat_macro_model parameters, written by the model bench"]
    for name in PARAMETERS:
        if name not in values:
            raise MeasureError(f"model parameter {name} is missing")
        value = float(values[name])
        if not math.isfinite(value):
            raise MeasureError(f"model parameter {name} is not finite")
        lines.append(f"{name} {value:.6g}")
    return "\n".join(lines) + "\n"


def model_output(text, reads):
    """Figures of the model's testbench output: each read's line, codes, residuals, read errors and the worst read
    access, checked for completeness."""
    found = figures(text, [f"code_{b}" for b in range(BITS)] + [f"residual_mv_{b}" for b in range(BITS)]
                    + ["read_errors", "access_ns"])
    lines = re.findall(rf"^read (\d+) address (\d+) data (\d+) access_ns ({NUMBER})\s*$", text, re.M)
    if len(lines) != reads:
        raise MeasureError(f"the model reported {len(lines)} reads, {reads} expected")
    accesses = [float(line[3]) for line in lines]
    if abs(max(accesses) - found["access_ns"]) > 1e-3 * max(accesses):
        raise MeasureError("the model's access_ns is not the worst of its reads")
    return found


def error_pct(model_ns, transistor_ns):
    if not transistor_ns > 0 or not model_ns > 0:
        raise MeasureError("access times must be positive")
    return 100 * abs(model_ns - transistor_ns) / transistor_ns


def read_events(vectors, record, vdd):
    """Clock edge (50%) to sae and to the accessed wordline (50%), and the drawn columns' differential at sae signed
    by the expected bit, for every accepted read."""
    time = _vector(vectors, "time")
    clk = _vector(vectors, "clk")
    sae = _vector(vectors, "sae")
    period = record["period_ns"] * 1e-9
    half = vdd / 2
    events = {"sae_ns": [], "wl_ns": [], "bitline_mv": []}
    for cycle in record["cycles"]:
        if cycle["kind"] != "R" or "precal" in cycle["tags"]:
            continue
        rise = cycle["rise_ns"] * 1e-9
        edge = first_crossing(time, clk, half, +1, rise - 2e-9, rise + 2e-9)
        strobe = first_crossing(time, sae, half, +1, rise - 2e-9, rise + period / 2)
        line = first_crossing(time, _vector(vectors, f"wl{cycle['row']}"), half, +1, rise - 2e-9, rise + period / 2)
        if edge is None or strobe is None or line is None:
            raise MeasureError(f"clock, sae or wordline missing in read cycle {cycle['cycle']}")
        events["sae_ns"].append((strobe - edge) * 1e9)
        events["wl_ns"].append((line - edge) * 1e9)
        for b in range(BITS):
            sign = 1 if (cycle["expect"] >> b) & 1 else -1
            difference = value_at(time, _vector(vectors, f"bl{b}"), strobe) - value_at(time, _vector(vectors, f"blb{b}"), strobe)
            events["bitline_mv"].append(sign * difference * 1e3)
    if not events["sae_ns"]:
        raise MeasureError("the record has no read")
    return events


def _vector(vectors, name):
    if name not in vectors:
        raise MeasureError(f"vector {name} is missing from the record")
    return vectors[name]
