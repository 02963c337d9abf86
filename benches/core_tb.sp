THURA core testbench
* Written by scripts/gen_core_tb.py. Edit the script, not this file.
* The core wakes from standby, writes words 0 and 15 and reads them back through its own pins.

* supplies through their source impedance
Vsup vsup 0 pwl(0 0 2n {vdd})
Rsup vsup vdd 0.5
Vgnd vgnd 0 0
Rgnd vgnd vss 0.5
XCsup vdd vss cparasitic c=2p

* inputs through 200 Ohm with 80 ps edges
Vwlen_c wlen_c_s 0 pwl(0 0 2n 0 10.000n 0 10.080n {vdd} 12.500n {vdd} 12.580n 0 15.000n 0 15.080n
+ {vdd} 17.500n {vdd} 17.580n 0)
Rwlen_c wlen_c_s wlen_c 200
Vrwlen_c rwlen_c_s 0 pwl(0 0 2n 0 20.000n 0 20.080n {vdd} 22.500n {vdd} 22.580n 0 25.000n 0 25.080n
+ {vdd} 27.500n {vdd} 27.580n 0)
Rrwlen_c rwlen_c_s rwlen_c 200
Vwen_c wen_c_s 0 pwl(0 0 2n 0 10.000n 0 10.080n {vdd} 12.500n {vdd} 12.580n 0 15.000n 0 15.080n
+ {vdd} 17.500n {vdd} 17.580n 0)
Rwen_c wen_c_s wen_c 200
Vlen_c len_c_s 0 pwl(0 0 2n 0 20.000n 0 20.080n {vdd} 22.500n {vdd} 22.580n 0 25.000n 0 25.080n
+ {vdd} 27.500n {vdd} 27.580n 0)
Rlen_c len_c_s len_c 200
Vslp_c slp_c_s 0 pwl(0 0 2n {vdd} 5.300n {vdd} 5.380n 0)
Rslp_c slp_c_s slp_c 200
Vpre_c pre_c_s 0 pwl(0 0 2n {vdd} 5.300n {vdd} 5.380n 0 20.000n 0 20.080n {vdd} 22.500n {vdd}
+ 22.580n 0 25.000n 0 25.080n {vdd} 27.500n {vdd} 27.580n 0)
Rpre_c pre_c_s pre_c 200
Va0 a0_s 0 pwl(0 0 2n 0 12.800n 0 12.880n {vdd} 17.800n {vdd} 17.880n 0 22.800n 0 22.880n {vdd})
Ra0 a0_s a0 200
Va1 a1_s 0 pwl(0 0 2n 0 12.800n 0 12.880n {vdd} 17.800n {vdd} 17.880n 0 22.800n 0 22.880n {vdd})
Ra1 a1_s a1 200
Va2 a2_s 0 pwl(0 0 2n 0 12.800n 0 12.880n {vdd} 17.800n {vdd} 17.880n 0 22.800n 0 22.880n {vdd})
Ra2 a2_s a2 200
Va3 a3_s 0 pwl(0 0 2n 0 12.800n 0 12.880n {vdd} 17.800n {vdd} 17.880n 0 22.800n 0 22.880n {vdd})
Ra3 a3_s a3 200
Vd0 d0_s 0 pwl(0 0 2n 0 10.300n 0 10.380n {vdd} 15.300n {vdd} 15.380n 0)
Rd0 d0_s d0 200
Vd1 d1_s 0 pwl(0 0 2n 0 15.300n 0 15.380n {vdd})
Rd1 d1_s d1 200
Vd2 d2_s 0 pwl(0 0 2n 0 10.300n 0 10.380n {vdd} 15.300n {vdd} 15.380n 0)
Rd2 d2_s d2 200
Vd3 d3_s 0 pwl(0 0 2n 0 15.300n 0 15.380n {vdd})
Rd3 d3_s d3 200
Vd4 d4_s 0 pwl(0 0 2n 0 10.300n 0 10.380n {vdd} 15.300n {vdd} 15.380n 0)
Rd4 d4_s d4 200
Vd5 d5_s 0 pwl(0 0 2n 0 15.300n 0 15.380n {vdd})
Rd5 d5_s d5 200
Vd6 d6_s 0 pwl(0 0 2n 0 10.300n 0 10.380n {vdd} 15.300n {vdd} 15.380n 0)
Rd6 d6_s d6 200
Vd7 d7_s 0 pwl(0 0 2n 0 15.300n 0 15.380n {vdd})
Rd7 d7_s d7 200
Vd8 d8_s 0 pwl(0 0 2n 0 10.300n 0 10.380n {vdd} 15.300n {vdd} 15.380n 0)
Rd8 d8_s d8 200
Vd9 d9_s 0 pwl(0 0 2n 0 15.300n 0 15.380n {vdd})
Rd9 d9_s d9 200
Vd10 d10_s 0 pwl(0 0 2n 0 10.300n 0 10.380n {vdd} 15.300n {vdd} 15.380n 0)
Rd10 d10_s d10 200
Vd11 d11_s 0 pwl(0 0 2n 0 15.300n 0 15.380n {vdd})
Rd11 d11_s d11 200
Vd12 d12_s 0 pwl(0 0 2n 0 10.300n 0 10.380n {vdd} 15.300n {vdd} 15.380n 0)
Rd12 d12_s d12 200
Vd13 d13_s 0 pwl(0 0 2n 0 15.300n 0 15.380n {vdd})
Rd13 d13_s d13 200
Vd14 d14_s 0 pwl(0 0 2n 0 10.300n 0 10.380n {vdd} 15.300n {vdd} 15.380n 0)
Rd14 d14_s d14 200
Vd15 d15_s 0 pwl(0 0 2n 0 15.300n 0 15.380n {vdd})
Rd15 d15_s d15 200

Xcore a3 a2 a1 a0 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ wlen_c rwlen_c wen_c pre_c slp_c len_c q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss thura_core

* next stage on each Q
XCq0 q0 0 cparasitic c=10f
XCq1 q1 0 cparasitic c=10f
XCq2 q2 0 cparasitic c=10f
XCq3 q3 0 cparasitic c=10f
XCq4 q4 0 cparasitic c=10f
XCq5 q5 0 cparasitic c=10f
XCq6 q6 0 cparasitic c=10f
XCq7 q7 0 cparasitic c=10f
XCq8 q8 0 cparasitic c=10f
XCq9 q9 0 cparasitic c=10f
XCq10 q10 0 cparasitic c=10f
XCq11 q11 0 cparasitic c=10f
XCq12 q12 0 cparasitic c=10f
XCq13 q13 0 cparasitic c=10f
XCq14 q14 0 cparasitic c=10f
XCq15 q15 0 cparasitic c=10f

.option method=gear reltol=2e-3 klu
.save v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.tran 10p 30.000n 0 0.2n

.control
run
rusage traniter tranpoints trantime

* supply as settled
meas tran supply find v(vdd) at=4n
let half = supply / 2
let errors = 0

* count wrong bits of each read just before the next rising edge
meas tran q0_read0 find v(q0) at=24.950n
let errors = errors + (q0_read0 lt 0.9 * supply)
meas tran q1_read0 find v(q1) at=24.950n
let errors = errors + (q1_read0 gt 0.1 * supply)
meas tran q2_read0 find v(q2) at=24.950n
let errors = errors + (q2_read0 lt 0.9 * supply)
meas tran q3_read0 find v(q3) at=24.950n
let errors = errors + (q3_read0 gt 0.1 * supply)
meas tran q4_read0 find v(q4) at=24.950n
let errors = errors + (q4_read0 lt 0.9 * supply)
meas tran q5_read0 find v(q5) at=24.950n
let errors = errors + (q5_read0 gt 0.1 * supply)
meas tran q6_read0 find v(q6) at=24.950n
let errors = errors + (q6_read0 lt 0.9 * supply)
meas tran q7_read0 find v(q7) at=24.950n
let errors = errors + (q7_read0 gt 0.1 * supply)
meas tran q8_read0 find v(q8) at=24.950n
let errors = errors + (q8_read0 lt 0.9 * supply)
meas tran q9_read0 find v(q9) at=24.950n
let errors = errors + (q9_read0 gt 0.1 * supply)
meas tran q10_read0 find v(q10) at=24.950n
let errors = errors + (q10_read0 lt 0.9 * supply)
meas tran q11_read0 find v(q11) at=24.950n
let errors = errors + (q11_read0 gt 0.1 * supply)
meas tran q12_read0 find v(q12) at=24.950n
let errors = errors + (q12_read0 lt 0.9 * supply)
meas tran q13_read0 find v(q13) at=24.950n
let errors = errors + (q13_read0 gt 0.1 * supply)
meas tran q14_read0 find v(q14) at=24.950n
let errors = errors + (q14_read0 lt 0.9 * supply)
meas tran q15_read0 find v(q15) at=24.950n
let errors = errors + (q15_read0 gt 0.1 * supply)
meas tran q0_read1 find v(q0) at=29.950n
let errors = errors + (q0_read1 gt 0.1 * supply)
meas tran q1_read1 find v(q1) at=29.950n
let errors = errors + (q1_read1 lt 0.9 * supply)
meas tran q2_read1 find v(q2) at=29.950n
let errors = errors + (q2_read1 gt 0.1 * supply)
meas tran q3_read1 find v(q3) at=29.950n
let errors = errors + (q3_read1 lt 0.9 * supply)
meas tran q4_read1 find v(q4) at=29.950n
let errors = errors + (q4_read1 gt 0.1 * supply)
meas tran q5_read1 find v(q5) at=29.950n
let errors = errors + (q5_read1 lt 0.9 * supply)
meas tran q6_read1 find v(q6) at=29.950n
let errors = errors + (q6_read1 gt 0.1 * supply)
meas tran q7_read1 find v(q7) at=29.950n
let errors = errors + (q7_read1 lt 0.9 * supply)
meas tran q8_read1 find v(q8) at=29.950n
let errors = errors + (q8_read1 gt 0.1 * supply)
meas tran q9_read1 find v(q9) at=29.950n
let errors = errors + (q9_read1 lt 0.9 * supply)
meas tran q10_read1 find v(q10) at=29.950n
let errors = errors + (q10_read1 gt 0.1 * supply)
meas tran q11_read1 find v(q11) at=29.950n
let errors = errors + (q11_read1 lt 0.9 * supply)
meas tran q12_read1 find v(q12) at=29.950n
let errors = errors + (q12_read1 gt 0.1 * supply)
meas tran q13_read1 find v(q13) at=29.950n
let errors = errors + (q13_read1 lt 0.9 * supply)
meas tran q14_read1 find v(q14) at=29.950n
let errors = errors + (q14_read1 gt 0.1 * supply)
meas tran q15_read1 find v(q15) at=29.950n
let errors = errors + (q15_read1 lt 0.9 * supply)
echo "errors = $&errors"
.endc
.end
