* ikat_precharge
.subckt ikat_precharge bl blb pre vss
xn1 bl pre vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clears a written bitline to 5 mV in 0.2 ns at ss
xn2 blb pre vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xn1
xn3 bl pre blb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equalizer
.ends
