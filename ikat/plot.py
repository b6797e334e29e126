"""Datasheet plot of one read from a macro bench record: python3 -m ikat.plot RAW CYCLE OUT.png"""

import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import raw  # noqa: E402

EXPECTED = pathlib.Path(__file__).resolve().parent.parent / "benches" / "macro_expected.json"


def read_window(vectors, rise_ns, before_ns=1.0, after_ns=8.0):
    time_ns = vectors["time"] * 1e9
    keep = (time_ns >= rise_ns - before_ns) & (time_ns <= rise_ns + after_ns)
    return time_ns[keep] - rise_ns, keep


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    vectors = raw.read(argv[1])
    cycle = json.loads(EXPECTED.read_text())["cycles"][int(argv[2])]
    if cycle["kind"] != "R":
        print(f"plot: cycle {argv[2]} is not a read", file=sys.stderr)
        return 1
    time_ns, keep = read_window(vectors, cycle["rise_ns"])
    wordline = f"wl{cycle['row']}"

    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    axes[0].plot(time_ns, vectors["clk"][keep], "k--", label="clk", linewidth=1)
    precharge = f"pre{cycle['mux']}"
    for name in (wordline, "sae", "do0", precharge):
        axes[0].plot(time_ns, vectors[name][keep], label=name, linewidth=1)
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right", fontsize=7, ncol=5)
    for name in ("bl0", "blb0"):
        axes[1].plot(time_ns, vectors[name][keep] * 1e3, label=name, linewidth=1)
    axes[1].set_ylabel("mV")
    axes[1].set_xlabel("ns after the rising edge of clk")
    axes[1].legend(loc="upper right", fontsize=7)
    figure.tight_layout()
    figure.savefig(argv[3], dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
