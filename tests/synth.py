"""Synthetic macro records with known answers, for the checker's tests."""

import numpy as np

from ikat import pattern

NS = 1e-9
EDGE = 0.05 * NS
PREDECODE_RAMP = 0.4 * NS
DEC_EN_DELAY = 0.35 * NS


class Signal:
    def __init__(self, level=0.0):
        self.knots = [(0.0, level)]

    @property
    def level(self):
        return self.knots[-1][1]

    def step(self, when, level, ramp=EDGE):
        if level == self.level:
            return
        self.knots += [(when, self.level), (when + ramp, level)]

    def pulse(self, start, stop, level):
        base = self.level
        self.step(start, level)
        self.step(stop, base)


def record():
    cycles = pattern.build()
    return pattern.expected(cycles)


def synthesize(rec, vdd=1.8, access_ns=1.4, dv_mv=120.0, charge_pc=2.0, faults=(), access_by_cycle=None,
               dv_by_cycle=None, ripple_edges_ns=(), predecode_ns=0.6, predecode_by_cycle=None, glitch_by_cycle=None):
    """Vectors of a macro that does what the record expects, with the named faults planted."""
    period = rec["period_ns"] * NS
    faults = set(faults)
    access_by_cycle = access_by_cycle or {}
    dv_by_cycle = dv_by_cycle or {}
    predecode_by_cycle = predecode_by_cycle or {}
    glitch_by_cycle = glitch_by_cycle or {}
    names = ["clk", "cal", "cal_done", "sae", "wd_en", "dec_en", "isupply", "ripple"]
    names += [f"pa{i}" for i in range(4)] + [f"pb{i}" for i in range(4)]
    sig = {name: Signal() for name in names}
    for b in range(4):
        sig[f"do{b}"] = Signal(vdd * (pattern.DO_START >> b & 1))
        sig[f"bl{b}"] = Signal()
        sig[f"blb{b}"] = Signal()
    for r in range(16):
        sig[f"wl{r}"] = Signal()
        sig[f"q{r}"] = Signal()
    for m in range(4):
        sig[f"sel{m}"] = Signal()
    for m in range(4):
        sig[f"pre{m}"] = Signal(vdd)

    cal_start = (rec["first_rise_ns"] + period / NS * rec["reset_cycles"]) * NS - 5 * NS
    cal_end = (rec["first_rise_ns"] + period / NS * (rec["reset_cycles"] + rec["cal_cycles"] - 1)) * NS + 12 * NS
    sig["cal"].pulse(cal_start, cal_end, vdd)
    sig["cal_done"].step(cal_end, vdd)

    written = set()
    reads = {}
    for cycle in rec["cycles"]:
        rise = cycle["rise_ns"] * NS
        index = cycle["cycle"]
        sig["clk"].pulse(rise - EDGE / 2, rise + period / 2, vdd)
        sig["isupply"].pulse(rise + 0.5 * NS, rise + 1.5 * NS, charge_pc * 1e-12 / (1.0 * NS))
        kind = cycle["kind"]
        in_cal = cal_start < rise < cal_end
        accepted = kind in "RW" and "precal" not in cycle["tags"]
        if in_cal:
            sig["sae"].pulse(rise + 0.9 * NS - EDGE / 2, rise + 3.5 * NS, vdd)
        if "precal" in cycle["tags"] and "precal_read" in faults and kind == "R":
            stored = pattern.initial_word(cycle["row"], cycle["mux"])
            for b in range(4):
                sig[f"do{b}"].step(rise + access_ns * NS, vdd * (stored >> b & 1))
        if not accepted:
            continue
        word = (cycle["row"], cycle["mux"])
        # complement row from the clock fall, then the row from the window start, each after the latch and NAND
        settle = predecode_by_cycle.get(index, predecode_ns) * NS
        for row, when in ((cycle["row"] ^ 0b1111, rise - period / 2 + predecode_ns * NS),
                          (cycle["row"], rise - pattern.SETUP_NS * NS + settle)):
            for i in range(4):
                sig[f"pa{i}"].step(when, vdd * (row & 3 == i), ramp=PREDECODE_RAMP)
                sig[f"pb{i}"].step(when, vdd * (row >> 2 == i), ramp=PREDECODE_RAMP)
        sig["dec_en"].pulse(rise + DEC_EN_DELAY, rise + 2.5 * NS, vdd)
        sig[f"pre{cycle['mux']}"].pulse(rise + 0.1 * NS, rise + 3.8 * NS, 0.0)
        sig[f"wl{cycle['row']}"].pulse(rise + 0.45 * NS, rise + 3.0 * NS, vdd)
        sig[f"sel{cycle['mux']}"].pulse(rise + 0.3 * NS, rise + 3.4 * NS, vdd)
        if kind == "W":
            sig["wd_en"].pulse(rise + 0.3 * NS, rise + 3.2 * NS, vdd)
            written.add(word)
            reads[word] = 0
            if cycle["mux"] == 0:
                sig[f"q{cycle['row']}"].step(rise + 1.0 * NS, vdd * (cycle["data"] & 1))
            continue
        sig["sae"].pulse(rise + 0.9 * NS - EDGE / 2, rise + 3.5 * NS, vdd)
        value = cycle["expect"]
        if "destructive" in faults and reads.get(word, 0) >= 1:
            value ^= 0b1111
        if "precal_write" in faults and word == tuple(pattern.PRECAL_WORD) and word not in written:
            value ^= 0b1111
        reads[word] = reads.get(word, 0) + 1
        if index in dv_by_cycle or index in rec["opposite"]:
            dv = dv_by_cycle.get(index, dv_mv) * 1e-3
            for b in range(4):
                line = f"bl{b}" if value >> b & 1 else f"blb{b}"
                sig[line].knots += [(rise + 0.5 * NS, 0.0), (rise + 1.3 * NS, 2 * dv), (rise + 4.0 * NS, 0.0)]
        if index == faults_cycle(faults, "missed"):
            continue
        delay = access_by_cycle.get(index, access_ns) * NS
        if index == faults_cycle(faults, "stale"):
            delay = period + 0.5 * NS
        for b in range(4):
            level = vdd * (value >> b & 1)
            do = sig[f"do{b}"]
            if level != do.level:
                do.knots += [(rise + delay - 0.1 * NS, do.level), (rise + delay, level)]
            elif index in glitch_by_cycle:
                # a kept bit swings this fraction of the way to the other rail from 1.0 to 2.5 ns
                swing = glitch_by_cycle[index] * (vdd - 2 * level)
                do.knots += [(rise + 1.0 * NS, level), (rise + 1.05 * NS, level + swing),
                             (rise + 2.5 * NS, level + swing), (rise + 2.55 * NS, level)]

    sig["ripple"] = Signal(-0.075)
    for when in ripple_edges_ns:
        level = -sig["ripple"].level
        sig["ripple"].step(when * NS - 0.5 * NS, level, ramp=1.0 * NS)

    end = rec["cycles"][-1]["rise_ns"] * NS + period + 2 * NS
    grid = sorted({t for s in sig.values() for t, _ in s.knots} | {end})
    grid = np.array(grid)
    vectors = {"time": grid}
    for name, s in sig.items():
        t, v = zip(*(s.knots + [(end, s.level)]))
        t = np.array(t) + np.arange(len(t)) * 1e-18
        vectors[name] = np.interp(grid, t, np.array(v))
    return vectors


def faults_cycle(faults, name):
    for fault in faults:
        if isinstance(fault, tuple) and fault[0] == name:
            return fault[1]
    return None


def write_raw(path, vectors, binary=True):
    names = list(vectors)
    points = len(vectors["time"])
    with open(path, "wb") as f:
        header = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real",
                  f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
        header += [f"\t{i}\t{name}\t{'time' if name == 'time' else 'voltage'}" for i, name in enumerate(names)]
        header.append("Binary:" if binary else "Values:")
        f.write(("\n".join(header) + "\n").encode())
        table = np.column_stack([vectors[n] for n in names])
        if binary:
            f.write(table.astype("<f8").tobytes())
        else:
            for i, row in enumerate(table):
                f.write((f" {i}\t" + "\n\t".join(f"{v:.15e}" for v in row) + "\n").encode())
