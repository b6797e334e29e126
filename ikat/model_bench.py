"""Model bench at one corner: block runs for the model's parameters, the real-number model in Icarus, and a short
read of the whole macro on transistors, compared by their worst read access."""

import os
import pathlib
import re
import resource
import subprocess
import sys

from . import macro_bench, macro_check, model_stimulus, raw
from .model_measure import (BITS, MeasureError, column_parameters, column_runs, error_pct, figures, model_output,
                            newton_runs, offset_parameters, parameter_text, port_capacitance, read_events,
                            trip_points)

ROOT = pathlib.Path(__file__).resolve().parent.parent
TIMING_DECK = ROOT / "benches" / "model_timing.sp"
COLUMN_DECK = ROOT / "benches" / "model_column.sp"
OFFSET_DECK = ROOT / "benches" / "model_offset.sp"
STIMULUS = "benches/model_stimulus.inc"
MODEL_SOURCES = ("model/ikat_model_access_tb.sv", "model/ikat_macro_model.sv", "rtl/ikat_cal_ctrl.sv")

TIMING_FIGURES = ("t_sae_ns", "t_wl_ns", "sae_rise_ns", "wl_rise_ns", "pre_ns", "pre_dl_ns", "sel_ns", "do_en_ns",
                  "other_wl_mv")
# the drawn column's ports and the macro's lines they sit on
COLUMN_WIRES = {"sae": "sae", "wl0": "wl", "pre": "pre", "pre_dl": "pre_dl", "sel": "sel", "wd_en": "wd_en"}
# sae times of the column runs, as fractions of the timing run's wordline to sae interval; the column deck
# loops over these same factors
FACTORS = (0.6, 1.0, 1.6)
EDGE_NS = 1.0
TAIL_NS = 4.0


class BenchError(RuntimeError):
    pass


def compose(deck, header, netlist_path, params):
    """Run deck: title, the corner header and the cells from signoff, then the deck's body with parameter overrides
    before .end and probes renamed for the extracted column."""
    title, _, body = deck.read_text().partition("\n")
    if params:
        overrides = " ".join(f"{name}={value}" for name, value in params.items())
        body, count = re.subn(r"^\.end\s*$", f".param {overrides}\n.end", body, flags=re.M)
        if count != 1:
            raise BenchError(f"{deck.name} has no single .end line")
    text = f"{title}\n.include {header}\n.include {netlist_path}\n{body}"
    return macro_bench.flat_probes(text, pathlib.Path(netlist_path).read_text())


def read_deck(header, netlist_path):
    """benches/macro.sp with the short stimulus in place of the pattern, composed as the macro bench does."""
    text = macro_bench.DECK.read_text()
    text, count = re.subn(r"^\.include \$ROOT/benches/macro_stimulus\.inc\s*$", f".include $ROOT/{STIMULUS}", text,
                          flags=re.M)
    if count != 1:
        raise BenchError("benches/macro.sp has no single include of the pattern's stimulus")
    title, _, body = text.partition("\n")
    deck = f"{title}\n.include {header}\n.include {netlist_path}\n{macro_bench.inline(body)}"
    return macro_bench.flat_probes(deck, pathlib.Path(netlist_path).read_text())


def run(command, folder, log_name):
    """Run one command in folder with its output in log_name; return (CPU seconds, log text)."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / log_name, "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    text = (folder / log_name).read_text(errors="replace")
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"{command[0]} exited with {result.returncode} in {folder}:\n{tail}")
    return cpu, text


def spice(deck_text, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck_text)
    (folder / ".spiceinit").write_text(macro_bench.SPICEINIT)
    cpu, text = run(["ngspice", "-b", f"{name}.sp"], folder, f"{name}.log")
    if re.search(r"^\s*Error[: ]", text, re.M):
        errors = [line for line in text.splitlines() if re.match(r"^\s*Error[: ]", line)]
        raise BenchError(f"ngspice reported errors in {folder / name}.log: {errors[:3]}")
    return cpu, text


def wire_params(wires):
    return {f"c_{line}_column": f"{wires[port]:.4e}" for port, line in COLUMN_WIRES.items()}


def timing_run(folder, header, netlist_path, wires):
    cpu, text = spice(compose(TIMING_DECK, header, netlist_path, wire_params(wires)), folder / "timing", "timing")
    return cpu, text, figures(text, TIMING_FIGURES)


def block_times(timing):
    """Control times of the column and offset runs from the timing run, in ns."""
    names = {"t_pre": "pre_ns", "t_pre_dl": "pre_dl_ns", "t_sel": "sel_ns", "t_wl": "t_wl_ns", "t_sae": "t_sae_ns",
             "t_do_en": "do_en_ns", "wl_rise": "wl_rise_ns", "sae_rise": "sae_rise_ns"}
    return {param: f"{timing[figure]:.4f}n" for param, figure in names.items()}


def column_run(folder, header, netlist_path, timing):
    params = block_times(timing)
    last = timing["t_wl_ns"] + max(FACTORS) * (timing["t_sae_ns"] - timing["t_wl_ns"])
    params["t_stop"] = f"{EDGE_NS + last + TAIL_NS:.3f}n"
    cpu, text = spice(compose(COLUMN_DECK, header, netlist_path, params), folder / "column", "column")
    runs = column_runs(text)
    if sorted((r["polarity"], r["factor"]) for r in runs) != sorted((p, f) for p in (0, 1) for f in FACTORS):
        raise BenchError("the column log does not hold one run of each polarity at each factor")
    return cpu, text, column_parameters(runs)


def offset_run(folder, header, netlist_path, timing):
    times = block_times(timing)
    params = {key: times[key] for key in ("t_pre", "t_pre_dl", "t_sel", "t_sae", "sae_rise")}
    cpu, text = spice(compose(OFFSET_DECK, header, netlist_path, params), folder / "offset", "offset")
    return cpu, text, offset_parameters(trip_points(text))


def model_run(folder, parameters, cycles):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model.params").write_text(parameter_text(parameters))
    (folder / "accesses.txt").write_text(model_stimulus.access_list(cycles))
    sources = [ROOT / source for source in MODEL_SOURCES]
    for source in sources:
        if not source.exists():
            raise BenchError(f"{source.relative_to(ROOT)} does not exist")
    cpu, _ = run(["iverilog", "-g2012", "-o", "model.vvp", *map(str, sources)], folder, "iverilog.log")
    more, text = run(["vvp", "-n", "model.vvp", "+params=model.params", "+accesses=accesses.txt"], folder, "model.log")
    reads = sum(1 for c in cycles if c.kind == "R")
    return cpu + more, model_output(text, reads)


def read_run(folder, header, netlist_path, cycles, vdd):
    deck = read_deck(header, netlist_path)
    cpu = macro_bench.run_ngspice(deck, folder)
    newton = macro_bench.newton_statistics((folder / "ngspice.log").read_text(errors="replace"))
    vectors = raw.read(folder / "macro.raw")
    record = model_stimulus.record(cycles)
    errors = macro_check.pattern_errors(vectors, record, vdd)
    if errors:
        raise BenchError(f"the short read failed on transistors: {errors[:3]}")
    access = macro_check.access_times(vectors, record, vdd)
    # do takes the amplifiers' last calibration decisions when cal_done rises, so the first read moves only the
    # bits where that decision and its word differ
    edges = macro_check.changed_bits(vectors, record, vdd)
    if len(access) != edges:
        raise BenchError(f"{len(access)} of {edges} do edges reached their level")
    return cpu, newton, max(access) * 1e9, read_events(vectors, record, vdd)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist_path = os.environ["SIGNOFF_NETLIST"]
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model_bench: signoff environment incomplete ({error})", file=sys.stderr)
        return 2

    cycles = model_stimulus.build()
    cpu = 0.0
    newton = {}
    try:
        wires = port_capacitance(pathlib.Path(netlist_path).read_text(), "ikat_column_sense", list(COLUMN_WIRES))

        spent, text, timing = timing_run(folder, header, netlist_path, wires)
        cpu += spent
        newton["timing"] = max(newton_runs(text))
        if timing["other_wl_mv"] > 100 * vdd:
            raise BenchError(f"the previous row's wordline rose to {timing['other_wl_mv']:.0f} mV")

        spent, text, column = column_run(folder, header, netlist_path, timing)
        cpu += spent
        newton["column"] = max(newton_runs(text))

        spent, text, offset = offset_run(folder, header, netlist_path, timing)
        cpu += spent
        newton["offset"] = max(newton_runs(text))

        parameters = {"period_ns": 20.0, "t_sae_ns": timing["t_sae_ns"], "t_wl_ns": timing["t_wl_ns"],
                      "slope_mv_per_ns": column["slope_mv_per_ns"], "tau_ns": column["tau_ns"],
                      "swing_mv": column["swing_mv"], "t_out_ns": column["t_out_ns"], "noise_mv": 0.0}
        for b in range(BITS):
            parameters[f"untrimmed_mv_{b}"] = offset["untrimmed_mv"]
            parameters[f"step_mv_{b}"] = offset["step_mv"]

        spent, model = model_run(folder / "model", parameters, cycles)
        cpu += spent
        if model["read_errors"] != 0:
            raise BenchError(f"the model read {model['read_errors']:.0f} words wrong")

        spent, read_newton, transistor, events = read_run(folder / "read", header, netlist_path, cycles, vdd)
        cpu += spent
        newton["read"] = read_newton["per_point"]
        error = error_pct(model["access_ns"], transistor)
    except (BenchError, MeasureError, OSError, KeyError, ValueError, macro_check.CheckError, raw.RawError) as failure:
        print(f"model_bench: {failure}", file=sys.stderr)
        return 1

    print(f"access_ns = {model['access_ns']:.6g}")
    print(f"transistor_access_ns = {transistor:.6g}")
    print(f"error_pct = {error:.6g}")
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    for b in range(BITS):
        print(f"code_{b} = {model[f'code_{b}']:.0f}")
        print(f"residual_mv_{b} = {model[f'residual_mv_{b}']:.6g}")
    print(f"latch_fit_error_ns = {column['latch_fit_error_ns']:.6g}")
    print(f"transistor_sae_ns = {max(events['sae_ns']):.6g}")
    print(f"transistor_wl_ns = {max(events['wl_ns']):.6g}")
    print(f"transistor_bitline_mv = {min(events['bitline_mv']):.6g}")
    for name, value in newton.items():
        print(f"{name}_iterations_per_point = {value:.3g}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
