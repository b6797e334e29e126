import sys

from netlists import bench

# cycle list: address, we, data, cal, cal_done, out stand-in
cycles = [
    (22, 0, 0b0101, 0, 0, 0b1111),
    (41, 1, 0b1010, 1, 0, 0b0000),
    (42, 0, 0b0101, 1, 0, 0b1111),
    (22, 0, 0b0110, 0, 1, 0b1010),
    (41, 1, 0b1010, 0, 1, 0b0101),
    (63, 0, 0b0011, 0, 1, 0b0110),
    (0, 1, 0b0110, 0, 1, 0b0100),
    (0, 0, 0b1001, 0, 1, 0b0011),
]
N = len(cycles)
accepted = [k for k, c in enumerate(cycles) if c[4] and not c[3]]
reads = [k for k in accepted if not cycles[k][1]]
writes = [k for k in accepted if cycles[k][1]]

L = []
w = L.append
L.extend(bench.preamble("timing block, io and row decoder on estimated loads", "netlists/write_timing_bench.py"))
w("xio clk a0 a1 a2 a3 a4 a5 di0 di1 di2 di3 we al0 al1 al2 al3 al4 al5 dil0 dil1 dil2 dil3 wel")
w("+ out0 out1 out2 out3 do_en cal_done do0 do1 do2 do3 vdd 0 ikat_io")
w("xtim clk al0 al1 wel cal cal_done pre0 pre1 pre2 pre3 pre_dl dec_en sel0 sel1 sel2 sel3 wd_en sae do_en vdd 0 ikat_timing")
w("xdec al2 al3 al4 al5 dec_en cal " + " ".join(f"wl{j}" for j in range(16)) + " vdd 0 ikat_row_decoder")
w("")
w("* clock, 80 ps edges through 100 ohm")
w(f"vclk clk_src 0 pulse(0 {{vdd}} {bench.FIRST - bench.EDGE / 2:g}n {bench.EDGE:g}n {bench.EDGE:g}n "
  f"{bench.PERIOD / 2 - bench.EDGE:g}n {bench.PERIOD:g}n)")
w("rclk clk_src clk 100")
w("")
w("* inputs valid from 1 ns before the rising edge to 0.3 ns after it, complements otherwise")
names = [f"a{b}" for b in range(6)] + [f"di{b}" for b in range(4)] + ["we"]
for nm in names:
    if nm.startswith("a"):
        b = int(nm[1:])
        vals = [(c[0] >> b) & 1 for c in cycles]
    elif nm.startswith("di"):
        b = int(nm[2:])
        vals = [(c[2] >> b) & 1 for c in cycles]
    else:
        vals = [c[1] for c in cycles]
    L.extend(bench.pwl_text(nm, nm + "_src", bench.pwl_bits(vals)))
    w(f"r{nm} {nm}_src {nm} 100")
w("")
w("* controller outputs, changed after the falling edge")
L.extend(bench.controller_sources(cycles, 3, 4))
w("")
w("* sense amplifier outputs, changed 0.5 ns after each rising edge and 1.5 ns in the last")
for b in range(4):
    ch = [(bench.rise(k) + (1.5 if k == N - 1 else 0.5), (c[5] >> b) & 1) for k, c in enumerate(cycles)]
    L.extend(bench.pwl_text(f"out{b}", f"out{b}_src", bench.pwl_levels(ch, 0)))
    w(f"rout{b} out{b}_src out{b} 100")
w("")
w("* control wires across the array, as in ikat_array")
for node in ["pre0", "pre1", "pre2", "pre3", "pre_dl", "sel0", "sel1", "sel2", "sel3", "wd_en", "sae"]:
    w(f"cwire_{node} {node} 0 14f")
w("")
w("* bitline precharge, 4 columns of 3 devices on each line, and 4 data-line precharges")
for k in range(4):
    w(f"xlpre{k} 0 pre{k} 0 0 sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 m=4")
w("xlpredl 0 pre_dl 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=4")
w("")
w("* column select, 4 mux legs of 2 devices each")
for k in range(4):
    w(f"xlsel{k} 0 sel{k} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8")
w("")
w("* write drivers and sense amplifiers, 4 of each")
w("xlwdn 0 wd_en 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4")
w("xlwdp vbench wd_en vbench vbench sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4")
w("xlsaen 0 sae 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4")
w("xlsaep vbench sae vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4")
w("")
w("* wordlines, 32 access gates each")
for j in range(16):
    w(f"xlwl{j} 0 wl{j} 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32")
w("")
w("* do loads, a flip-flop D pin and 20 fF each")
for b in range(4):
    w(f"xff{b} clk do{b} 0 0 vbench vbench ffq{b} sky130_fd_sc_hd__dfxtp_1")
    w(f"cdo{b} do{b} 0 20f")
w("")
tstop = bench.rise(N - 1) + bench.PERIOD / 2 + 2
w(f".tran 10p {tstop:g}n 0 1n")
w("")
w(".control")
w("set num_threads=1")
w("save vdd#branch clk dec_en pre0 pre1 pre2 pre3 pre_dl sae do_en wd_en sel0 sel1 sel2 sel3 do0 do1 do2 do3 out0 out1 out2 out3 vdd " + " ".join(f"wl{j}" for j in range(16)))
w("run")
w("let h = 0.5*v(vdd)[0]")
w("let lo = 0.1*v(vdd)[0]")
w("let hi = 0.9*v(vdd)[0]")
w("")
L.extend(bench.wordline_check(cycles, accepted, N))
w("")
w("* sel, wd_en, sae and do_en stay off in rejected cycles")
w("let gate_errors = 0")
for k, c in enumerate(cycles):
    if k in accepted:
        continue
    t1, t2 = bench.rise(k) - 2, bench.rise(k) + bench.PERIOD / 2 + 0.4
    sig = ["wd_en", "do_en", "sel1", "sel2", "sel3"] + (["sae"] if not c[3] else []) + (["sel0"] if not c[3] else [])
    for s in sig:
        w(f"let peak = vecmax(v({s})*(time ge {t1:g}e-9)*(time le {t2:g}e-9))")
        w("if peak gt lo")
        w(f"  echo {s} on in cycle {k}")
        w("  let gate_errors = gate_errors + 1")
        w("end")
    # a calibration firing releases column 0 and the data lines; every other line stays on
    held = ["pre1", "pre2", "pre3"] + ([] if c[3] else ["pre0", "pre_dl"])
    for line in held:
        w(f"let low = vecmin(v({line})+v(vdd)*((time lt {t1:g}e-9)+(time gt {t2:g}e-9)))")
        w("if low lt hi")
        w(f"  echo {line} off in cycle {k}")
        w("  let gate_errors = gate_errors + 1")
        w("end")
    if c[3]:
        for line in ["pre0", "pre_dl"]:
            w(f"let low = vecmin(v({line})+v(vdd)*((time lt {t1:g}e-9)+(time gt {t2:g}e-9)))")
            w("if low gt lo")
            w(f"  echo {line} not released in calibration cycle {k}")
            w("  let gate_errors = gate_errors + 1")
            w("end")
        w(f"let low = vecmin(v(sel0)+v(vdd)*((time lt {bench.rise(k) - 5:g}e-9)+(time gt {t2:g}e-9)))")
        w("if low lt hi")
        w(f"  echo sel0 off in cycle {k}")
        w("  let gate_errors = gate_errors + 1")
        w("end")
        w(f"let peak = vecmax(v(sae)*(time ge {t1:g}e-9)*(time le {t2:g}e-9))")
        w("if peak lt hi")
        w(f"  echo sae idle in cycle {k}")
        w("  let gate_errors = gate_errors + 1")
        w("end")
w("")
w("* event times from the clock pin")
gaps = {"wl_sel": [], "sel_pre": [], "wd_pre": [], "wd_sel": [], "sae_pre": [], "wl_pre": [], "pre_wl": [], "pre_wd": [],
        "wl_wd": [], "do_en_sae": []}
for k in accepted:
    a, we = cycles[k][0], cycles[k][1]
    row, col = a >> 2, a & 3
    tk = bench.rise(k)
    td = f"td={tk - 1:g}n"
    w(f"meas tran c{k} when v(clk)=$&h rise=1 {td}")
    w(f"meas tran den{k} when v(dec_en)=$&h rise=1 {td}")
    w(f"meas tran wlon{k} when v(wl{row})=$&h rise=1 {td}")
    w(f"meas tran wloff{k} when v(wl{row})=$&h fall=1 {td}")
    w(f"meas tran prf{k} when v(pre{col})=$&h fall=1 {td}")
    w(f"meas tran prl{k} when v(pre{col})=$&lo fall=1 {td}")
    w(f"meas tran pron{k} when v(pre{col})=$&h rise=1 {td}")
    w(f"meas tran seloff{k} when v(sel{col})=$&h fall=1 {td}")
    if we:
        w(f"meas tran wdon{k} when v(wd_en)=$&h rise=1 {td}")
        w(f"meas tran wdoff{k} when v(wd_en)=$&h fall=1 {td}")
    else:
        w(f"meas tran saon{k} when v(sae)=$&h rise=1 {td}")
        w(f"meas tran saoff{k} when v(sae)=$&h fall=1 {td}")
        w(f"meas tran doen{k} when v(do_en)=$&h rise=1 {td}")
        w(f"meas tran doenoff{k} when v(do_en)=$&h fall=1 {td}")
    gaps["wl_sel"].append(f"seloff{k}-wloff{k}")
    gaps["sel_pre"].append(f"pron{k}-seloff{k}")
    gaps["wl_pre"].append(f"pron{k}-wloff{k}")
    gaps["pre_wl"].append(f"wlon{k}-prf{k}")
    if we:
        gaps["wd_pre"].append(f"pron{k}-wdoff{k}")
        gaps["pre_wd"].append(f"wdon{k}-prf{k}")
        gaps["wl_wd"].append(f"wdoff{k}-wloff{k}")
        gaps["wd_sel"].append(f"seloff{k}-wdoff{k}")
    else:
        gaps["sae_pre"].append(f"pron{k}-saoff{k}")
        gaps["do_en_sae"].append(f"saoff{k}-doenoff{k}")

r, wr = reads[1], writes[0]
w("")
w("* do follows do_en in reads and holds otherwise")
w("let do_errors = 0")
expected_do = None
for k, c in enumerate(cycles):
    if k in reads:
        expected_do = c[5]
    if expected_do is None:
        continue
    t = bench.rise(k) + bench.PERIOD / 2 - 0.5
    for b in range(4):
        # interpolated, because a 1 ns maximum step can leave no time point in a short window
        w(f"meas tran level find v(do{b}) at={t:g}e-9")
        if (expected_do >> b) & 1:
            w("if level lt hi")
        else:
            w("if level gt lo")
        w("  let do_errors = do_errors + 1")
        w("end")
prev = cycles[reads[reads.index(r) - 1]][5]
bit = next(b for b in range(4) if (cycles[r][5] >> b) & 1 and not (prev >> b) & 1)
w(f"meas tran doout{r} when v(do{bit})=$&hi rise=1 td={bench.rise(r) - 1:g}n")
last = reads[-1]
prev = cycles[reads[-2]][5]
before = cycles[last - 1][5]
bit = next(b for b in range(4) if (cycles[last][5] >> b) & 1 and not ((prev | before) >> b) & 1)
w(f"meas tran outin when v(out{bit})=$&h rise=1 td={bench.rise(last) - 1:g}n")
w(f"meas tran outdo when v(do{bit})=$&hi rise=1 td={bench.rise(last) - 1:g}n")
w("")
w("* supply current over the accepted cycles")
w(f"meas tran supply avg i(vdd) from={bench.rise(accepted[0]) - 0.5:g}n to={bench.rise(accepted[-1]) - 0.5:g}n")
w("let supply_ua = -supply*1e6")
w("")
w("* figures")
def ns(expr):
    return f"({expr})*1e9"
figs = [
    ("read_dec_en_ns", f"den{r}-c{r}"),
    ("read_wl_on_ns", f"wlon{r}-c{r}"),
    ("read_sae_ns", f"saon{r}-c{r}"),
    ("read_pre_off_ns", f"prf{r}-c{r}"),
    ("read_pre_low_ns", f"prl{r}-c{r}"),
    ("read_wl_off_ns", f"wloff{r}-c{r}"),
    ("read_sel_off_ns", f"seloff{r}-c{r}"),
    ("read_sae_off_ns", f"saoff{r}-c{r}"),
    ("read_pre_on_ns", f"pron{r}-c{r}"),
    ("read_do_en_ns", f"doen{r}-c{r}"),
    ("read_do_ns", f"doout{r}-c{r}"),
    ("do_from_out_ns", "outdo-outin"),
    ("sae_after_wl_ns", f"saon{r}-wlon{r}"),
    ("write_wl_on_ns", f"wlon{wr}-c{wr}"),
    ("write_wd_en_on_ns", f"wdon{wr}-c{wr}"),
    ("write_wl_off_ns", f"wloff{wr}-c{wr}"),
    ("write_wd_en_off_ns", f"wdoff{wr}-c{wr}"),
    ("write_pre_on_ns", f"pron{wr}-c{wr}"),
    ("write_wl_pulse_ns", f"wloff{wr}-wlon{wr}"),
]
for name, expr in figs:
    w(f"let {name} = {ns(expr)}")
for g, items in gaps.items():
    if not items:
        continue
    w(f"let gap_{g}_ns = {ns(items[0])}")
    for it in items[1:]:
        w(f"let next = {ns(it)}")
        w(f"if next lt gap_{g}_ns")
        w(f"  let gap_{g}_ns = next")
        w("end")
w(f"let end_ns = {ns(f'pron{accepted[0]}-c{accepted[0]}')}")
for k in accepted[1:]:
    w(f"let next = {ns(f'pron{k}-c{k}')}")
    w("if next gt end_ns")
    w("  let end_ns = next")
    w("end")
names_out = [f[0] for f in figs] + [f"gap_{g}_ns" for g in gaps if gaps[g]] + ["end_ns", "supply_ua"]
for nm in names_out:
    w(f'echo "{nm} = $&{nm}"')
w('echo "wl_errors = $&wl_errors"')
w('let wl_off_mv = wl_off_max*1000')
w('echo "wl_off_mv = $&wl_off_mv"')
w('echo "gate_errors = $&gate_errors"')
w('echo "do_errors = $&do_errors"')
w(".endc")
w(".end")
open(sys.argv[1], "w").write("\n".join(L) + "\n")
