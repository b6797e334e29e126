"""Macro bench at one corner: times sae, places the supply edges on it, runs benches/macro.sp in ngspice and judges
the record."""

import json
import os
import pathlib
import re
import resource
import subprocess
import sys

from . import macro_check, model_measure, raw

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "macro.sp"
EXPECTED = ROOT / "benches" / "macro_expected.json"
RIPPLE_PERIOD_NS = 1e3 / 7.0


class BenchError(RuntimeError):
    pass


def compose(header, netlist, params):
    """Run deck: the corner header and the cells from signoff, then benches/macro.sp with its includes inlined."""
    text = DECK.read_text()
    title, _, body = text.partition("\n")
    body = inline(body)
    overrides = " ".join(f"{name}={value}" for name, value in params.items())
    body = re.sub(r"^\.end\s*$", f".param {overrides}\n.end", body, flags=re.M) if overrides else body
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def flat_probes(deck_text, netlist_text):
    """Rename probes inside the drawn column (xsense.x0.q) to the extraction's flat names (xsense.x0_q), when the
    netlist's ikat_column_sense is the flat extracted one."""
    match = re.search(r"^\.subckt\s+ikat_column_sense\b.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise BenchError("the netlist has no ikat_column_sense")
    if re.search(r"^x\S*\s.*\bikat_(bitcell|sense_amp)\b", match.group(0), re.M | re.I):
        return deck_text
    return re.sub(r"\b(xsense)\.(x\w+)\.(\w+)", r"\1.\2_\3", deck_text)


def inline(text):
    """Replace each `.include $ROOT/...` by the file's text, with $ROOT resolved inside it too."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"^\.include\s+\$ROOT/(\S+)\s*$", line, re.I)
        if match:
            lines.append(inline((ROOT / match.group(1)).read_text()))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset skywaterpdk\nset norefvalue\n"


def run_ngspice(deck_text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "macro_run.sp"
    deck.write_text(deck_text)
    # ngspice reads this start-up file, and no other, through SPICE_USERINIT_DIR: one thread,
    # and the kit's parameter check and library checks skipped, which halves the set-up time
    (folder / ".spiceinit").write_text(SPICEINIT)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=env)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    text = (folder / "ngspice.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error[: ]", text, re.M) or not (folder / "macro.raw").exists():
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"ngspice failed in {folder}:\n{tail}")
    return cpu


def newton_statistics(log_text):
    """Transient iterations, accepted and rejected time points from the log of `rusage all`."""
    found = {}
    for key, name in (("iterations", "Transient iterations"), ("accepted", "Accepted timepoints"),
                      ("rejected", "Rejected timepoints")):
        match = re.search(rf"^{name}\s*=\s*(\d+)\s*$", log_text, re.M)
        if not match:
            raise BenchError(f"ngspice.log has no line '{name} = N'")
        found[key] = int(match.group(1))
    if found["accepted"] <= 0:
        raise BenchError("ngspice.log reports no accepted time point")
    found["per_point"] = found["iterations"] / found["accepted"]
    return found


def sample_offset_ns(sae_delay_ns, period_ns=20.0, sample_ns=10.0):
    """Shift of the wave's edge from sae that lets it reach the calibration sample too, or None.

    The 7 MHz edges fall on seven clock phases 20/7 ns apart. With 1 ns edges an edge reaches both events only
    when their distance modulo that spacing is within 1 ns; otherwise sae is served alone.
    """
    spacing = period_ns / 7.0
    distance = (sample_ns - sae_delay_ns) % spacing
    if distance <= 1.0:
        return distance / 2
    if distance >= spacing - 1.0:
        return (distance - spacing) / 2
    return None


def ripple_delay_ns(sae_delay_ns, period_ns=20.0, sample_ns=10.0):
    """Square-wave delay that puts an edge on sae and, where the edge spacing allows, on the calibration sample."""
    offset = sample_offset_ns(sae_delay_ns, period_ns, sample_ns)
    centre = sae_delay_ns + (offset or 0.0)
    return centre - 0.5 + 10.0


def sae_delay(log_text, period_ns=20.0):
    """sae after the clock edge (ns) from the log of the timing run; it must fall inside the clock's high phase."""
    try:
        delay = model_measure.figures(log_text, ("t_sae_ns",))["t_sae_ns"]
    except model_measure.MeasureError as error:
        raise BenchError(f"timing run: {error}") from None
    if not 0 < delay < period_ns / 2:
        raise BenchError(f"timing run: sae {delay:g} ns after the clock edge is outside the high phase")
    return delay


def measure_sae(folder, header, netlist_path):
    """The model bench's timing run of the present circuit at this corner; returns CPU seconds and sae (ns)."""
    # imported here because model_bench imports this module
    from . import model_bench

    netlist_text = pathlib.Path(netlist_path).read_text()
    try:
        wires = model_measure.port_capacitance(netlist_text, "ikat_column_sense", list(model_bench.COLUMN_WIRES))
        cpu, text = model_bench.spice(model_bench.compose(model_bench.TIMING_DECK, header, netlist_path,
                                                          model_bench.wire_params(wires)), folder, "timing")
    except (model_bench.BenchError, model_measure.MeasureError) as error:
        raise BenchError(f"timing run: {error}") from None
    return cpu, sae_delay(text)


def ripple_misses(figures, serves_sample):
    """Ways a ripple run missed what its wave was placed on: every sae, or every sample where both are served."""
    try:
        sae_hits = int(figures["ripple_sae_hits"])
        sample_hits = int(figures["ripple_sample_hits"])
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"no ripple hit count ({error})") from None
    misses = []
    if sae_hits <= 0:
        misses.append("no ripple edge reached a sense enable")
    if serves_sample and sample_hits <= 0:
        misses.append("no ripple edge reached a calibration sample")
    return misses


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"macro_bench: signoff environment incomplete ({error})", file=sys.stderr)
        return 2
    ripple_mv = float(os.environ.get("SIGNOFF_RIPPLE_MV", "0") or 0)
    record = json.loads(EXPECTED.read_text())
    params = {"ripple_mv": f"{ripple_mv:g}"}
    misses = []
    try:
        # ripple_shift_ns moves the wave off the bench's own phase, for runs at other phases outside CI, and such
        # a run is not held to reach sae
        shift = float(os.environ.get("SIGNOFF_RIPPLE_SHIFT_NS", "0") or 0)
        cpu, sae = measure_sae(folder / "timing", header, netlist)
        print(f"sae_delay_ns = {sae:.4f}")
        if ripple_mv:
            delay = ripple_delay_ns(sae) + shift
            params["ripple_delay"] = f"{delay:.4f}n"
            print(f"ripple_delay_ns = {delay:.4f}")
        deck = flat_probes(compose(header, netlist, params), pathlib.Path(netlist).read_text())
        cpu += run_ngspice(deck, folder)
        newton = newton_statistics((folder / "ngspice.log").read_text(errors="replace"))
        figures, errors = macro_check.judge(raw.read(folder / "macro.raw"), record, vdd)
        if ripple_mv and not shift:
            misses = ripple_misses(figures, sample_offset_ns(sae) is not None)
    except (BenchError, OSError, ValueError, macro_check.CheckError, raw.RawError) as error:
        print(f"macro_bench: {error}", file=sys.stderr)
        return 1
    macro_check.report(figures, errors)
    print(f"cpu_s = {cpu:.1f}")
    print(f"iterations_per_point = {newton['per_point']:.2f}")
    print(f"accepted_points = {newton['accepted']}")
    print(f"rejected_points = {newton['rejected']}")
    for miss in misses:
        print(f"macro_bench: {miss}, so the run did not test what its wave was placed on", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
