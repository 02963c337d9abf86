THURA cell margins testbench

* starting state of the write sweeps, 1 for q high
.param qstart=1

* supply and lines through their source impedance
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Vwl wl_s 0 0
Rwl wl_s wl 200
Vrwl rwl_s 0 0
Rrwl rwl_s rwl 200
Vwbl wbl_s 0 {vdd}
Rwbl wbl_s wbl 200
Vwblb wblb_s 0 {vdd}
Rwblb wblb_s wblb 200
Vrbl rbl_s 0 0
Rrbl rbl_s rbl 200

* line loads of one column and one row
XCwbl wbl 0 cparasitic c=20f
XCwblb wblb 0 cparasitic c=20f
XCrbl rbl 0 cparasitic c=25f
XCwl wl 0 cparasitic c=25f
XCrwl rwl 0 cparasitic c=25f

Xcell wbl wblb rbl wl rwl vdd 0 thura_cell

* storage node forcing for the transfer curves
* Each resistor is left at 1e15 Ohm while its node is free, so it adds about 1 fA.
Vfq fq 0 0
Rfq fq xcell.q 1e15
Vfqb fqb 0 0
Rfqb fqb xcell.qb 1e15

.nodeset v(xcell.q)={qstart*vdd} v(xcell.qb)={(1-qstart)*vdd}
.option method=gear reltol=1e-4
.save v(vdd) v(wl) v(xcell.q) v(xcell.qb) i(vrbl)

.control
set wr_singlescale
set wr_vecnames

* find the supply at the cell
op
let supply = v(vdd)
set supply = "$&supply"

* read current with q high, both read lines at the supply
alter vrwl dc=$supply
alter vrbl dc=$supply
op
let read_ua = -i(vrbl) * 1e6
print read_ua
alter vrwl dc=0
alter vrbl dc=0

* transfer curve of the q inverter
alter rfqb = 1m
dc vfqb 0 $supply 2m
wrdata hold_q.txt v(xcell.qb) v(xcell.q)
alter rfqb = 1e15

* transfer curve of the qb inverter
alter rfq = 1m
dc vfq 0 $supply 2m
wrdata hold_qb.txt v(xcell.q) v(xcell.qb)
alter rfq = 1e15

* write a 0 into a stored 1
alter vwbl dc=0
dc vwl 0 $supply 2m
wrdata write_0.txt v(wl) v(xcell.q) v(xcell.qb)

* write a 1 into a stored 0, from a circuit reloaded with the other starting state
alterparam qstart=0
reset
alter vwblb dc=0
dc vwl 0 $supply 2m
wrdata write_1.txt v(wl) v(xcell.q) v(xcell.qb)
.endc
.end
