THURA line drivers into the array and the decoder
* Every column's d is held low and word 0 stays addressed, so only word 0's WL and RWL follow the enables.
* The extraction is capacitance only, so each line's far end at column 15 or at the decoder is the
* same node as its driver's output.

* supply through its source impedance
Vsup vsup 0 pwl(0 0 2n {vdd})
Rsup vsup vdd 0.5
XCdec vdd 0 cparasitic c=2p

* inputs through 200 Ohm with 80 ps edges, standby until 3 ns and again from 15 ns
.param tr=80p
Vslp slp_s 0 pwl(0 0 2n {vdd} 3n {vdd} {3n+tr} 0 15n 0 {15n+tr} {vdd})
Vpre pre_s 0 pwl(0 0 2n {vdd} 5n {vdd} {5n+tr} 0 6n 0 {6n+tr} {vdd})
Vwen wen_s 0 pwl(0 0 7n 0 {7n+tr} {vdd} 8n {vdd} {8n+tr} 0)
Vlen len_s 0 pwl(0 0 9n 0 {9n+tr} {vdd} 10n {vdd} {10n+tr} 0)
Vwe wlen_s 0 pwl(0 0 11n 0 {11n+tr} {vdd} 12n {vdd} {12n+tr} 0)
Vre rwlen_s 0 pwl(0 0 13n 0 {13n+tr} {vdd} 14n {vdd} {14n+tr} 0)
Rslp slp_s slp_c 200
Rpre pre_s pre_c 200
Rwen wen_s wen_c 200
Rlen len_s len_c 200
Rwe wlen_s wlen_c 200
Rre rwlen_s rwlen_c 200

Xlines wen_c pre_c len_c slp_c wlen_c rwlen_c wen wen_n pre_n len len_n slp wlen rwlen vdd 0
+ thura_line_drivers

* row decoder on word 0
Xdec 0 0 0 0 wlen rwlen slp
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdd 0 thura_decoder

* the sixteen columns
Xcol0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_n slp wen wen_n 0 len len_n q0 vdd 0 thura_column
Xcol1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_n slp wen wen_n 0 len len_n q1 vdd 0 thura_column
Xcol2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_n slp wen wen_n 0 len len_n q2 vdd 0 thura_column
Xcol3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_n slp wen wen_n 0 len len_n q3 vdd 0 thura_column
Xcol4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_n slp wen wen_n 0 len len_n q4 vdd 0 thura_column
Xcol5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_n slp wen wen_n 0 len len_n q5 vdd 0 thura_column
Xcol6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_n slp wen wen_n 0 len len_n q6 vdd 0 thura_column
Xcol7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_n slp wen wen_n 0 len len_n q7 vdd 0 thura_column
Xcol8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_n slp wen wen_n 0 len len_n q8 vdd 0 thura_column
Xcol9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_n slp wen wen_n 0 len len_n q9 vdd 0 thura_column
Xcol10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_n slp wen wen_n 0 len len_n q10 vdd 0 thura_column
Xcol11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_n slp wen wen_n 0 len len_n q11 vdd 0 thura_column
Xcol12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_n slp wen wen_n 0 len len_n q12 vdd 0 thura_column
Xcol13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_n slp wen wen_n 0 len len_n q13 vdd 0 thura_column
Xcol14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_n slp wen wen_n 0 len len_n q14 vdd 0 thura_column
Xcol15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_n slp wen wen_n 0 len len_n q15 vdd 0 thura_column

* Use KLU, because Sparse's factoring of the sixteen extracted columns stalled the run at ss_cold for over 20 minutes.
.option method=gear reltol=1e-4 klu
.save v(vdd) v(slp_c) v(pre_c) v(wen_c) v(len_c) v(wlen_c) v(rwlen_c)
.save v(slp) v(pre_n) v(wen) v(wen_n) v(len) v(len_n) v(wlen) v(rwlen)
.tran 10p 18.5n 0 0.1n

.control
run

* supply as settled
meas tran supply find v(vdd) at=2.9n
let half = supply / 2
let low = 0.1 * supply
let high = 0.9 * supply

* input to far end, each edge, searched from just before its own input edge
meas tran d_slp_fall trig v(slp_c) val=$&half fall=1 td=2.8n targ v(slp) val=$&half fall=1 td=2.8n
meas tran d_slp_rise trig v(slp_c) val=$&half rise=1 td=14.8n targ v(slp) val=$&half rise=1 td=14.8n
meas tran d_pre_n_fall trig v(pre_c) val=$&half fall=1 td=4.8n targ v(pre_n) val=$&half fall=1 td=4.8n
meas tran d_pre_n_rise trig v(pre_c) val=$&half rise=1 td=5.8n targ v(pre_n) val=$&half rise=1 td=5.8n
meas tran d_wen_rise trig v(wen_c) val=$&half rise=1 td=6.8n targ v(wen) val=$&half rise=1 td=6.8n
meas tran d_wen_fall trig v(wen_c) val=$&half fall=1 td=7.8n targ v(wen) val=$&half fall=1 td=7.8n
meas tran d_wen_n_fall trig v(wen_c) val=$&half rise=1 td=6.8n targ v(wen_n) val=$&half fall=1 td=6.8n
meas tran d_wen_n_rise trig v(wen_c) val=$&half fall=1 td=7.8n targ v(wen_n) val=$&half rise=1 td=7.8n
meas tran d_len_rise trig v(len_c) val=$&half rise=1 td=8.8n targ v(len) val=$&half rise=1 td=8.8n
meas tran d_len_fall trig v(len_c) val=$&half fall=1 td=9.8n targ v(len) val=$&half fall=1 td=9.8n
meas tran d_len_n_fall trig v(len_c) val=$&half rise=1 td=8.8n targ v(len_n) val=$&half fall=1 td=8.8n
meas tran d_len_n_rise trig v(len_c) val=$&half fall=1 td=9.8n targ v(len_n) val=$&half rise=1 td=9.8n
meas tran d_wlen_rise trig v(wlen_c) val=$&half rise=1 td=10.8n targ v(wlen) val=$&half rise=1 td=10.8n
meas tran d_wlen_fall trig v(wlen_c) val=$&half fall=1 td=11.8n targ v(wlen) val=$&half fall=1 td=11.8n
meas tran d_rwlen_rise trig v(rwlen_c) val=$&half rise=1 td=12.8n targ v(rwlen) val=$&half rise=1 td=12.8n
meas tran d_rwlen_fall trig v(rwlen_c) val=$&half fall=1 td=13.8n targ v(rwlen) val=$&half fall=1 td=13.8n

* 10-90% time at the far end, each edge
meas tran s_slp_fall trig v(slp) val=$&high fall=1 td=2.8n targ v(slp) val=$&low fall=1 td=2.8n
meas tran s_slp_rise trig v(slp) val=$&low rise=1 td=14.8n targ v(slp) val=$&high rise=1 td=14.8n
meas tran s_pre_n_fall trig v(pre_n) val=$&high fall=1 td=4.8n targ v(pre_n) val=$&low fall=1 td=4.8n
meas tran s_pre_n_rise trig v(pre_n) val=$&low rise=1 td=5.8n targ v(pre_n) val=$&high rise=1 td=5.8n
meas tran s_wen_rise trig v(wen) val=$&low rise=1 td=6.8n targ v(wen) val=$&high rise=1 td=6.8n
meas tran s_wen_fall trig v(wen) val=$&high fall=1 td=7.8n targ v(wen) val=$&low fall=1 td=7.8n
meas tran s_wen_n_fall trig v(wen_n) val=$&high fall=1 td=6.8n targ v(wen_n) val=$&low fall=1 td=6.8n
meas tran s_wen_n_rise trig v(wen_n) val=$&low rise=1 td=7.8n targ v(wen_n) val=$&high rise=1 td=7.8n
meas tran s_len_rise trig v(len) val=$&low rise=1 td=8.8n targ v(len) val=$&high rise=1 td=8.8n
meas tran s_len_fall trig v(len) val=$&high fall=1 td=9.8n targ v(len) val=$&low fall=1 td=9.8n
meas tran s_len_n_fall trig v(len_n) val=$&high fall=1 td=8.8n targ v(len_n) val=$&low fall=1 td=8.8n
meas tran s_len_n_rise trig v(len_n) val=$&low rise=1 td=9.8n targ v(len_n) val=$&high rise=1 td=9.8n
meas tran s_wlen_rise trig v(wlen) val=$&low rise=1 td=10.8n targ v(wlen) val=$&high rise=1 td=10.8n
meas tran s_wlen_fall trig v(wlen) val=$&high fall=1 td=11.8n targ v(wlen) val=$&low fall=1 td=11.8n
meas tran s_rwlen_rise trig v(rwlen) val=$&low rise=1 td=12.8n targ v(rwlen) val=$&high rise=1 td=12.8n
meas tran s_rwlen_fall trig v(rwlen) val=$&high fall=1 td=13.8n targ v(rwlen) val=$&low fall=1 td=13.8n

* print both in ns and keep the slowest delay
let worst = 0
foreach edge slp_fall slp_rise pre_n_fall pre_n_rise wen_rise wen_fall wen_n_fall wen_n_rise len_rise len_fall len_n_fall len_n_rise wlen_rise wlen_fall rwlen_rise rwlen_fall
  let delay = d_$edge * 1e9
  let slew = s_$edge * 1e9
  echo "t_{$edge}_ns = $&delay"
  echo "slew_{$edge}_ns = $&slew"
  let worst = max(worst, delay)
end
echo "t_line_worst_ns = $&worst"

* slowest wordline enable, and slowest slp edge
let enables = max(max(d_wlen_rise, d_wlen_fall), max(d_rwlen_rise, d_rwlen_fall)) * 1e9
let standby = max(d_slp_rise, d_slp_fall) * 1e9
echo "t_wordline_enable_worst_ns = $&enables"
echo "t_slp_worst_ns = $&standby"
.endc
.end
