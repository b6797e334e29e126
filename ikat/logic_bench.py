"""Logic bench: the controller's self-checking bench around the real-number model, and the Icarus reset test."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
PARAMS = ROOT / "tests" / "cases" / "model_params_typical.txt"
DESIGN = [ROOT / "model" / "ikat_macro_model.sv", ROOT / "rtl" / "ikat_cal_ctrl.sv"]

# bench, its figure, the prefix of the lines that describe what it counts, and how many it describes at most
BENCHES = [
    ("ikat_cal_ctrl_tb", "failures", "failure: ", None),
    ("ikat_reset_tb", "unknown_outputs", "unknown output at ", 20),
]


class BenchError(RuntimeError):
    pass


def compile_bench(name, folder):
    image = folder / f"{name}.vvp"
    sources = [ROOT / "tests" / "logic" / f"{name}.sv", *DESIGN]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                            capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.exists():
        raise BenchError(f"iverilog failed on {name}:\n{result.stdout}{result.stderr}")
    return image


def run_bench(name, image, folder, plusargs=()):
    result = subprocess.run(["vvp", "-n", str(image), f"+params={PARAMS}", *plusargs],
                            cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-10:])
        raise BenchError(f"vvp exited with {result.returncode} on {name}:\n{tail}")
    return text


def parse(text, figure, prefix, limit=None):
    """The bench's count of `figure` and the lines that describe it. The bench must have reached $finish, printed
    the count once as an integer and described every counted item, or the first `limit` of them."""
    if re.search(r"^\s*(FATAL|ERROR|VVP ERROR)\b|^%\S+ error", text, re.M):
        raise BenchError(f"the bench stopped on an error while counting {figure}")
    if not re.search(r"\$finish called at", text):
        raise BenchError(f"the bench did not finish while counting {figure}")
    lines = [line for line in text.splitlines() if line.startswith(figure)]
    if len(lines) != 1:
        raise BenchError(f"{len(lines)} lines give {figure}, one expected")
    match = re.fullmatch(rf"{figure} = (\d+)\s*", lines[0])
    if not match:
        raise BenchError(f"garbled line: {lines[0]!r}")
    count = int(match.group(1))
    described = [line for line in text.splitlines() if line.startswith(prefix)]
    expected = count if limit is None else min(count, limit)
    if len(described) != expected:
        raise BenchError(f"{figure} = {count}, but {len(described)} lines describe them")
    return count, described


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise BenchError("SIGNOFF_DIR is not set")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    for name, figure, prefix, limit in BENCHES:
        text = run_bench(name, compile_bench(name, folder), folder)
        count, described = parse(text, figure, prefix, limit)
        for line in described:
            print(f"{name}: {line}")
        figures[figure] = count

    for figure, count in figures.items():
        print(f"{figure} = {count}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
