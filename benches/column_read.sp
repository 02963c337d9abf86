THURA column read through Q
* Written by scripts/gen_column_tb.py. Edit the script, not this file.
* The reads of the column testbench, judged on Q alone, so that it runs on any drawn column.

* supply through its source impedance
Vsup vsup 0 pwl(0 0 2n {vdd})
Rsup vsup vdd 0.5
XCdec vdd 0 cparasitic c=1p

* inputs through 200 Ohm with 80 ps edges, complements as opposite PWL
Vwen wen_s 0 pwl(0 0 2n 0 5.000n 0 5.080n {vdd} 7.500n {vdd} 7.580n 0 15.000n 0 15.080n {vdd} 17.500n {vdd} 17.580n 0 25.000n 0 25.080n {vdd} 27.500n {vdd} 27.580n 0 30.000n 0 30.080n {vdd} 32.500n {vdd} 32.580n 0)
Rwen wen_s wen 200
Vlen len_s 0 pwl(0 0 2n 0 10.100n 0 10.180n {vdd} 13.050n {vdd} 13.130n 0 20.100n 0 20.180n {vdd} 23.050n {vdd} 23.130n 0 35.100n 0 35.180n {vdd} 38.050n {vdd} 38.130n 0)
Rlen len_s len 200
Vd d_s 0 pwl(0 0 2n 0 15.100n 0 15.180n {vdd} 30.100n {vdd} 30.180n 0)
Rd d_s d 200
Vslp slp_s 0 pwl(0 0 2n {vdd} 3.000n {vdd} 3.080n 0)
Rslp slp_s slp 200
Vpre_n pre_n_s 0 pwl(0 0 2n {vdd} 3.000n {vdd} 3.080n 0 10.000n 0 10.080n {vdd} 12.500n {vdd} 12.580n 0 20.000n 0 20.080n {vdd} 22.500n {vdd} 22.580n 0 35.000n 0 35.080n {vdd} 37.500n {vdd} 37.580n 0)
Rpre_n pre_n_s pre_n 200
Vwl0 wl0_s 0 pwl(0 0 2n 0 5.100n 0 5.180n {vdd} 7.500n {vdd} 7.580n 0 15.100n 0 15.180n {vdd} 17.500n {vdd} 17.580n 0 30.100n 0 30.180n {vdd} 32.500n {vdd} 32.580n 0)
Rwl0 wl0_s wl0 200
Vrwl0 rwl0_s 0 pwl(0 0 2n 0 10.100n 0 10.180n {vdd} 12.500n {vdd} 12.580n 0 20.100n 0 20.180n {vdd} 22.500n {vdd} 22.580n 0 35.100n 0 35.180n {vdd} 37.500n {vdd} 37.580n 0)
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
Vlen_n len_n_s 0 pwl(0 0 2n {vdd} 10.100n {vdd} 10.180n 0 13.050n 0 13.130n {vdd} 20.100n {vdd} 20.180n 0 23.050n 0 23.130n {vdd} 35.100n {vdd} 35.180n 0 38.050n 0 38.130n {vdd})
Rlen_n len_n_s len_n 200

Xdut wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_n slp wen wen_n d len len_n q vdd 0 thura_column

* next stage on Q
XCq q 0 cparasitic c=10f

.option method=gear reltol=1e-4
.save v(vdd) v(q)
.tran 10p 40.000n 0 0.5n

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
meas tran q_sample2 find v(q) at=37.450n
let errors = errors + (q_sample2 gt 0.1 * supply)
meas tran q_latched2 find v(q) at=39.950n
let errors = errors + (q_latched2 gt 0.1 * supply)
echo "errors = $&errors"
.endc
.end
