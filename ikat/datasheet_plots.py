"""Datasheet plots from a signoff run's spec/values.csv: python3 -m ikat.datasheet_plots VALUES.csv OUTDIR"""

import csv
import pathlib
import re
import sys
from collections import defaultdict

CORNERS = ["tt_25C_1v80", "ss_0C_1v62", "ff_85C_1v98", "fs_85C_1v98", "sf_0C_1v62"]


class ValuesError(ValueError):
    pass


def parse_where(where):
    """Corner, conditions and sample of a values.csv place, e.g. 'ss_0C_1v62 ripple_mv=150 sample 3'."""
    tokens = where.split()
    if not tokens or tokens[0] not in CORNERS:
        raise ValuesError(f"unknown corner in {where!r}")
    conditions = {}
    sample = 0
    rest = tokens[1:]
    while rest:
        token = rest.pop(0)
        if token == "sample":
            if not rest or not rest[0].isdigit():
                raise ValuesError(f"sample without a number in {where!r}")
            sample = int(rest.pop(0))
        elif re.fullmatch(r"\w+=[\w.+-]+", token):
            name, value = token.split("=", 1)
            conditions[name] = value
        else:
            raise ValuesError(f"unreadable {token!r} in {where!r}")
    return tokens[0], conditions, sample


def read_values(path):
    """Rows of values.csv as {row: [(corner, conditions, sample, value, netlist)]}."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValuesError(f"{path} does not exist")
    found = defaultdict(list)
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise ValuesError(f"{path} has no row, where, value and netlist columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ValuesError(f"{path}: value {line['value']!r} of {line['row']} is not a number") from None
            corner, conditions, sample = parse_where(line["where"])
            found[line["row"]].append((corner, conditions, sample, value, line["netlist"]))
    if not found:
        raise ValuesError(f"{path} holds no values")
    return found


def by_corner(entries, conditions=None):
    """One value per corner, samples left out, in corner order; a corner given twice is an error."""
    picked = {}
    for corner, where, sample, value, _ in entries:
        if sample or (conditions is not None and where != conditions):
            continue
        if corner in picked:
            raise ValuesError(f"two values at {corner} {where}")
        picked[corner] = value
    return [(corner, picked[corner]) for corner in CORNERS if corner in picked]


def pairs_by_sample(trimmed, untrimmed, conditions=None):
    """(corner, sample, untrimmed, trimmed) for every sample that has both figures."""
    def index(entries):
        return {(c, s): v for c, w, s, v, _ in entries if s and (conditions is None or w == conditions)}
    after, before = index(trimmed), index(untrimmed)
    common = sorted(set(after) & set(before), key=lambda key: (CORNERS.index(key[0]), key[1]))
    if not common:
        raise ValuesError("no sample has both the untrimmed and the calibrated offset")
    return [(corner, sample, before[(corner, sample)], after[(corner, sample)]) for corner, sample in common]


def plot(values, folder, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    colours = dict(zip(CORNERS, ["tab:blue", "tab:red", "tab:green", "tab:purple", "tab:orange"]))

    # read access over the corners
    access = by_corner(values["read_access"], {})
    figure, axes = plt.subplots(figsize=(5.5, 3.2))
    names = [corner for corner, _ in access]
    axes.bar(range(len(names)), [v for _, v in access], 0.5)
    axes.axhline(5.0, color="k", lw=1, label="limit 5 ns")
    axes.axhline(3.5, color="k", lw=1, ls="--", label="stretch 3.5 ns")
    axes.set_xticks(range(len(names)), names, fontsize=7)
    axes.set_ylabel("read access (ns)")
    axes.set_title(f"Read access, macro with the extracted column ({run})", fontsize=8)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(folder / "access_corners.png", dpi=110)
    plt.close(figure)

    # offset before and after calibration
    pairs = pairs_by_sample(values["sense_offset"], values["sense_offset_untrimmed"])
    figure, axes = plt.subplots(figsize=(5.5, 3.2))
    for corner in CORNERS:
        mine = [p for p in pairs if p[0] == corner]
        if mine:
            axes.scatter([p[2] for p in mine], [p[3] for p in mine], s=14, color=colours[corner], label=corner)
    axes.axhline(8.0, color="k", lw=1, label="limit 8 mV")
    axes.set_xlabel("untrimmed offset (mV)")
    axes.set_ylabel("offset after calibration (mV)")
    axes.set_title(f"Sense offset by mismatch sample, extracted column ({run})", fontsize=8)
    axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(folder / "offset_samples.png", dpi=110)
    plt.close(figure)

    # bitline differential at sae
    differential = by_corner(values["bitline_differential"], {})
    figure, axes = plt.subplots(figsize=(5.5, 3.0))
    axes.bar(range(len(differential)), [v for _, v in differential], 0.5)
    axes.axhline(60.0, color="k", lw=1, label="limit 60 mV")
    axes.set_xticks(range(len(differential)), [c for c, _ in differential], fontsize=7)
    axes.set_ylabel("differential at sae (mV)")
    axes.set_title(f"Bitline differential at sense enable, extracted column ({run})", fontsize=8)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(folder / "bitline_corners.png", dpi=110)
    plt.close(figure)


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m ikat.datasheet_plots VALUES.csv OUTDIR RUN", file=sys.stderr)
        return 2
    try:
        values = read_values(argv[1])
        for row in ("read_access", "sense_offset", "sense_offset_untrimmed", "bitline_differential"):
            if row not in values:
                raise ValuesError(f"{argv[1]} has no row {row}")
        plot(values, argv[2], argv[3])
    except ValuesError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
