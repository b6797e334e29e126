* ikat_column_sense
.subckt ikat_column_sense wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre sel dl dlb d wd_en sae cal trim0 trim1 trim2 trim3 out vdd vss
xcolumn wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre sel dl dlb vdd vss ikat_column
xdriver d wd_en dl dlb vdd vss ikat_write_driver
xamp dl dlb sae pre cal trim0 trim1 trim2 trim3 out vdd vss ikat_sense_amp

* data lines across the four columns of the bit, about 25 um of metal1 each
cwire_dl dl vss 5f
cwire_dlb dlb vss 5f
.ends ikat_column_sense
