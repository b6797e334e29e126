* ikat_column_sense
.subckt ikat_column_sense wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre pre_dl sel dl dlb d wd_en sae cal trim0 trim1 trim2 trim3 out vdd vss

* the drawn column holds its cells, precharge and leg itself, so that its wiring comes from
* extraction; ikat_column keeps the estimated bitline wire for the columns that are not drawn

* cells
x0 wl0 bl blb vdd vss ikat_bitcell
x1 wl1 bl blb vdd vss ikat_bitcell
x2 wl2 bl blb vdd vss ikat_bitcell
x3 wl3 bl blb vdd vss ikat_bitcell
x4 wl4 bl blb vdd vss ikat_bitcell
x5 wl5 bl blb vdd vss ikat_bitcell
x6 wl6 bl blb vdd vss ikat_bitcell
x7 wl7 bl blb vdd vss ikat_bitcell
x8 wl8 bl blb vdd vss ikat_bitcell
x9 wl9 bl blb vdd vss ikat_bitcell
x10 wl10 bl blb vdd vss ikat_bitcell
x11 wl11 bl blb vdd vss ikat_bitcell
x12 wl12 bl blb vdd vss ikat_bitcell
x13 wl13 bl blb vdd vss ikat_bitcell
x14 wl14 bl blb vdd vss ikat_bitcell
x15 wl15 bl blb vdd vss ikat_bitcell

xprecharge bl blb pre vss ikat_precharge
xmux bl blb dl dlb sel vss ikat_mux_leg
xdriver d wd_en dl dlb vdd vss ikat_write_driver
xamp dl dlb sae pre_dl cal trim0 trim1 trim2 trim3 out vdd vss ikat_sense_amp
.ends ikat_column_sense
