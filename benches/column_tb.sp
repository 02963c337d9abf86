THURA column testbench
* Written by scripts/gen_column_tb.py. Edit the script, not this file.
* Cell 0 is written and read against fifteen neighbours that hold the opposite value,
* and the read of its 0 is held for 100 ns with the clock stopped high.

* supply through its source impedance
Vsup vsup 0 pwl(0 0 2n {vdd})
Rsup vsup vdd 0.5
XCdec vdd 0 cparasitic c=1p

* inputs through 200 Ohm with 80 ps edges, complements as opposite PWL
Vwen wen_s 0 pwl(0 0 2n 0 5.000n 0 5.080n {vdd} 7.500n {vdd} 7.580n 0 15.000n 0 15.080n {vdd} 17.500n {vdd} 17.580n 0 25.000n 0 25.080n {vdd} 27.500n {vdd} 27.580n 0 30.000n 0 30.080n {vdd} 32.500n {vdd} 32.580n 0)
Rwen wen_s wen 200
Vlen len_s 0 pwl(0 0 2n 0 10.100n 0 10.180n {vdd} 13.050n {vdd} 13.130n 0 20.100n 0 20.180n {vdd} 23.050n {vdd} 23.130n 0 35.100n 0 35.180n {vdd} 135.550n {vdd} 135.630n 0)
Rlen len_s len 200
Vd d_s 0 pwl(0 0 2n 0 15.100n 0 15.180n {vdd} 30.100n {vdd} 30.180n 0)
Rd d_s d 200
Vslp slp_s 0 pwl(0 0 2n {vdd} 3.000n {vdd} 3.080n 0)
Rslp slp_s slp 200
Vpre_n pre_n_s 0 pwl(0 0 2n {vdd} 3.000n {vdd} 3.080n 0 10.000n 0 10.080n {vdd} 12.500n {vdd} 12.580n 0 20.000n 0 20.080n {vdd} 22.500n {vdd} 22.580n 0 35.000n 0 35.080n {vdd} 135.000n {vdd} 135.080n 0)
Rpre_n pre_n_s pre_n 200
Vwl0 wl0_s 0 pwl(0 0 2n 0 5.100n 0 5.180n {vdd} 7.500n {vdd} 7.580n 0 15.100n 0 15.180n {vdd} 17.500n {vdd} 17.580n 0 30.100n 0 30.180n {vdd} 32.500n {vdd} 32.580n 0)
Rwl0 wl0_s wl0 200
Vrwl0 rwl0_s 0 pwl(0 0 2n 0 10.100n 0 10.180n {vdd} 12.500n {vdd} 12.580n 0 20.100n 0 20.180n {vdd} 22.500n {vdd} 22.580n 0 35.100n 0 35.180n {vdd} 135.000n {vdd} 135.080n 0)
Rrwl0 rwl0_s rwl0 200
Vwl1 wl1_s 0 pwl(0 0 2n 0 5.100n 0 5.180n {vdd} 7.500n {vdd} 7.580n 0 25.100n 0 25.180n {vdd} 27.500n {vdd} 27.580n 0)
Rwl1 wl1_s wl1 200
Vrwl1 rwl1_s 0 pwl(0 0 2n 0)
Rrwl1 rwl1_s rwl1 200
Vwl2 wl2_s 0 pwl(0 0 2n 0 5.100n 0 5.180n {vdd} 7.500n {vdd} 7.580n 0 25.100n 0 25.180n {vdd} 27.500n {vdd} 27.580n 0)
Rwl2 wl2_s wl2 200
Vrwl2 rwl2_s 0 pwl(0 0 2n 0)
Rrwl2 rwl2_s rwl2 200
Vwl3 wl3_s 0 pwl(0 0 2n 0 5.100n 0 5.180n {vdd} 7.500n {vdd} 7.580n 0 25.100n 0 25.180n {vdd} 27.500n {vdd} 27.580n 0)
Rwl3 wl3_s wl3 200
Vrwl3 rwl3_s 0 pwl(0 0 2n 0)
Rrwl3 rwl3_s rwl3 200
Vwl4 wl4_s 0 pwl(0 0 2n 0 5.100n 0 5.180n {vdd} 7.500n {vdd} 7.580n 0 25.100n 0 25.180n {vdd} 27.500n {vdd} 27.580n 0)
Rwl4 wl4_s wl4 200
Vrwl4 rwl4_s 0 pwl(0 0 2n 0)
Rrwl4 rwl4_s rwl4 200
Vwl5 wl5_s 0 pwl(0 0 2n 0 5.100n 0 5.180n {vdd} 7.500n {vdd} 7.580n 0 25.100n 0 25.180n {vdd} 27.500n {vdd} 27.580n 0)
Rwl5 wl5_s wl5 200
Vrwl5 rwl5_s 0 pwl(0 0 2n 0)
Rrwl5 rwl5_s rwl5 200
Vwl6 wl6_s 0 pwl(0 0 2n 0 5.100n 0 5.180n {vdd} 7.500n {vdd} 7.580n 0 25.100n 0 25.180n {vdd} 27.500n {vdd} 27.580n 0)
Rwl6 wl6_s wl6 200
Vrwl6 rwl6_s 0 pwl(0 0 2n 0)
Rrwl6 rwl6_s rwl6 200
Vwl7 wl7_s 0 pwl(0 0 2n 0 5.100n 0 5.180n {vdd} 7.500n {vdd} 7.580n 0 25.100n 0 25.180n {vdd} 27.500n {vdd} 27.580n 0)
Rwl7 wl7_s wl7 200
Vrwl7 rwl7_s 0 pwl(0 0 2n 0)
Rrwl7 rwl7_s rwl7 200
Vwl8 wl8_s 0 pwl(0 0 2n 0 5.100n 0 5.180n {vdd} 7.500n {vdd} 7.580n 0 25.100n 0 25.180n {vdd} 27.500n {vdd} 27.580n 0)
Rwl8 wl8_s wl8 200
Vrwl8 rwl8_s 0 pwl(0 0 2n 0)
Rrwl8 rwl8_s rwl8 200
Vwl9 wl9_s 0 pwl(0 0 2n 0 5.100n 0 5.180n {vdd} 7.500n {vdd} 7.580n 0 25.100n 0 25.180n {vdd} 27.500n {vdd} 27.580n 0)
Rwl9 wl9_s wl9 200
Vrwl9 rwl9_s 0 pwl(0 0 2n 0)
Rrwl9 rwl9_s rwl9 200
Vwl10 wl10_s 0 pwl(0 0 2n 0 5.100n 0 5.180n {vdd} 7.500n {vdd} 7.580n 0 25.100n 0 25.180n {vdd} 27.500n {vdd} 27.580n 0)
Rwl10 wl10_s wl10 200
Vrwl10 rwl10_s 0 pwl(0 0 2n 0)
Rrwl10 rwl10_s rwl10 200
Vwl11 wl11_s 0 pwl(0 0 2n 0 5.100n 0 5.180n {vdd} 7.500n {vdd} 7.580n 0 25.100n 0 25.180n {vdd} 27.500n {vdd} 27.580n 0)
Rwl11 wl11_s wl11 200
Vrwl11 rwl11_s 0 pwl(0 0 2n 0)
Rrwl11 rwl11_s rwl11 200
Vwl12 wl12_s 0 pwl(0 0 2n 0 5.100n 0 5.180n {vdd} 7.500n {vdd} 7.580n 0 25.100n 0 25.180n {vdd} 27.500n {vdd} 27.580n 0)
Rwl12 wl12_s wl12 200
Vrwl12 rwl12_s 0 pwl(0 0 2n 0)
Rrwl12 rwl12_s rwl12 200
Vwl13 wl13_s 0 pwl(0 0 2n 0 5.100n 0 5.180n {vdd} 7.500n {vdd} 7.580n 0 25.100n 0 25.180n {vdd} 27.500n {vdd} 27.580n 0)
Rwl13 wl13_s wl13 200
Vrwl13 rwl13_s 0 pwl(0 0 2n 0)
Rrwl13 rwl13_s rwl13 200
Vwl14 wl14_s 0 pwl(0 0 2n 0 5.100n 0 5.180n {vdd} 7.500n {vdd} 7.580n 0 25.100n 0 25.180n {vdd} 27.500n {vdd} 27.580n 0)
Rwl14 wl14_s wl14 200
Vrwl14 rwl14_s 0 pwl(0 0 2n 0)
Rrwl14 rwl14_s rwl14 200
Vwl15 wl15_s 0 pwl(0 0 2n 0 5.100n 0 5.180n {vdd} 7.500n {vdd} 7.580n 0 25.100n 0 25.180n {vdd} 27.500n {vdd} 27.580n 0)
Rwl15 wl15_s wl15 200
Vrwl15 rwl15_s 0 pwl(0 0 2n 0)
Rrwl15 rwl15_s rwl15 200
Vwen_n wen_n_s 0 pwl(0 0 2n {vdd} 5.000n {vdd} 5.080n 0 7.500n 0 7.580n {vdd} 15.000n {vdd} 15.080n 0 17.500n 0 17.580n {vdd} 25.000n {vdd} 25.080n 0 27.500n 0 27.580n {vdd} 30.000n {vdd} 30.080n 0 32.500n 0 32.580n {vdd})
Rwen_n wen_n_s wen_n 200
Vlen_n len_n_s 0 pwl(0 0 2n {vdd} 10.100n {vdd} 10.180n 0 13.050n 0 13.130n {vdd} 20.100n {vdd} 20.180n 0 23.050n 0 23.130n {vdd} 35.100n {vdd} 35.180n 0 135.550n 0 135.630n {vdd})
Rlen_n len_n_s len_n 200

Xdut wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_n slp wen wen_n d len len_n q vdd 0 thura_column

* next stage on Q
XCq q 0 cparasitic c=10f

.option method=gear reltol=1e-4
.save v(vdd) v(q) v(rwl0) v(wl0) v(len) v(pre_n) v(xdut.rbl) v(xdut.sns) v(xdut.wbl) v(xdut.xcell0_q) v(xdut.xsense_x)
.tran 10p 137.500n 0 0.5n

.control
run

* supply as settled
meas tran supply find v(vdd) at=4n
let half = supply / 2
let errors = 0

* count wrong reads, before the falling edge and once latched
meas tran q_sample0 find v(q) at=12.450n
let errors = errors + (q_sample0 gt 0.1 * supply)
meas tran q_latched0 find v(q) at=14.950n
let errors = errors + (q_latched0 gt 0.1 * supply)
meas tran q_sample1 find v(q) at=22.450n
let errors = errors + (q_sample1 lt 0.9 * supply)
meas tran q_latched1 find v(q) at=24.950n
let errors = errors + (q_latched1 lt 0.9 * supply)
meas tran q_sample2 find v(q) at=134.950n
let errors = errors + (q_sample2 gt 0.1 * supply)
meas tran q_latched2 find v(q) at=137.450n
let errors = errors + (q_latched2 gt 0.1 * supply)
echo "errors = $&errors"

* read of a 1 and the held read of a 0, RWL to Q at 50%
meas tran t_read1 trig v(rwl0) val=$&half td=20.000n rise=1 targ v(q) val=$&half td=20.000n rise=1
let t_read1_ns = t_read1 * 1e9
echo "t_read1_ns = $&t_read1_ns"
meas tran t_read0 trig v(rwl0) val=$&half td=35.000n rise=1 targ v(q) val=$&half td=35.000n fall=1
let t_read0_ns = t_read0 * 1e9
echo "t_read0_ns = $&t_read0_ns"

* latch decision, RWL to the latch input at 50%, which falls for a 1
meas tran t_decide1 trig v(rwl0) val=$&half td=20.000n rise=1 targ v(xdut.xsense_x) val=$&half td=20.000n fall=1
let t_decide1_ns = t_decide1 * 1e9
echo "t_decide1_ns = $&t_decide1_ns"
meas tran t_decide0 trig v(rwl0) val=$&half td=35.000n rise=1 targ v(xdut.xsense_x) val=$&half td=35.000n rise=1
let t_decide0_ns = t_decide0 * 1e9
echo "t_decide0_ns = $&t_decide0_ns"

* sense output after the read of a 1
meas tran t_sense trig v(rwl0) val=$&half td=20.000n rise=1 targ v(xdut.sns) val=$&half td=20.000n rise=1
let t_sense_ns = t_sense * 1e9
echo "t_sense_ns = $&t_sense_ns"

* precharge from the discharged RBL to 0.9 VDD
let precharged = 0.9 * supply
meas tran t_pre trig v(pre_n) val=$&half td=22.500n fall=1 targ v(xdut.rbl) val=$&precharged td=22.500n rise=1
let t_precharge_ns = t_pre * 1e9
echo "t_precharge_ns = $&t_precharge_ns"

* lowest RBL while the read of a 0 is held
meas tran rbl_min min v(xdut.rbl) from=35.500n to=135.000n
echo "rbl_hold_min_v = $&rbl_min"

* write of cell 0, WL to the storage node at 50%
meas tran t_write1 trig v(wl0) val=$&half td=15.000n rise=1 targ v(xdut.xcell0_q) val=$&half td=15.000n rise=1
let t_write1_ns = t_write1 * 1e9
echo "t_write1_ns = $&t_write1_ns"
meas tran t_write0 trig v(wl0) val=$&half td=30.000n rise=1 targ v(xdut.xcell0_q) val=$&half td=30.000n fall=1
let t_write0_ns = t_write0 * 1e9
echo "t_write0_ns = $&t_write0_ns"
.endc
.end
