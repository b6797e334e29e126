import sys

from netlists import bench

rows = [0, 15, 1, 14, 2, 13, 3, 12, 4, 11, 5, 10, 6, 9, 7, 8]
cycles = [(21, 0, 0, 0), (42, 1, 1, 0), (21, 0, 1, 1)]
for i, r in enumerate(rows):
    cycles.append(((r << 2) | (i & 3), i & 1, 0, 1))
N = len(cycles)
accepted = [k for k, c in enumerate(cycles) if c[3] and not c[2]]

L = []
w = L.append
L.extend(bench.preamble("row decoder with late-changing addresses", "netlists/write_decoder_bench.py"))
w("xio clk a0 a1 a2 a3 a4 a5 0 0 0 0 we al0 al1 al2 al3 al4 al5 dil0 dil1 dil2 dil3 wel")
w("+ 0 0 0 0 do_en cal_done do0 do1 do2 do3 vdd 0 ikat_io")
w("xtim clk al0 al1 wel cal cal_done pre0 pre1 pre2 pre3 pre_dl dec_en sel0 sel1 sel2 sel3 wd_en sae do_en vdd 0 ikat_timing")
w("xdec al2 al3 al4 al5 dec_en cal " + " ".join(f"wl{j}" for j in range(16)) + " vdd 0 ikat_row_decoder")
w("")
w("* second set of input latches, inputs held only 0.1 ns after the edge")
w("xio2 clk h0 h1 h2 h3 h4 h5 0 0 0 0 0 hl0 hl1 hl2 hl3 hl4 hl5 hdl0 hdl1 hdl2 hdl3 hwel")
w("+ 0 0 0 0 0 0 hdo0 hdo1 hdo2 hdo3 vdd 0 ikat_io")
w("")
w("* clock, 80 ps edges through 100 ohm")
w(f"vclk clk_src 0 pulse(0 {{vdd}} {bench.FIRST - bench.EDGE / 2:g}n {bench.EDGE:g}n {bench.EDGE:g}n "
  f"{bench.PERIOD / 2 - bench.EDGE:g}n {bench.PERIOD:g}n)")
w("rclk clk_src clk 100")
w("")
w("* inputs valid from 1 ns before the rising edge to 0.3 ns after it, complements otherwise")
for nm in [f"a{b}" for b in range(6)] + ["we"]:
    vals = [(c[0] >> int(nm[1:])) & 1 for c in cycles] if nm != "we" else [c[1] for c in cycles]
    L.extend(bench.pwl_text(nm, nm + "_src", bench.pwl_bits(vals)))
    w(f"r{nm} {nm}_src {nm} 100")
for b in range(6):
    vals = [(c[0] >> b) & 1 for c in cycles]
    L.extend(bench.pwl_text(f"h{b}", f"h{b}_src", bench.pwl_bits(vals, hold=0.1)))
    w(f"rh{b} h{b}_src h{b} 100")
w("")
w("* controller outputs, changed after the falling edge; cycle 2 forces cal and cal_done together")
L.extend(bench.controller_sources(cycles, 2, 3))
w("")
w("* loads as in the timing bench")
for node in ["pre", "sel0", "sel1", "sel2", "sel3", "wd_en", "sae"]:
    w(f"cwire_{node} {node} 0 14f")
w("xlpre 0 pre 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=60")
for k in range(4):
    w(f"xlsel{k} 0 sel{k} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8")
w("xlwdn 0 wd_en 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4")
w("xlwdp vbench wd_en vbench vbench sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4")
w("xlsaen 0 sae 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4")
w("xlsaep vbench sae vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4")
for j in range(16):
    w(f"xlwl{j} 0 wl{j} 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32")
w("")
tstop = bench.rise(N - 1) + bench.PERIOD / 2 + 1
w(f".tran 10p {tstop:g}n 0 1n")
w("")
w(".control")
w("set num_threads=1")
saves = ["clk", "dec_en", "vdd"] + [f"wl{j}" for j in range(16)] + [f"al{b}" for b in range(6)] + [f"hl{b}" for b in range(6)]
saves += [f"xdec.pa{i}" for i in range(4)] + [f"xdec.pb{i}" for i in range(4)]
w("save " + " ".join(saves))
w("run")
w("let h = 0.5*v(vdd)[0]")
w("let lo = 0.1*v(vdd)[0]")
w("")
L.extend(bench.wordline_check(cycles, accepted, N))
w("")
w("* latched addresses hold through the high phase")
w("compose open values " + " ".join(f"{bench.rise(k) + 0.05:g}e-9" for k in range(N)))
w("compose close values " + " ".join(f"{bench.rise(k) + bench.PERIOD / 2 - 0.1:g}e-9" for k in range(N)))
for b in range(6):
    w(f"compose bit{b} values " + " ".join(str((c[0] >> b) & 1) for c in cycles))
w("let latch_errors = 0")
w("let hold_errors = 0")
w(f"foreach k {' '.join(str(k) for k in range(N))}")
w("  let t1 = open[$k]")
w("  let t2 = close[$k]")
w("  let inside = (time ge t1)*(time le t2)")
w("  foreach b 0 1 2 3 4 5")
w("    let bits = bit$b")
w("    let want = bits[$k]")
w("    let top = vecmax(v(al$b)*inside)")
w("    let bottom = vecmin(v(al$b)*inside+v(vdd)*(1-inside))")
w("    let htop = vecmax(v(hl$b)*inside)")
w("    let hbottom = vecmin(v(hl$b)*inside+v(vdd)*(1-inside))")
w("    if want gt 0.5")
w("      let top = bottom")
w("      let htop = hbottom")
w("    end")
w("    if abs(top-want*v(vdd)[0]) gt h")
w("      let latch_errors = latch_errors + 1")
w("    end")
w("    if abs(htop-want*v(vdd)[0]) gt h")
w("      let hold_errors = hold_errors + 1")
w("    end")
w("  end")
w("end")
w("")
w("* predecode settled before dec_en")
first = True
for k in accepted:
    a = cycles[k][0]
    prev_latched = (~a) & 63
    tk = bench.rise(k)
    new_a, new_b = (a >> 2) & 3, (a >> 4) & 3
    old_a, old_b = (prev_latched >> 2) & 3, (prev_latched >> 4) & 3
    td = f"td={tk - 2:g}n"
    w(f"meas tran den{k} when v(dec_en)=$&lo rise=1 {td}")
    parts = []
    for tag, node, edge in (("ra", f"xdec.pa{new_a}", "rise"), ("fa", f"xdec.pa{old_a}", "fall"),
                            ("rb", f"xdec.pb{new_b}", "rise"), ("fb", f"xdec.pb{old_b}", "fall")):
        w(f"meas tran {tag}{k} when v({node})=$&h {edge}=1 {td}")
        parts.append(f"{tag}{k}")
    for p_ in parts:
        w(f"let next = (den{k}-{p_})*1e9")
        if first:
            w("let setup_margin_ns = next")
            first = False
        else:
            w("if next lt setup_margin_ns")
            w("  let setup_margin_ns = next")
            w("end")
w("")
w('echo "wl_errors = $&wl_errors"')
w("let wl_off_mv = wl_off_max*1000")
w('echo "wl_off_mv = $&wl_off_mv"')
w('echo "latch_errors = $&latch_errors"')
w('echo "hold_errors_100ps = $&hold_errors"')
w('echo "setup_margin_ns = $&setup_margin_ns"')
w(".endc")
w(".end")
open(sys.argv[1], "w").write("\n".join(L) + "\n")
