THURA pin capacitance of the core inputs that the control drives

* supply ramp, then the macro awake and idle
Vvdd vdd 0 pwl(0 0 1n {0.2*vdd} 2n {0.4*vdd} 3n {0.6*vdd} 4n {0.8*vdd} 5n {vdd})

* one pin at a time: 0.1 ns rise at 20 ns plus 10 ns a pin, fall 5 ns later
Va3 a3 0 pulse(0 {vdd} 20n 0.1n 0.1n 4.9n 1u)
Va2 a2 0 pulse(0 {vdd} 30n 0.1n 0.1n 4.9n 1u)
Va1 a1 0 pulse(0 {vdd} 40n 0.1n 0.1n 4.9n 1u)
Va0 a0 0 pulse(0 {vdd} 50n 0.1n 0.1n 4.9n 1u)
Vd0 d0 0 pulse(0 {vdd} 60n 0.1n 0.1n 4.9n 1u)
Vwlen wlen_c 0 pulse(0 {vdd} 70n 0.1n 0.1n 4.9n 1u)
Vrwlen rwlen_c 0 pulse(0 {vdd} 80n 0.1n 0.1n 4.9n 1u)
Vwen wen_c 0 pulse(0 {vdd} 90n 0.1n 0.1n 4.9n 1u)
Vpre pre_c 0 pulse(0 {vdd} 100n 0.1n 0.1n 4.9n 1u)
Vlen len_c 0 pulse(0 {vdd} 110n 0.1n 0.1n 4.9n 1u)
Vslp slp_c 0 pulse(0 {vdd} 120n 0.1n 0.1n 4.9n 1u)

* the other data pins stay low
Vdata d_low 0 0
Xcore a3 a2 a1 a0 d0 d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low
+ wlen_c rwlen_c wen_c pre_c slp_c len_c q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 thura_core

.include $ROOT/cells/thura_core.sp

.option method=gear reltol=1e-3 klu
.save v(vdd) i(va3) i(va2) i(va1) i(va0) i(vd0) i(vwlen) i(vrwlen) i(vwen) i(vpre) i(vlen) i(vslp)
.tran 10p 135n 0 50p

.control
run
let swing = v(vdd)[length(v(vdd)) - 1]

* charge drawn from each pin's source over its rise and over its fall, the larger of the two
meas tran qr_a3 integ i(va3) from=20n to=22n
meas tran qf_a3 integ i(va3) from=25n to=27n
let cpin_a3_ff = 0.5e15 * (abs(qr_a3) + abs(qf_a3) + abs(abs(qr_a3) - abs(qf_a3))) / swing
echo "cpin_a3_ff = $&cpin_a3_ff"
meas tran qr_a2 integ i(va2) from=30n to=32n
meas tran qf_a2 integ i(va2) from=35n to=37n
let cpin_a2_ff = 0.5e15 * (abs(qr_a2) + abs(qf_a2) + abs(abs(qr_a2) - abs(qf_a2))) / swing
echo "cpin_a2_ff = $&cpin_a2_ff"
meas tran qr_a1 integ i(va1) from=40n to=42n
meas tran qf_a1 integ i(va1) from=45n to=47n
let cpin_a1_ff = 0.5e15 * (abs(qr_a1) + abs(qf_a1) + abs(abs(qr_a1) - abs(qf_a1))) / swing
echo "cpin_a1_ff = $&cpin_a1_ff"
meas tran qr_a0 integ i(va0) from=50n to=52n
meas tran qf_a0 integ i(va0) from=55n to=57n
let cpin_a0_ff = 0.5e15 * (abs(qr_a0) + abs(qf_a0) + abs(abs(qr_a0) - abs(qf_a0))) / swing
echo "cpin_a0_ff = $&cpin_a0_ff"
meas tran qr_d0 integ i(vd0) from=60n to=62n
meas tran qf_d0 integ i(vd0) from=65n to=67n
let cpin_d0_ff = 0.5e15 * (abs(qr_d0) + abs(qf_d0) + abs(abs(qr_d0) - abs(qf_d0))) / swing
echo "cpin_d0_ff = $&cpin_d0_ff"
meas tran qr_wlen integ i(vwlen) from=70n to=72n
meas tran qf_wlen integ i(vwlen) from=75n to=77n
let cpin_wlen_ff = 0.5e15 * (abs(qr_wlen) + abs(qf_wlen) + abs(abs(qr_wlen) - abs(qf_wlen))) / swing
echo "cpin_wlen_ff = $&cpin_wlen_ff"
meas tran qr_rwlen integ i(vrwlen) from=80n to=82n
meas tran qf_rwlen integ i(vrwlen) from=85n to=87n
let cpin_rwlen_ff = 0.5e15 * (abs(qr_rwlen) + abs(qf_rwlen) + abs(abs(qr_rwlen) - abs(qf_rwlen))) / swing
echo "cpin_rwlen_ff = $&cpin_rwlen_ff"
meas tran qr_wen integ i(vwen) from=90n to=92n
meas tran qf_wen integ i(vwen) from=95n to=97n
let cpin_wen_ff = 0.5e15 * (abs(qr_wen) + abs(qf_wen) + abs(abs(qr_wen) - abs(qf_wen))) / swing
echo "cpin_wen_ff = $&cpin_wen_ff"
meas tran qr_pre integ i(vpre) from=100n to=102n
meas tran qf_pre integ i(vpre) from=105n to=107n
let cpin_pre_ff = 0.5e15 * (abs(qr_pre) + abs(qf_pre) + abs(abs(qr_pre) - abs(qf_pre))) / swing
echo "cpin_pre_ff = $&cpin_pre_ff"
meas tran qr_len integ i(vlen) from=110n to=112n
meas tran qf_len integ i(vlen) from=115n to=117n
let cpin_len_ff = 0.5e15 * (abs(qr_len) + abs(qf_len) + abs(abs(qr_len) - abs(qf_len))) / swing
echo "cpin_len_ff = $&cpin_len_ff"
meas tran qr_slp integ i(vslp) from=120n to=122n
meas tran qf_slp integ i(vslp) from=125n to=127n
let cpin_slp_ff = 0.5e15 * (abs(qr_slp) + abs(qf_slp) + abs(abs(qr_slp) - abs(qf_slp))) / swing
echo "cpin_slp_ff = $&cpin_slp_ff"
.endc
.end
