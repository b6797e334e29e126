"""Macro bench pattern: the access sequence, its pin waveforms and the expected records."""

import json
import sys
from dataclasses import dataclass, field, asdict

ROWS = 16
MUXES = 4
BITS = 4
ALL = 0b1111

PERIOD_NS = 20.0
FIRST_RISE_NS = 10.0
SETUP_NS = 1.0
HOLD_NS = 0.3
EDGE_NS = 0.1

RESET_CYCLES = 2
CAL_CYCLES = 23
PRECAL_WRITE_CYCLE = RESET_CYCLES + 2
PRECAL_READ_CYCLE = RESET_CYCLES + 4

MUX_ROW = 7
PRECAL_WRITE_WORD = (MUX_ROW, 2)
PRECAL_READ_WORD = (0, 0)


def initial_word(row, mux):
    """Set state of a word: a checkerboard, so every cell is opposite to its row neighbours."""
    return ALL if (row + mux) % 2 else 0


def column(bit, mux):
    return MUXES * bit + mux


@dataclass
class Access:
    kind: str
    row: int = 0
    mux: int = 0
    data: int = 0
    tags: list = field(default_factory=list)
    cycle: int = -1
    expect: int = None

    @property
    def address(self):
        return self.row * MUXES + self.mux

    @property
    def word(self):
        return (self.row, self.mux)


def _accesses():
    ops = []

    def read(row, mux, *tags):
        ops.append(Access("R", row, mux, tags=list(tags)))

    def write(row, mux, data, *tags):
        ops.append(Access("W", row, mux, data, tags=list(tags)))

    # pre-calibration targets read back before any write reaches them
    x_row, x_mux = PRECAL_WRITE_WORD
    y_row, y_mux = PRECAL_READ_WORD
    for _ in range(2):
        read(y_row, y_mux, "precal_check")
        read(x_row, x_mux, "precal_check")

    # every row of mux setting 0 cleared
    for row in range(ROWS):
        write(row, 0, 0)

    # march up: read 0 twice, write 1, read 1; the previous row's 1 separates the reads
    for row in range(ROWS):
        separator = (row - 1, 0) if row else PRECAL_WRITE_WORD
        read(row, 0, *(["opposite"] if row == ROWS - 1 else []))
        read(*separator)
        read(row, 0, *(["opposite"] if row == ROWS - 1 else []))
        write(row, 0, ALL)
        read(row, 0, *(["opposite"] if row == 0 else []))

    # every mux setting of one row, both polarities, alternating writes and reads
    for data in (0, ALL):
        other = ALL ^ data
        write(MUX_ROW, 1, data, "supply")
        read(MUX_ROW, 1, "supply")
        write(MUX_ROW, 2, other, "supply")
        read(MUX_ROW, 2, "supply")
        write(MUX_ROW, 3, data, "supply")
        read(MUX_ROW, 3, "supply")
        read(MUX_ROW, 2)
        read(MUX_ROW, 1)
        read(MUX_ROW, 2)
        read(MUX_ROW, 3)

    # every written word once more, with a zero word between the ones
    zero_word = (MUX_ROW, 2)
    for row in range(ROWS):
        read(zero_word[0], zero_word[1], "final")
        read(row, 0, "final")
    for mux in (1, 3):
        read(zero_word[0], zero_word[1], "final")
        read(MUX_ROW, mux, "final")
    return ops


def build():
    """Cycle list with expected data, from reset to the end of the pattern."""
    state = {(r, m): initial_word(r, m) for r in range(ROWS) for m in range(MUXES)}
    cycles = []
    for k in range(RESET_CYCLES + CAL_CYCLES):
        if k == PRECAL_WRITE_CYCLE:
            access = Access("W", *PRECAL_WRITE_WORD, ALL ^ initial_word(*PRECAL_WRITE_WORD), ["precal"])
        elif k == PRECAL_READ_CYCLE:
            access = Access("R", *PRECAL_READ_WORD, tags=["precal"])
        else:
            access = Access("I", MUX_ROW, 0, tags=["reset" if k < RESET_CYCLES else "cal"])
        access.cycle = k
        cycles.append(access)

    for access in _accesses():
        access.cycle = len(cycles)
        if access.kind == "W":
            state[access.word] = access.data
        else:
            access.expect = state[access.word]
        cycles.append(access)
    return cycles


def check_properties(cycles):
    """Return the pattern properties that the cycle list breaks (empty when all hold)."""
    problems = []
    post = [c for c in cycles if c.kind != "I" and "precal" not in c.tags]
    reads = [c for c in post if c.kind == "R"]

    for first, second in zip(reads, reads[1:]):
        if (first.expect ^ second.expect) != ALL:
            problems.append(f"reads at cycles {first.cycle} and {second.cycle} expect words that are not complements")

    pending = {}
    for access in post:
        if access.kind == "R":
            pending[access.word] = pending.get(access.word, 0) + 1
        else:
            if pending.get(access.word) == 1:
                problems.append(f"word {access.word} is rewritten at cycle {access.cycle} after a single read")
            pending[access.word] = 0
    written = {c.word for c in post if c.kind == "W"}
    for word in written:
        last_write = max(c.cycle for c in post if c.kind == "W" and c.word == word)
        if not any(c.kind == "R" and c.word == word and "final" in c.tags and c.cycle > last_write for c in post):
            problems.append(f"word {word} is not read in the final section")

    def polarities(row, mux):
        seen_write = {c.data for c in post if c.kind == "W" and c.word == (row, mux)}
        seen_read = {c.expect for c in reads if c.word == (row, mux)}
        return seen_write >= {0, ALL} and seen_read >= {0, ALL}

    for row in range(ROWS):
        if not polarities(row, 0):
            problems.append(f"row {row} is not written and read in both polarities through mux 0")
    for mux in range(MUXES):
        if not polarities(MUX_ROW, mux):
            problems.append(f"mux {mux} of row {MUX_ROW} is not written and read in both polarities")

    opposite = opposite_reads(cycles)
    for polarity in (0, ALL):
        if not any(c.expect == polarity for c in opposite):
            problems.append(f"no read of {polarity:04b} sees fifteen opposite cells in its column")

    precal = [c for c in cycles if "precal" in c.tags]
    if {c.kind for c in precal} != {"R", "W"}:
        problems.append("one write and one read must be tried before calibration ends")
    for access in precal:
        later = [c for c in post if c.word == access.word]
        if not later or later[0].kind != "R":
            problems.append(f"pre-calibration {access.kind} target {access.word} is not read back before a write")

    kinds = [c.kind for c in post if "supply" in c.tags]
    if len(kinds) < 4 or any(a == b for a, b in zip(kinds, kinds[1:])):
        problems.append("the supply section does not alternate writes and reads")
    return problems


def opposite_reads(cycles):
    """Reads of mux 0 whose column's other fifteen cells hold the opposite data, from the replayed state."""
    state = {(r, m): initial_word(r, m) for r in range(ROWS) for m in range(MUXES)}
    found = []
    for access in cycles:
        if access.kind == "W" and "precal" not in access.tags:
            state[access.word] = access.data
        elif access.kind == "R" and access.mux == 0 and "precal" not in access.tags:
            others = {state[(r, 0)] for r in range(ROWS) if r != access.row}
            if others == {ALL ^ access.expect} and "opposite" in access.tags:
                found.append(access)
    return found


def rise_ns(cycle):
    return FIRST_RISE_NS + PERIOD_NS * cycle


def pin_values(access):
    """Logic levels of the address, data and write-enable pins during the valid window."""
    values = {f"a{i}": (access.address >> i) & 1 for i in range(6)}
    values.update({f"di{i}": (access.data >> i) & 1 for i in range(BITS)})
    values["we"] = 1 if access.kind == "W" else 0
    return values


def waveforms(cycles):
    """PWL points per pin: valid from SETUP_NS before each rising edge to HOLD_NS after it, complement otherwise."""
    pins = [f"a{i}" for i in range(6)] + [f"di{i}" for i in range(BITS)] + ["we"]
    points = {pin: [] for pin in pins}
    for access in cycles:
        values = pin_values(access)
        if access.kind == "I":
            values["we"] = 0
        start = rise_ns(access.cycle) - SETUP_NS
        end = rise_ns(access.cycle) + HOLD_NS
        # the complement of the coming word turns on with the clock's falling edge, so that it adds no
        # time-step event of its own (ngspice cuts the step at every corner of a source)
        middle = rise_ns(access.cycle) - PERIOD_NS / 2 - EDGE_NS / 2
        for pin in pins:
            valid = values[pin]
            if points[pin] and points[pin][-1][1] != 1 - valid:
                points[pin] += [(middle, points[pin][-1][1]), (middle + EDGE_NS, 1 - valid)]
            points[pin] += [(start - EDGE_NS, 1 - valid), (start, valid), (end, valid), (end + EDGE_NS, 1 - valid)]
    reset_release = rise_ns(RESET_CYCLES) - PERIOD_NS / 4
    points["rst_n"] = [(0.0, 0), (reset_release, 0), (reset_release + EDGE_NS, 1)]
    return points


def stimulus(cycles):
    """ngspice PWL sources for the pins, each through its source resistor (r_pin)."""
    lines = ["* generated by ikat/pattern.py; do not edit"]
    for pin, pts in waveforms(cycles).items():
        if pts[0][0] > 0:
            pts = [(0.0, pts[0][1])] + pts
        body = " ".join(f"{t:.3f}n {{{v}*vdd_bench}}" for t, v in pts)
        lines.append(f"v_{pin} {pin}_drive 0 pwl({body})")
        lines.append(f"r_{pin} {pin}_drive {pin} {{r_pin}}")
    end = rise_ns(len(cycles)) + 2.0
    lines.append(f".param t_stop={end:.1f}n")
    lines.append("* do latches start opposite to the word of the pre-calibration read")
    held = ALL ^ initial_word(*PRECAL_READ_WORD)
    for bit in range(BITS):
        value = (held >> bit) & 1
        latch = f"xmacro.xio.xldo{bit}"
        lines.append(f".ic v({latch}.a_560_47#)={{{value}*vdd}} v({latch}.a_713_21#)={{{1 - value}*vdd}}")
    lines.append("* set state of every cell")
    for row in range(ROWS):
        for col in range(MUXES * BITS):
            bit, mux = divmod(col, MUXES)
            value = initial_word(row, mux) & 1
            node = cell_node(row, col)
            lines.append(f".ic v({node}.q)={{{value}*vdd}} v({node}.qb)={{{1 - value}*vdd}}")
    return "\n".join(lines) + "\n"


def cell_node(row, col):
    """Hierarchical name of a cell instance in the macro bench."""
    bit, mux = divmod(col, MUXES)
    column_path = "xsense.xcolumn" if mux == 0 else f"xcol{mux}"
    return f"xmacro.xarray.xslice{bit}.{column_path}.x{row}"


def expected(cycles):
    return {
        "period_ns": PERIOD_NS,
        "first_rise_ns": FIRST_RISE_NS,
        "cal_cycles": CAL_CYCLES,
        "reset_cycles": RESET_CYCLES,
        "cycles": [
            {k: v for k, v in asdict(c).items()} | {"address": c.address, "rise_ns": rise_ns(c.cycle)}
            for c in cycles
        ],
        "opposite": [c.cycle for c in opposite_reads(cycles)],
    }


def main(argv):
    cycles = build()
    problems = check_properties(cycles)
    if problems:
        print("\n".join(problems), file=sys.stderr)
        return 1
    out_stimulus, out_expected = argv[1], argv[2]
    with open(out_stimulus, "w") as f:
        f.write(stimulus(cycles))
    with open(out_expected, "w") as f:
        json.dump(expected(cycles), f, indent=1)
        f.write("\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
