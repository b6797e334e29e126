* a made-up schematic cell without wire capacitors, test input for the model bench
.subckt ikat_column_sense wl0 pre sel sae out vdd vss
x0 wl0 bl blb vdd vss ikat_bitcell
xamp sae out vdd vss ikat_sense_amp
.ends
