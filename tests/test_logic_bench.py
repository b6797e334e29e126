import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

from ikat import logic_bench

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


def test_parse_counts_and_described_failures():
    count, described = logic_bench.parse(case("logic_ctrl_fault.log"), "failures", "failure: ")
    assert count == 8
    assert described[0].startswith("failure: trim c4cc at firing 6")


def test_parse_reset_count():
    count, described = logic_bench.parse(case("logic_reset_unknown.log"), "unknown_outputs", "unknown output at ", 20)
    assert (count, len(described)) == (3, 3)


def test_parse_accepts_described_lines_up_to_limit():
    line = case("logic_reset_unknown.log").splitlines()[0]
    text = "\n".join([line] * 20 + ["unknown_outputs = 23", "tb.sv:125: $finish called at 1548000000 (1fs)"])
    assert logic_bench.parse(text, "unknown_outputs", "unknown output at ", 20)[0] == 23
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse(text.replace(line + "\n", "", 1), "unknown_outputs", "unknown output at ", 20)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("failures = 8", "failures = 9"),
    lambda text: text.replace("failures = 8", "failures = 7"),
    lambda text: text.replace("failures = 8", "failures = eight"),
    lambda text: text.replace("failures = 8", "failures = -8"),
    lambda text: text.replace("failures = 8", "failures = 8.0"),
    lambda text: text.replace("failures = 8\n", ""),
    lambda text: text.replace("failures = 8", "failures = 8\nfailures = 8"),
    lambda text: re.sub(r".*\$finish called.*\n?", "", text),
    lambda text: text + "FATAL: tests/logic/ikat_cal_ctrl_tb.sv:120: no cal_done within 100 cycles\n",
    lambda text: "",
])
def test_parse_refuses_garbled_or_unfinished_log(edit):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse(edit(case("logic_ctrl_fault.log")), "failures", "failure: ")


def test_parse_refuses_missing_description_under_limit():
    text = case("logic_reset_unknown.log").replace("unknown_outputs = 3", "unknown_outputs = 4")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse(text, "unknown_outputs", "unknown output at ", 20)


def run_module(folder, cwd=ROOT, signoff_dir=True):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff_dir:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "ikat.logic_bench"], cwd=cwd, env=env, capture_output=True,
                          text=True)


def test_bench_passes_on_the_controller(tmp_path):
    result = run_module(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-2:] == ["failures = 0", "unknown_outputs = 0"]


def test_bench_fails_without_signoff_dir(tmp_path):
    assert run_module(tmp_path, signoff_dir=False).returncode != 0


def copy_project(target):
    for folder in ["ikat", "model", "rtl", "tests"]:
        shutil.copytree(ROOT / folder, target / folder, ignore=shutil.ignore_patterns("__pycache__"))


def test_bench_catches_the_majority_fault(tmp_path):
    copy = tmp_path / "copy"
    copy_project(copy)
    patch = CASES.parent / "faults" / "cal_ctrl_majority_threshold.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    result = run_module(tmp_path / "run", cwd=copy)
    assert result.returncode == 0, result.stderr
    failures = int(re.search(r"^failures = (\d+)$", result.stdout, re.M).group(1))
    assert failures > 0


def test_bench_fails_when_a_source_is_missing(tmp_path):
    copy = tmp_path / "copy"
    copy_project(copy)
    (copy / "model" / "ikat_macro_model.sv").unlink()
    assert run_module(tmp_path / "run", cwd=copy).returncode != 0


# the access testbench of the model against its equations

def load_params(path):
    values = {}
    for line in path.read_text().splitlines():
        line = line.split("#")[0].split()
        if line:
            values[line[0]] = float(line[1])
    return values


def predicted_code(untrimmed, step):
    return max([c for c in range(16) if untrimmed + step * (8.5 - c) > 0], default=0)


def read_access(params, word):
    worst = 0.0
    for b in range(4):
        untrimmed, step = params[f"untrimmed_mv_{b}"], params[f"step_mv_{b}"]
        residual = untrimmed + step * (8 - predicted_code(untrimmed, step))
        dv = params["slope_mv_per_ns"] * (params["t_sae_ns"] - params["t_wl_ns"]) + (1 if word >> b & 1 else -1) * residual
        latch = 0.0 if dv >= params["swing_mv"] else params["tau_ns"] * math.log(params["swing_mv"] / abs(dv))
        worst = max(worst, latch)
    return params["t_sae_ns"] + worst + params["t_out_ns"]


@pytest.fixture(scope="module")
def access_image(tmp_path_factory):
    image = tmp_path_factory.mktemp("access") / "access.vvp"
    sources = ["model/ikat_model_access_tb.sv", "model/ikat_macro_model.sv", "rtl/ikat_cal_ctrl.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources], cwd=ROOT, check=True)
    return image


def run_access(image, params, accesses):
    return subprocess.run(["vvp", "-n", str(image), f"+params={CASES / params}", f"+accesses={CASES / accesses}"],
                          capture_output=True, text=True)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


@pytest.mark.parametrize("params", ["model_params_typical.txt", "model_params_skewed.txt"])
def test_codes_and_residuals_follow_the_offset_rule(access_image, params):
    result = run_access(access_image, params, "model_accesses_short.txt")
    assert result.returncode == 0, result.stdout
    found, values = figures(result.stdout), load_params(CASES / params)
    for b in range(4):
        untrimmed, step = values[f"untrimmed_mv_{b}"], values[f"step_mv_{b}"]
        code = predicted_code(untrimmed, step)
        assert found[f"code_{b}"] == code
        assert found[f"residual_mv_{b}"] == pytest.approx(untrimmed + step * (8 - code), abs=1e-3)
    assert found["read_errors"] == 0


def test_typical_read_access_known_answer(access_image):
    result = run_access(access_image, "model_params_typical.txt", "model_accesses_short.txt")
    values = load_params(CASES / "model_params_typical.txt")
    reads = re.findall(r"^read (\d+) address (\d+) data (\d+) access_ns (\S+)$", result.stdout, re.M)
    assert len(reads) == 7
    for _, _, data, access in reads:
        assert float(access) == pytest.approx(read_access(values, int(data)), abs=2e-4)
    assert figures(result.stdout)["access_ns"] == pytest.approx(2.0928, abs=2e-4)


@pytest.mark.parametrize("accesses", ["model_accesses_slow_first.txt", "model_accesses_fast_first.txt"])
def test_worst_access_in_either_order(access_image, accesses):
    result = run_access(access_image, "model_params_skewed.txt", accesses)
    values = load_params(CASES / "model_params_skewed.txt")
    slow, fast = read_access(values, 0), read_access(values, 15)
    assert slow - fast > 0.05
    assert figures(result.stdout)["access_ns"] == pytest.approx(slow, abs=2e-4)


def test_residual_beyond_the_signal_reads_wrong(access_image):
    result = run_access(access_image, "model_params_wrong_read.txt", "model_accesses_fast_first.txt")
    assert result.returncode == 0
    assert re.search(r"^read 1 address 1 data 7 access_ns", result.stdout, re.M)
    assert figures(result.stdout)["read_errors"] == 1


@pytest.mark.parametrize("params, accesses", [
    ("absent_params.txt", "model_accesses_short.txt"),
    ("model_params_typical.txt", "absent_accesses.txt"),
    ("model_accesses_short.txt", "model_accesses_short.txt"),
    ("model_params_typical.txt", "model_params_typical.txt"),
])
def test_access_bench_refuses_missing_or_garbled_files(access_image, params, accesses):
    result = run_access(access_image, params, accesses)
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr


# the calibration yield record

@pytest.fixture(scope="module")
def yield_image(tmp_path_factory):
    image = tmp_path_factory.mktemp("yield") / "yield.vvp"
    sources = ["tests/logic/ikat_cal_yield_tb.sv", "model/ikat_macro_model.sv", "rtl/ikat_cal_ctrl.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources], cwd=ROOT, check=True)
    return image


def run_yield(image, *plusargs):
    return subprocess.run(["vvp", "-n", str(image), f"+params={CASES / 'model_params_typical.txt'}", *plusargs],
                          capture_output=True, text=True)


@pytest.mark.parametrize("sigma, step, draws", [("0", "3", "10"), ("40", "1", "200")])
def test_yield_record(yield_image, sigma, step, draws):
    result = run_yield(yield_image, f"+sigma_mv={sigma}", f"+step_mv={step}", f"+draws={draws}")
    assert result.returncode == 0
    found = figures(result.stdout)
    assert found["draws"] == int(draws)
    assert found["yield_pct"] == pytest.approx(100.0 * found["within_8mv"] / found["draws"], abs=0.01)
    assert found["code_mismatches"] == 0
    if sigma == "0":
        assert (found["yield_pct"], found["worst_residual_mv"], found["rail_codes"]) == (100.0, 0.0, 0)
    else:
        assert found["yield_pct"] < 90.0 and found["worst_residual_mv"] > 40.0 and found["rail_codes"] > 0


def test_yield_record_needs_sigma_and_step(yield_image):
    assert run_yield(yield_image, "+step_mv=3").returncode != 0
