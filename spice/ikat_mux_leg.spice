* ikat_mux_leg
.subckt ikat_mux_leg bl blb dl dlb sel vss
xn1 bl sel dl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standard vt for low leakage from unselected legs; writes flip in 0.92 ns at fs
xn2 blb sel dlb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xn1
.ends
