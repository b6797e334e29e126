import math
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "ikat_cal_ctrl"
PLATFORM = "sky130hd"
CORNER_PROCESS = {"slow": "ss", "fast": "ff"}
DERATE = {"early": 0.95, "late": 1.05}
COUNTS = ("antenna_nets", "max_slew", "max_capacitance", "max_fanout")
FLOW_TIMEOUT_S = 600


class FlowError(Exception):
    pass


def parse_corners(text):
    corners = {}
    counts = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] in COUNTS and len(fields) == 2 and fields[1].isdigit():
            if fields[0] in counts:
                raise FlowError(f"corner report line {number}: {fields[0]} given twice")
            counts[fields[0]] = int(fields[1])
            continue
        if fields[0] not in CORNER_PROCESS or len(fields) < 3:
            raise FlowError(f"corner report line {number} not understood: {line!r}")
        corner = corners.setdefault(fields[0], {})
        key = fields[1]
        if key in corner:
            raise FlowError(f"corner report line {number}: {fields[0]} {key} given twice")
        if key == "liberty":
            corner[key] = fields[2:]
        elif key in ("setup_slack_ns", "hold_slack_ns") and len(fields) == 4:
            try:
                slack = float(fields[2])
            except ValueError:
                raise FlowError(f"corner report line {number}: slack {fields[2]!r} is not a number")
            if not math.isfinite(slack) or abs(slack) > 1e3:
                raise FlowError(f"corner report line {number}: slack {fields[2]} is out of range, "
                                "so no path was timed")
            corner[key] = (slack, fields[3])
        else:
            raise FlowError(f"corner report line {number} not understood: {line!r}")

    missing = [name for name in COUNTS if name not in counts]
    for name, process in CORNER_PROCESS.items():
        corner = corners.get(name, {})
        missing += [f"{name} {key}" for key in ("liberty", "setup_slack_ns", "hold_slack_ns")
                    if key not in corner]
        # a swapped SLOW_LIB_FILES and FAST_LIB_FILES would time the wrong corner
        for liberty in corner.get("liberty", []):
            if f"__{process}_" not in Path(liberty).name:
                raise FlowError(f"corner {name} reads {liberty}, not the kit's {process} Liberty")
    if missing:
        raise FlowError("corner report lacks " + ", ".join(missing))
    return corners, counts


def worst_of_corners(corners, key):
    name = min(sorted(corners), key=lambda corner: corners[corner][key][0])
    slack, endpoint = corners[name][key]
    return slack, name, endpoint


def count_route_drc(text):
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and (count == 0 or not line[0].isspace()):
            raise FlowError(f"route DRC report line {number} not understood: {line!r}")
    return count


def count_klayout_drc(text):
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"KLayout DRC report is not XML: {error}")
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError("KLayout DRC report has no items section")
    count = 0
    for item in items.findall("item"):
        multiplicity = item.findtext("multiplicity", "1").strip()
        if not multiplicity.isdigit():
            raise FlowError(f"KLayout DRC item has multiplicity {multiplicity!r}")
        count += int(multiplicity)
    return count


def check_derate(sdc_text):
    found = {}
    for line in sdc_text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        fields = line.split()
        sides = [side for side in DERATE if f"-{side}" in fields]
        try:
            value = float(fields[-1])
        except ValueError:
            raise FlowError(f"derate line not understood: {line!r}")
        if len(sides) != 1 or not math.isclose(value, DERATE[sides[0]]):
            raise FlowError(f"final constraints carry a derate other than 5%: {line!r}")
        found[sides[0]] = value
    missing = [side for side in DERATE if side not in found]
    if missing:
        raise FlowError("final constraints carry no " + " or ".join(missing) + " derate")


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def flow_environment():
    # The flow's own scripts run python3 from PATH and need a yaml module that the
    # project's virtual environment lacks, so that environment is taken off PATH. The
    # make flags of a calling make would leak its variables into the flow.
    environment = dict(os.environ)
    kept = []
    for entry in environment.get("PATH", "").split(os.pathsep):
        folder = Path(entry).resolve()
        if entry and not (folder.is_relative_to(ROOT) and (folder.parent / "pyvenv.cfg").exists()):
            kept.append(entry)
    environment["PATH"] = os.pathsep.join(kept)
    for name in ("VIRTUAL_ENV", "MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        environment.pop(name, None)
    return environment


def klayout_deck(flow_home, run_dir):
    # the platform's deck asks for four threads, so a copy under the run folder asks for one
    text = read(flow_home / "platforms" / PLATFORM / "drc" / f"{PLATFORM}.lydrc")
    text, replaced = re.subn(r"^threads\(\d+\)", "threads(1)", text, flags=re.MULTILINE)
    if replaced != 1:
        raise FlowError(f"KLayout deck has {replaced} threads() lines, expected one")
    deck = run_dir / f"{PLATFORM}_drc.lydrc"
    deck.write_text(text)
    return deck


def run_flow(run_dir):
    if "FLOW_HOME" not in os.environ or "PDK_ROOT" not in os.environ:
        raise FlowError("FLOW_HOME and PDK_ROOT must be set")
    flow_home = Path(os.environ["FLOW_HOME"])
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no flow Makefile in {flow_home}")

    work_home = run_dir / "orfs"
    shutil.rmtree(work_home, ignore_errors=True)
    work_home.mkdir(parents=True)
    deck = klayout_deck(flow_home, run_dir)
    log_path = run_dir / "flow.log"

    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work_home}", f"KLAYOUT_DRC_FILE={deck}", "finish", "drc"]
    start = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT,
                                   env=flow_environment(), start_new_session=True)
        try:
            status = process.wait(timeout=FLOW_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise FlowError(f"flow timed out after {FLOW_TIMEOUT_S} s, log in {log_path}")
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if status != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"flow exited with {status}, log in {log_path}")
    return work_home, wall, usage.ru_utime + usage.ru_stime


def collect(work_home):
    reports = work_home / "reports" / PLATFORM / DESIGN / "base"
    results = work_home / "results" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"flow left no {results / name}")

    check_derate(read(results / "6_final.sdc"))
    corners, counts = parse_corners(read(reports / "6_corners.rpt"))
    counts["route_drc"] = count_route_drc(read(reports / "5_route_drc.rpt"))
    counts["klayout_drc"] = count_klayout_drc(read(reports / "6_drc.lyrdb"))
    return corners, counts


def summary(corners, counts):
    setup = worst_of_corners(corners, "setup_slack_ns")
    hold = worst_of_corners(corners, "hold_slack_ns")
    lines = [
        "flow: violations of the finished design: detailed route DRC {route_drc}, KLayout DRC "
        "{klayout_drc}, antenna nets {antenna_nets}, max slew {max_slew}, max capacitance "
        "{max_capacitance}, max fanout {max_fanout}".format(**counts),
    ]
    for key, label in (("setup_slack_ns", "setup"), ("hold_slack_ns", "hold")):
        for name in sorted(corners):
            slack, endpoint = corners[name][key]
            lines.append(f"flow: {label} slack at {name} {slack:.4f} ns ({endpoint})")
    lines += [
        f"violations = {sum(counts.values())}",
        f"setup_slack_ns = {setup[0]:.4f}",
        f"hold_slack_ns = {hold[0]:.4f}",
    ]
    return lines


def main(argv):
    if len(argv) > 1:
        run_dir = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        run_dir = Path(os.environ["SIGNOFF_DIR"])
    else:
        print("usage: python3 -m ikat.flow_bench [RUN_DIR], or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    run_dir = run_dir.resolve()
    run_dir.mkdir(parents=True, exist_ok=True)

    try:
        work_home, wall, cpu = run_flow(run_dir)
        lines = summary(*collect(work_home))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"flow: {wall:.0f} s wall, {cpu:.0f} s CPU, work in {work_home}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
