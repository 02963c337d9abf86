* THURA column
.subckt thura_column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_n slp wen wen_n d len len_n q vdd vss

* cells, row 0 nearest the periphery
Xcell0 wbl wblb rbl wl0 rwl0 vdd vss thura_cell
Xcell1 wbl wblb rbl wl1 rwl1 vdd vss thura_cell
Xcell2 wbl wblb rbl wl2 rwl2 vdd vss thura_cell
Xcell3 wbl wblb rbl wl3 rwl3 vdd vss thura_cell
Xcell4 wbl wblb rbl wl4 rwl4 vdd vss thura_cell
Xcell5 wbl wblb rbl wl5 rwl5 vdd vss thura_cell
Xcell6 wbl wblb rbl wl6 rwl6 vdd vss thura_cell
Xcell7 wbl wblb rbl wl7 rwl7 vdd vss thura_cell
Xcell8 wbl wblb rbl wl8 rwl8 vdd vss thura_cell
Xcell9 wbl wblb rbl wl9 rwl9 vdd vss thura_cell
Xcell10 wbl wblb rbl wl10 rwl10 vdd vss thura_cell
Xcell11 wbl wblb rbl wl11 rwl11 vdd vss thura_cell
Xcell12 wbl wblb rbl wl12 rwl12 vdd vss thura_cell
Xcell13 wbl wblb rbl wl13 rwl13 vdd vss thura_cell
Xcell14 wbl wblb rbl wl14 rwl14 vdd vss thura_cell
Xcell15 wbl wblb rbl wl15 rwl15 vdd vss thura_cell

* periphery, joined at the sense output
Xpre rbl pre_n slp sns vdd vss thura_precharge
Xwrite wbl wblb d wen wen_n vdd vss thura_write_driver
Xsense rbl len len_n sns q vdd vss thura_read_sense
.ends thura_column
