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
SETUP_NS = 2.0
HOLD_NS = 0.3
EDGE_NS = 0.1

RESET_CYCLES = 2
CAL_CYCLES = 23
PRECAL_WRITE_CYCLE = RESET_CYCLES + 2
PRECAL_READ_CYCLE = RESET_CYCLES + 4

MUX_ROW = 7

# the pre-calibration write and read share one word; should both be accepted, do holds still, but the word's
# first read after calibration then fails on the write
PRECAL_WORD = (0, 0)

# do starts apart from the pre-calibration read's word in two bits, and the first read after calibration
# returns 1111, so that it repeats those two and changes the other two
DO_START = 0b0011

# two words of mixed data, each read in the final section between a 1111 and a 0000, so that every bit is
# read twice in a row as a 1 and as a 0
MIXED = [((12, 1), 0b1100), ((3, 2), 0b0011)]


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

    even = list(range(0, ROWS, 2))
    odd = list(range(1, ROWS, 2))
    precal_row, _ = PRECAL_WORD

    # even rows up, so that row 0, still in its set state, is read against fifteen ones; a 1111 goes first, so
    # that the first read repeats the bits that do starts high
    for row in even[1:]:
        write(row, 0, ALL)
    read(even[1], 0)
    read(precal_row, 0, "precal_check", "opposite")
    read(even[1], 0)
    read(precal_row, 0, "precal_check", "opposite")
    write(precal_row, 0, ALL)
    read(even[1], 0)
    write(even[1], 0, 0)

    # odd rows down while even rows return; each odd row is read between the two reads of an even row
    partners = even[2:] + [precal_row]
    for row, partner in zip(odd, partners):
        write(row, 0, 0)
        read(row, 0)
        read(partner, 0)
        read(row, 0)
        if partner == precal_row:
            # row 0 is the last one high, against fifteen zeros
            write(odd[-1], 0, 0)
            read(partner, 0, "opposite")
        else:
            read(partner, 0)
            write(partner, 0, 0)

    # mux settings 1 to 3 of one row and the last returns of mux 0, alternating writes and reads for the
    # supply current
    supply = [
        ("W", MUX_ROW, 1, ALL), ("R", odd[-1], 0), ("W", MUX_ROW, 2, 0), ("R", MUX_ROW, 1),
        ("W", MUX_ROW, 3, ALL), ("R", MUX_ROW, 2), ("W", precal_row, 0, 0), ("R", MUX_ROW, 3),
        ("W", odd[0], 0, ALL), ("R", odd[-1], 0), ("W", odd[-1], 0, ALL), ("R", MUX_ROW, 1),
        ("W", MUX_ROW, 1, 0), ("R", MUX_ROW, 2), ("W", MUX_ROW, 2, ALL), ("R", MUX_ROW, 3),
    ]
    for kind, row, mux, *data in supply:
        if kind == "W":
            write(row, mux, data[0], "supply")
        else:
            read(row, mux, "supply")
    write(MUX_ROW, 3, 0)
    for row in odd[1:-1]:
        write(row, 0, ALL)
    for (row, mux), data in MIXED:
        write(row, mux, data)

    # every written word once more, after the last write
    (upper, _), (lower, _) = MIXED
    for row in range(ROWS):
        read(row, 0, "final")
    read(*upper, "final")
    read(MUX_ROW, 1, "final")
    read(MUX_ROW, 2, "final")
    read(*lower, "final")
    read(MUX_ROW, 3, "final")
    return ops


def build():
    """Cycle list with expected data, from reset to the end of the pattern."""
    state = {(r, m): initial_word(r, m) for r in range(ROWS) for m in range(MUXES)}
    cycles = []
    for k in range(RESET_CYCLES + CAL_CYCLES):
        if k == PRECAL_WRITE_CYCLE:
            access = Access("W", *PRECAL_WORD, ALL ^ initial_word(*PRECAL_WORD), ["precal"])
        elif k == PRECAL_READ_CYCLE:
            access = Access("R", *PRECAL_WORD, tags=["precal"])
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
    writes = [c for c in post if c.kind == "W"]

    for first, second in zip(reads, reads[1:]):
        if first.expect == second.expect:
            problems.append(f"reads at cycles {first.cycle} and {second.cycle} expect the same word")
    for bit in range(BITS):
        for value in (0, 1):
            if not any((first.expect >> bit) & 1 == value == (second.expect >> bit) & 1
                       for first, second in zip(reads, reads[1:])):
                problems.append(f"no two reads in a row return {value} on bit {bit}")
    if reads and reads[0].expect in (DO_START, ALL ^ DO_START):
        problems.append("the first read after calibration does not repeat some bits of do's start and change others")

    # reads of each word since its last write
    pending = {}
    written_once = set()
    for access in post:
        if access.kind == "R":
            pending[access.word] = pending.get(access.word, 0) + 1
            continue
        count = pending.get(access.word, 0)
        if count == 1:
            problems.append(f"word {access.word} is rewritten at cycle {access.cycle} after a single read")
        elif count == 0 and access.word in written_once:
            problems.append(f"word {access.word} is rewritten at cycle {access.cycle} before it is read back")
        pending[access.word] = 0
        written_once.add(access.word)

    last_write = max((c.cycle for c in writes), default=-1)
    for word in {c.word for c in writes}:
        if not any(c.word == word and "final" in c.tags and c.cycle > last_write for c in reads):
            problems.append(f"word {word} is not read in the final section, after the last write")

    def polarities(row, mux):
        stored = initial_word(row, mux)
        flipped = set()
        for access in writes:
            if access.word == (row, mux):
                if access.data != stored:
                    flipped.add(access.data)
                stored = access.data
        seen_read = {c.expect for c in reads if c.word == (row, mux)}
        return flipped >= {0, ALL} and seen_read >= {0, ALL}

    for row in range(ROWS):
        if not polarities(row, 0):
            problems.append(f"row {row} is not written over its opposite and read in both polarities through mux 0")
    for mux in range(MUXES):
        if not polarities(MUX_ROW, mux):
            problems.append(f"mux {mux} of row {MUX_ROW} is not written over its opposite and read in both polarities")

    opposite = opposite_reads(cycles)
    for polarity in (0, ALL):
        if not any(c.expect == polarity for c in opposite):
            problems.append(f"no read of {polarity:04b} sees fifteen opposite cells in its column")
    tagged = [c for c in cycles if "opposite" in c.tags]
    if len(tagged) != len(opposite):
        problems.append("a read tagged opposite does not see fifteen opposite cells in its column")

    for row in range(ROWS):
        bits = [(initial_word(row, col % MUXES) >> (col // MUXES)) & 1 for col in range(MUXES * BITS)]
        if any(left == right for left, right in zip(bits, bits[1:])):
            problems.append(f"row {row} does not start with every cell opposite to its neighbours")

    precal = [c for c in cycles if "precal" in c.tags]
    if DO_START == initial_word(*PRECAL_WORD):
        problems.append("do starts with the word of the pre-calibration read")
    if {c.kind for c in precal} != {"R", "W"}:
        problems.append("one write and one read must be tried before calibration ends")
    first_post = min((c.cycle for c in post), default=None)
    for access in precal:
        later = [c for c in post if c.word == access.word]
        if not later or later[0].kind != "R":
            problems.append(f"pre-calibration {access.kind} target {access.word} is not read back before a write")
        if first_post is not None and access.cycle > first_post:
            problems.append(f"pre-calibration {access.kind} at cycle {access.cycle} lies among the accesses")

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
    lines.append("* do latches start apart from the word of the pre-calibration read")
    for bit in range(BITS):
        value = (DO_START >> bit) & 1
        lines.append(f".ic v(xmacro.xio.dx{bit})={{{1 - value}*vdd}}")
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
    column_path = "xsense" if mux == 0 else f"xcol{mux}"
    return f"xmacro.xarray.xslice{bit}.{column_path}.x{row}"


def expected(cycles):
    return {
        "generated": "by ikat/pattern.py; do not edit",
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
    # the generator's note goes on the first line, beside the opening brace
    text = json.dumps(expected(cycles), indent=1)
    with open(out_expected, "w") as f:
        f.write("{" + text[1:].lstrip() + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
