* a made-up extracted cell with named wire capacitors, test input for the model bench
.subckt ikat_column_sense wl0 pre sel sae out vdd vss
X0 q wl0 bl vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5
X1 out sae vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 sae vss 1.5f
Cw1 sae pre 0.25e-15
Cw2 wl0 vss 2e-15
Cw3 bl vss 10f
Cw4 wl0 q 100a
.ends
.subckt ikat_bitcell wl bl blb vdd vss
C0 wl vss 9f
.ends
