* ikat_bitcell
.subckt ikat_bitcell wl bl blb vdd vss

* access
xn1 bl wl q vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel: weaker than the driver, 23 to 39 uA read current
xn2 blb wl qb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xn1

* drivers
xp1 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide to hold q in a read at sf; l = 0.5 clears the short-channel leakage
xp2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xp1

.ends
