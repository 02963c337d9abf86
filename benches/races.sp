THURA falling-edge race testbench
* Written by scripts/gen_races.py. Edit the script, not this file.

* supplies: core vdd, which the energy and leakage rows read, and logic vddl
* Both ramp over 5 ns with a breakpoint every 0.2 ns. A long time step across the
* subthreshold part of the ramp stalled Newton near 0.4 V.
Vvdd vdd_src 0 pwl(0.0n {vdd*0.00} 0.2n {vdd*0.04} 0.4n {vdd*0.08} 0.6n {vdd*0.12} 0.8n {vdd*0.16}
+ 1.0n {vdd*0.20} 1.2n {vdd*0.24} 1.4n {vdd*0.28} 1.6n {vdd*0.32} 1.8n {vdd*0.36} 2.0n {vdd*0.40}
+ 2.2n {vdd*0.44} 2.4n {vdd*0.48} 2.6n {vdd*0.52} 2.8n {vdd*0.56} 3.0n {vdd*0.60} 3.2n {vdd*0.64}
+ 3.4n {vdd*0.68} 3.6n {vdd*0.72} 3.8n {vdd*0.76} 4.0n {vdd*0.80} 4.2n {vdd*0.84} 4.4n {vdd*0.88}
+ 4.6n {vdd*0.92} 4.8n {vdd*0.96} 5.0n {vdd*1.00} 5.2n {vdd} 5.4n {vdd} 5.6n {vdd} 5.8n {vdd} 6.0n
+ {vdd} 6.2n {vdd} 6.4n {vdd} 6.6n {vdd} 6.8n {vdd} 7.0n {vdd} 7.2n {vdd} 7.4n {vdd} 7.6n {vdd} 7.8n
+ {vdd} 8.0n {vdd} 8.2n {vdd} 8.4n {vdd} 8.6n {vdd} 8.8n {vdd} 9.0n {vdd} 9.2n {vdd} 9.4n {vdd} 9.6n
+ {vdd} 9.8n {vdd})
Rvdd vdd_src vdd 0.5
XCvdd vdd 0 cparasitic c=2p
Vvddl vddl_src 0 pwl(0.0n {vdd*0.00} 0.2n {vdd*0.04} 0.4n {vdd*0.08} 0.6n {vdd*0.12} 0.8n {vdd*0.16}
+ 1.0n {vdd*0.20} 1.2n {vdd*0.24} 1.4n {vdd*0.28} 1.6n {vdd*0.32} 1.8n {vdd*0.36} 2.0n {vdd*0.40}
+ 2.2n {vdd*0.44} 2.4n {vdd*0.48} 2.6n {vdd*0.52} 2.8n {vdd*0.56} 3.0n {vdd*0.60} 3.2n {vdd*0.64}
+ 3.4n {vdd*0.68} 3.6n {vdd*0.72} 3.8n {vdd*0.76} 4.0n {vdd*0.80} 4.2n {vdd*0.84} 4.4n {vdd*0.88}
+ 4.6n {vdd*0.92} 4.8n {vdd*0.96} 5.0n {vdd*1.00} 5.2n {vdd} 5.4n {vdd} 5.6n {vdd} 5.8n {vdd} 6.0n
+ {vdd} 6.2n {vdd} 6.4n {vdd} 6.6n {vdd} 6.8n {vdd} 7.0n {vdd} 7.2n {vdd} 7.4n {vdd} 7.6n {vdd} 7.8n
+ {vdd} 8.0n {vdd} 8.2n {vdd} 8.4n {vdd} 8.6n {vdd} 8.8n {vdd} 9.0n {vdd} 9.2n {vdd} 9.4n {vdd} 9.6n
+ {vdd} 9.8n {vdd})
Rvddl vddl_src vddl 0.5
XCvddl vddl 0 cparasitic c=1p

* clock source behind 200 Ohm into the clock receiver
Vclk clk_src 0 pwl(0 0 9.950n 0 10.050n {vdd} 12.450n {vdd} 12.550n 0 14.950n 0 15.050n {vdd}
+ 17.450n {vdd} 17.550n 0 19.950n 0 20.050n {vdd} 22.450n {vdd} 22.550n 0 24.950n 0 25.050n {vdd}
+ 27.450n {vdd} 27.550n 0 29.950n 0 30.050n {vdd} 32.450n {vdd} 32.550n 0 34.950n 0 35.050n {vdd}
+ 37.450n {vdd} 37.550n 0 39.950n 0 40.050n {vdd} 42.450n {vdd} 42.550n 0 44.950n 0 45.050n {vdd}
+ 47.450n {vdd} 47.550n 0)
Rclk clk_src clk_pin 200
Xclkrx clk_pin clk_a vddl 0 bench_buffer_small

* control inputs behind 1 kOhm, as a datapath register drives them
Vrst_n rst_n_src 0 pwl(0 {vdd*0} 10.300n {vdd*0} 10.400n {vdd*1})
Rrst_n rst_n_src rst_n_a 1k
XCrst_n rst_n_a 0 cparasitic c=5f
Vmen men_src 0 pwl(0 {vdd*1})
Rmen men_src men_a 1k
XCmen men_a 0 cparasitic c=5f
Vwe we_src 0 pwl(0 {vdd*0} 15.300n {vdd*0} 15.400n {vdd*1} 25.300n {vdd*1} 25.400n {vdd*0} 30.300n
+ {vdd*0} 30.400n {vdd*1} 35.300n {vdd*1} 35.400n {vdd*0})
Rwe we_src we_a 1k
XCwe we_a 0 cparasitic c=5f
Vre re_src 0 pwl(0 {vdd*0} 25.300n {vdd*0} 25.400n {vdd*1} 30.300n {vdd*1} 30.400n {vdd*0} 35.300n
+ {vdd*0} 35.400n {vdd*1} 40.300n {vdd*1} 40.400n {vdd*0})
Rre re_src re_a 1k
XCre re_a 0 cparasitic c=5f
Va3 a3_src 0 pwl(0 {vdd*0} 20.300n {vdd*0} 20.400n {vdd*1} 25.300n {vdd*1} 25.400n {vdd*0} 30.300n
+ {vdd*0} 30.400n {vdd*1})
Ra3 a3_src a3_a 1k
XCa3 a3_a 0 cparasitic c=5f
Va2 a2_src 0 pwl(0 {vdd*0} 20.300n {vdd*0} 20.400n {vdd*1} 25.300n {vdd*1} 25.400n {vdd*0} 30.300n
+ {vdd*0} 30.400n {vdd*1})
Ra2 a2_src a2_a 1k
XCa2 a2_a 0 cparasitic c=5f
Va1 a1_src 0 pwl(0 {vdd*0} 20.300n {vdd*0} 20.400n {vdd*1} 25.300n {vdd*1} 25.400n {vdd*0} 30.300n
+ {vdd*0} 30.400n {vdd*1})
Ra1 a1_src a1_a 1k
XCa1 a1_a 0 cparasitic c=5f
Va0 a0_src 0 pwl(0 {vdd*0} 20.300n {vdd*0} 20.400n {vdd*1} 25.300n {vdd*1} 25.400n {vdd*0} 30.300n
+ {vdd*0} 30.400n {vdd*1})
Ra0 a0_src a0_a 1k
XCa0 a0_a 0 cparasitic c=5f
Vd15 d15_src 0 pwl(0 {vdd*0} 20.300n {vdd*0} 20.400n {vdd*1} 35.300n {vdd*1} 35.400n {vdd*0})
Rd15 d15_src d15_a 1k
XCd15 d15_a 0 cparasitic c=5f
Vd14 d14_src 0 pwl(0 {vdd*0} 20.300n {vdd*0} 20.400n {vdd*1} 35.300n {vdd*1} 35.400n {vdd*0})
Rd14 d14_src d14_a 1k
XCd14 d14_a 0 cparasitic c=5f
Vd13 d13_src 0 pwl(0 {vdd*0} 20.300n {vdd*0} 20.400n {vdd*1} 35.300n {vdd*1} 35.400n {vdd*0})
Rd13 d13_src d13_a 1k
XCd13 d13_a 0 cparasitic c=5f
Vd12 d12_src 0 pwl(0 {vdd*0} 20.300n {vdd*0} 20.400n {vdd*1} 35.300n {vdd*1} 35.400n {vdd*0})
Rd12 d12_src d12_a 1k
XCd12 d12_a 0 cparasitic c=5f
Vd11 d11_src 0 pwl(0 {vdd*0} 20.300n {vdd*0} 20.400n {vdd*1} 35.300n {vdd*1} 35.400n {vdd*0})
Rd11 d11_src d11_a 1k
XCd11 d11_a 0 cparasitic c=5f
Vd10 d10_src 0 pwl(0 {vdd*0} 20.300n {vdd*0} 20.400n {vdd*1} 35.300n {vdd*1} 35.400n {vdd*0})
Rd10 d10_src d10_a 1k
XCd10 d10_a 0 cparasitic c=5f
Vd9 d9_src 0 pwl(0 {vdd*0} 20.300n {vdd*0} 20.400n {vdd*1} 35.300n {vdd*1} 35.400n {vdd*0})
Rd9 d9_src d9_a 1k
XCd9 d9_a 0 cparasitic c=5f
Vd8 d8_src 0 pwl(0 {vdd*0} 20.300n {vdd*0} 20.400n {vdd*1} 35.300n {vdd*1} 35.400n {vdd*0})
Rd8 d8_src d8_a 1k
XCd8 d8_a 0 cparasitic c=5f
Vd7 d7_src 0 pwl(0 {vdd*0} 20.300n {vdd*0} 20.400n {vdd*1} 35.300n {vdd*1} 35.400n {vdd*0})
Rd7 d7_src d7_a 1k
XCd7 d7_a 0 cparasitic c=5f
Vd6 d6_src 0 pwl(0 {vdd*0} 20.300n {vdd*0} 20.400n {vdd*1} 35.300n {vdd*1} 35.400n {vdd*0})
Rd6 d6_src d6_a 1k
XCd6 d6_a 0 cparasitic c=5f
Vd5 d5_src 0 pwl(0 {vdd*0} 20.300n {vdd*0} 20.400n {vdd*1} 35.300n {vdd*1} 35.400n {vdd*0})
Rd5 d5_src d5_a 1k
XCd5 d5_a 0 cparasitic c=5f
Vd4 d4_src 0 pwl(0 {vdd*0} 20.300n {vdd*0} 20.400n {vdd*1} 35.300n {vdd*1} 35.400n {vdd*0})
Rd4 d4_src d4_a 1k
XCd4 d4_a 0 cparasitic c=5f
Vd3 d3_src 0 pwl(0 {vdd*0} 20.300n {vdd*0} 20.400n {vdd*1} 35.300n {vdd*1} 35.400n {vdd*0})
Rd3 d3_src d3_a 1k
XCd3 d3_a 0 cparasitic c=5f
Vd2 d2_src 0 pwl(0 {vdd*0} 20.300n {vdd*0} 20.400n {vdd*1} 35.300n {vdd*1} 35.400n {vdd*0})
Rd2 d2_src d2_a 1k
XCd2 d2_a 0 cparasitic c=5f
Vd1 d1_src 0 pwl(0 {vdd*0} 20.300n {vdd*0} 20.400n {vdd*1} 35.300n {vdd*1} 35.400n {vdd*0})
Rd1 d1_src d1_a 1k
XCd1 d1_a 0 cparasitic c=5f
Vd0 d0_src 0 pwl(0 {vdd*0} 20.300n {vdd*0} 20.400n {vdd*1} 35.300n {vdd*1} 35.400n {vdd*0})
Rd0 d0_src d0_a 1k
XCd0 d0_a 0 cparasitic c=5f

* access control in Verilator through d_cosim
.model bench_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
* The bridges' 50 ps ramps only feed the stand-ins, which shape the real edges. With 10 ps
* ramps each control edge forced a run of tiny steps.
.model bench_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p)
.model bench_control d_cosim(simulation="$ROOT/build/control/thura_control.so" delay=10p)
Aadc [clk_a rst_n_a men_a we_a re_a a3_a a2_a a1_a a0_a d15_a d14_a d13_a d12_a d11_a d10_a d9_a d8_a d7_a d6_a d5_a d4_a d3_a d2_a d1_a d0_a]
+ [clk_d rst_n_d men_d we_d re_d a3_d a2_d a1_d a0_d d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] bench_adc
Acontrol [clk_d rst_n_d men_d we_d re_d a3_d a2_d a1_d a0_d d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d]
+ [a_q3_o a_q2_o a_q1_o a_q0_o d_q15_o d_q14_o d_q13_o d_q12_o d_q11_o d_q10_o d_q9_o d_q8_o d_q7_o d_q6_o d_q5_o d_q4_o d_q3_o d_q2_o d_q1_o d_q0_o wlen_o rwlen_o wen_o pre_n_o slp_o len_o] bench_control

* routed delay of each control output from its clock edge, at the corner's library
* The delays are OpenSTA's on the routed control with its wires and pin loads (make
* control-flow): slow at 1.08 V, typ at tt and fast at ff_hot, told apart by the supply and
* the kit's process parameters. The early side of a race takes its least delay and every
* other edge its greatest. They count the output stage into its pin, which the stand-ins
* below model again, so each edge arrives a little late.
.param control_fast = {abs(vdd - 1.32) < 0.01 && sg13g2_lv_nmos_toxo < 0.99 && sg13g2_lv_pmos_toxo < 0.99}
.param control_typ = {abs(vdd - 1.2) < 0.01 && abs(sg13g2_lv_nmos_toxo - 1) < 0.01 && abs(sg13g2_lv_pmos_toxo - 1) < 0.01}
.param control_slow = {abs(vdd - 1.08) < 0.01 && (sg13g2_lv_nmos_toxo > 0.99 || sg13g2_lv_pmos_toxo > 0.99)}
.model delay_a_q3 d_buffer(rise_delay={vdd < 1.0 ? 1.1173e-9 : control_fast ? 0.3464e-9 : control_typ ? 0.5102e-9 : control_slow ? 0.7775e-9 : 0.3464e-9} fall_delay={vdd < 1.0 ? 0.9935e-9 : control_fast ? 0.3109e-9 : control_typ ? 0.4547e-9 : control_slow ? 0.6914e-9 : 0.3109e-9})
.model delay_a_q2 d_buffer(rise_delay={vdd < 1.0 ? 1.0964e-9 : control_fast ? 0.3404e-9 : control_typ ? 0.5010e-9 : control_slow ? 0.7630e-9 : 0.3404e-9} fall_delay={vdd < 1.0 ? 0.9760e-9 : control_fast ? 0.3059e-9 : control_typ ? 0.4473e-9 : control_slow ? 0.6792e-9 : 0.3059e-9})
.model delay_a_q1 d_buffer(rise_delay={vdd < 1.0 ? 1.1112e-9 : control_fast ? 0.3446e-9 : control_typ ? 0.5075e-9 : control_slow ? 0.7733e-9 : 0.3446e-9} fall_delay={vdd < 1.0 ? 0.9885e-9 : control_fast ? 0.3094e-9 : control_typ ? 0.4525e-9 : control_slow ? 0.6879e-9 : 0.3094e-9})
.model delay_a_q0 d_buffer(rise_delay={vdd < 1.0 ? 1.1022e-9 : control_fast ? 0.3418e-9 : control_typ ? 0.5035e-9 : control_slow ? 0.7670e-9 : 0.3418e-9} fall_delay={vdd < 1.0 ? 0.9790e-9 : control_fast ? 0.3064e-9 : control_typ ? 0.4483e-9 : control_slow ? 0.6813e-9 : 0.3064e-9})
.model delay_d_q15 d_buffer(rise_delay={vdd < 1.0 ? 1.1589e-9 : control_fast ? 0.3606e-9 : control_typ ? 0.5250e-9 : control_slow ? 0.8065e-9 : 0.3606e-9} fall_delay={vdd < 1.0 ? 1.1454e-9 : control_fast ? 0.3570e-9 : control_typ ? 0.5155e-9 : control_slow ? 0.7971e-9 : 0.3570e-9})
.model delay_d_q14 d_buffer(rise_delay={vdd < 1.0 ? 1.1502e-9 : control_fast ? 0.3581e-9 : control_typ ? 0.5211e-9 : control_slow ? 0.8004e-9 : 0.3581e-9} fall_delay={vdd < 1.0 ? 1.1377e-9 : control_fast ? 0.3547e-9 : control_typ ? 0.5123e-9 : control_slow ? 0.7917e-9 : 0.3547e-9})
.model delay_d_q13 d_buffer(rise_delay={vdd < 1.0 ? 1.1612e-9 : control_fast ? 0.3615e-9 : control_typ ? 0.5261e-9 : control_slow ? 0.8081e-9 : 0.3615e-9} fall_delay={vdd < 1.0 ? 1.1472e-9 : control_fast ? 0.3576e-9 : control_typ ? 0.5162e-9 : control_slow ? 0.7983e-9 : 0.3576e-9})
.model delay_d_q12 d_buffer(rise_delay={vdd < 1.0 ? 1.1516e-9 : control_fast ? 0.3586e-9 : control_typ ? 0.5218e-9 : control_slow ? 0.8014e-9 : 0.3586e-9} fall_delay={vdd < 1.0 ? 1.1391e-9 : control_fast ? 0.3552e-9 : control_typ ? 0.5128e-9 : control_slow ? 0.7927e-9 : 0.3552e-9})
.model delay_d_q11 d_buffer(rise_delay={vdd < 1.0 ? 1.1605e-9 : control_fast ? 0.3613e-9 : control_typ ? 0.5259e-9 : control_slow ? 0.8076e-9 : 0.3613e-9} fall_delay={vdd < 1.0 ? 1.1477e-9 : control_fast ? 0.3579e-9 : control_typ ? 0.5168e-9 : control_slow ? 0.7987e-9 : 0.3579e-9})
.model delay_d_q10 d_buffer(rise_delay={vdd < 1.0 ? 1.1585e-9 : control_fast ? 0.3608e-9 : control_typ ? 0.5250e-9 : control_slow ? 0.8062e-9 : 0.3608e-9} fall_delay={vdd < 1.0 ? 1.1462e-9 : control_fast ? 0.3575e-9 : control_typ ? 0.5162e-9 : control_slow ? 0.7976e-9 : 0.3575e-9})
.model delay_d_q9 d_buffer(rise_delay={vdd < 1.0 ? 1.1477e-9 : control_fast ? 0.3577e-9 : control_typ ? 0.5202e-9 : control_slow ? 0.7987e-9 : 0.3577e-9} fall_delay={vdd < 1.0 ? 1.1358e-9 : control_fast ? 0.3545e-9 : control_typ ? 0.5116e-9 : control_slow ? 0.7904e-9 : 0.3545e-9})
.model delay_d_q8 d_buffer(rise_delay={vdd < 1.0 ? 1.1594e-9 : control_fast ? 0.3611e-9 : control_typ ? 0.5254e-9 : control_slow ? 0.8068e-9 : 0.3611e-9} fall_delay={vdd < 1.0 ? 1.1469e-9 : control_fast ? 0.3577e-9 : control_typ ? 0.5165e-9 : control_slow ? 0.7981e-9 : 0.3577e-9})
.model delay_d_q7 d_buffer(rise_delay={vdd < 1.0 ? 1.1584e-9 : control_fast ? 0.3608e-9 : control_typ ? 0.5250e-9 : control_slow ? 0.8061e-9 : 0.3608e-9} fall_delay={vdd < 1.0 ? 1.1460e-9 : control_fast ? 0.3574e-9 : control_typ ? 0.5161e-9 : control_slow ? 0.7975e-9 : 0.3574e-9})
.model delay_d_q6 d_buffer(rise_delay={vdd < 1.0 ? 1.1627e-9 : control_fast ? 0.3620e-9 : control_typ ? 0.5268e-9 : control_slow ? 0.8091e-9 : 0.3620e-9} fall_delay={vdd < 1.0 ? 1.1497e-9 : control_fast ? 0.3585e-9 : control_typ ? 0.5177e-9 : control_slow ? 0.8001e-9 : 0.3585e-9})
.model delay_d_q5 d_buffer(rise_delay={vdd < 1.0 ? 1.1745e-9 : control_fast ? 0.3654e-9 : control_typ ? 0.5321e-9 : control_slow ? 0.8173e-9 : 0.3654e-9} fall_delay={vdd < 1.0 ? 1.1601e-9 : control_fast ? 0.3615e-9 : control_typ ? 0.5221e-9 : control_slow ? 0.8073e-9 : 0.3615e-9})
.model delay_d_q4 d_buffer(rise_delay={vdd < 1.0 ? 1.1766e-9 : control_fast ? 0.3664e-9 : control_typ ? 0.5333e-9 : control_slow ? 0.8188e-9 : 0.3664e-9} fall_delay={vdd < 1.0 ? 1.1621e-9 : control_fast ? 0.3624e-9 : control_typ ? 0.5232e-9 : control_slow ? 0.8087e-9 : 0.3624e-9})
.model delay_d_q3 d_buffer(rise_delay={vdd < 1.0 ? 1.1712e-9 : control_fast ? 0.3648e-9 : control_typ ? 0.5308e-9 : control_slow ? 0.8150e-9 : 0.3648e-9} fall_delay={vdd < 1.0 ? 1.1574e-9 : control_fast ? 0.3610e-9 : control_typ ? 0.5211e-9 : control_slow ? 0.8054e-9 : 0.3610e-9})
.model delay_d_q2 d_buffer(rise_delay={vdd < 1.0 ? 1.1490e-9 : control_fast ? 0.3582e-9 : control_typ ? 0.5208e-9 : control_slow ? 0.7996e-9 : 0.3582e-9} fall_delay={vdd < 1.0 ? 1.1378e-9 : control_fast ? 0.3552e-9 : control_typ ? 0.5128e-9 : control_slow ? 0.7918e-9 : 0.3552e-9})
.model delay_d_q1 d_buffer(rise_delay={vdd < 1.0 ? 1.1482e-9 : control_fast ? 0.3578e-9 : control_typ ? 0.5204e-9 : control_slow ? 0.7990e-9 : 0.3578e-9} fall_delay={vdd < 1.0 ? 1.1361e-9 : control_fast ? 0.3546e-9 : control_typ ? 0.5117e-9 : control_slow ? 0.7906e-9 : 0.3546e-9})
.model delay_d_q0 d_buffer(rise_delay={vdd < 1.0 ? 1.1529e-9 : control_fast ? 0.3592e-9 : control_typ ? 0.5226e-9 : control_slow ? 0.8023e-9 : 0.3592e-9} fall_delay={vdd < 1.0 ? 1.1403e-9 : control_fast ? 0.3558e-9 : control_typ ? 0.5136e-9 : control_slow ? 0.7935e-9 : 0.3558e-9})
.model delay_wlen d_buffer(rise_delay={vdd < 1.0 ? 0.3002e-9 : control_fast ? 0.1077e-9 : control_typ ? 0.1458e-9 : control_slow ? 0.2089e-9 : 0.2089e-9} fall_delay={vdd < 1.0 ? 0.2608e-9 : control_fast ? 0.0952e-9 : control_typ ? 0.1309e-9 : control_slow ? 0.1815e-9 : 0.1815e-9})
.model delay_rwlen d_buffer(rise_delay={vdd < 1.0 ? 0.2977e-9 : control_fast ? 0.1071e-9 : control_typ ? 0.1448e-9 : control_slow ? 0.2072e-9 : 0.2072e-9} fall_delay={vdd < 1.0 ? 0.2587e-9 : control_fast ? 0.0948e-9 : control_typ ? 0.1301e-9 : control_slow ? 0.1800e-9 : 0.1800e-9})
.model delay_wen d_buffer(rise_delay={vdd < 1.0 ? 0.3002e-9 : control_fast ? 0.1077e-9 : control_typ ? 0.1458e-9 : control_slow ? 0.2089e-9 : 0.2089e-9} fall_delay={vdd < 1.0 ? 0.2608e-9 : control_fast ? 0.0952e-9 : control_typ ? 0.1309e-9 : control_slow ? 0.1815e-9 : 0.1815e-9})
.model delay_pre_n d_buffer(rise_delay={vdd < 1.0 ? 0.2768e-9 : control_fast ? 0.1016e-9 : control_typ ? 0.1360e-9 : control_slow ? 0.1926e-9 : 0.1926e-9} fall_delay={vdd < 1.0 ? 0.3285e-9 : control_fast ? 0.1090e-9 : control_typ ? 0.1583e-9 : control_slow ? 0.2286e-9 : 0.1090e-9})
.model delay_slp d_buffer(rise_delay={vdd < 1.0 ? 1.3485e-9 : control_fast ? 0.4173e-9 : control_typ ? 0.6053e-9 : control_slow ? 0.9384e-9 : 0.9384e-9} fall_delay={vdd < 1.0 ? 1.3758e-9 : control_fast ? 0.4233e-9 : control_typ ? 0.6224e-9 : control_slow ? 0.9574e-9 : 0.9574e-9})
.model delay_len d_buffer(rise_delay={vdd < 1.0 ? 0.2977e-9 : control_fast ? 0.1071e-9 : control_typ ? 0.1448e-9 : control_slow ? 0.2072e-9 : 0.2072e-9} fall_delay={vdd < 1.0 ? 0.2587e-9 : control_fast ? 0.0948e-9 : control_typ ? 0.1301e-9 : control_slow ? 0.1800e-9 : 0.1800e-9})
Adelay_a_q3 a_q3_o a_q3_r delay_a_q3
Adelay_a_q2 a_q2_o a_q2_r delay_a_q2
Adelay_a_q1 a_q1_o a_q1_r delay_a_q1
Adelay_a_q0 a_q0_o a_q0_r delay_a_q0
Adelay_d_q15 d_q15_o d_q15_r delay_d_q15
Adelay_d_q14 d_q14_o d_q14_r delay_d_q14
Adelay_d_q13 d_q13_o d_q13_r delay_d_q13
Adelay_d_q12 d_q12_o d_q12_r delay_d_q12
Adelay_d_q11 d_q11_o d_q11_r delay_d_q11
Adelay_d_q10 d_q10_o d_q10_r delay_d_q10
Adelay_d_q9 d_q9_o d_q9_r delay_d_q9
Adelay_d_q8 d_q8_o d_q8_r delay_d_q8
Adelay_d_q7 d_q7_o d_q7_r delay_d_q7
Adelay_d_q6 d_q6_o d_q6_r delay_d_q6
Adelay_d_q5 d_q5_o d_q5_r delay_d_q5
Adelay_d_q4 d_q4_o d_q4_r delay_d_q4
Adelay_d_q3 d_q3_o d_q3_r delay_d_q3
Adelay_d_q2 d_q2_o d_q2_r delay_d_q2
Adelay_d_q1 d_q1_o d_q1_r delay_d_q1
Adelay_d_q0 d_q0_o d_q0_r delay_d_q0
Adelay_wlen wlen_o wlen_r delay_wlen
Adelay_rwlen rwlen_o rwlen_r delay_rwlen
Adelay_wen wen_o wen_r delay_wen
Adelay_pre_n pre_n_o pre_n_r delay_pre_n
Adelay_slp slp_o slp_r delay_slp
Adelay_len len_o len_r delay_len
Adac [a_q3_r a_q2_r a_q1_r a_q0_r d_q15_r d_q14_r d_q13_r d_q12_r d_q11_r d_q10_r d_q9_r d_q8_r d_q7_r d_q6_r d_q5_r d_q4_r d_q3_r d_q2_r d_q1_r d_q0_r wlen_r rwlen_r wen_r pre_n_r slp_r len_r]
+ [a_q3_b a_q2_b a_q1_b a_q0_b d_q15_b d_q14_b d_q13_b d_q12_b d_q11_b d_q10_b d_q9_b d_q8_b d_q7_b d_q6_b d_q5_b d_q4_b d_q3_b d_q2_b d_q1_b d_q0_b wlen_b rwlen_b wen_b pre_n_b slp_b len_b] bench_dac

* stand-ins on vddl for the standard cells that drive the control outputs
Xbuf_a_q3 a_q3_b a_q3_c vddl 0 bench_standin_inv
Xbuf_a_q2 a_q2_b a_q2_c vddl 0 bench_standin_inv
Xbuf_a_q1 a_q1_b a_q1_c vddl 0 bench_standin_inv
Xbuf_a_q0 a_q0_b a_q0_c vddl 0 bench_standin_inv
Xbuf_d_q15 d_q15_b d_q15_c vddl 0 bench_standin_inv
Xbuf_d_q14 d_q14_b d_q14_c vddl 0 bench_standin_inv
Xbuf_d_q13 d_q13_b d_q13_c vddl 0 bench_standin_inv
Xbuf_d_q12 d_q12_b d_q12_c vddl 0 bench_standin_inv
Xbuf_d_q11 d_q11_b d_q11_c vddl 0 bench_standin_inv
Xbuf_d_q10 d_q10_b d_q10_c vddl 0 bench_standin_inv
Xbuf_d_q9 d_q9_b d_q9_c vddl 0 bench_standin_inv
Xbuf_d_q8 d_q8_b d_q8_c vddl 0 bench_standin_inv
Xbuf_d_q7 d_q7_b d_q7_c vddl 0 bench_standin_inv
Xbuf_d_q6 d_q6_b d_q6_c vddl 0 bench_standin_inv
Xbuf_d_q5 d_q5_b d_q5_c vddl 0 bench_standin_inv
Xbuf_d_q4 d_q4_b d_q4_c vddl 0 bench_standin_inv
Xbuf_d_q3 d_q3_b d_q3_c vddl 0 bench_standin_inv
Xbuf_d_q2 d_q2_b d_q2_c vddl 0 bench_standin_inv
Xbuf_d_q1 d_q1_b d_q1_c vddl 0 bench_standin_inv
Xbuf_d_q0 d_q0_b d_q0_c vddl 0 bench_standin_inv
Xbuf_wlen wlen_b wlen_c vddl 0 bench_standin_and2
Xbuf_rwlen rwlen_b rwlen_c vddl 0 bench_standin_and2
Xbuf_wen wen_b wen_c vddl 0 bench_standin_and2
Xbuf_pre_n pre_n_b pre_n_c vddl 0 bench_standin_inv
Xbuf_slp slp_b slp_c vddl 0 bench_standin_inv
Xbuf_len len_b len_c vddl 0 bench_standin_and2

* macro core
Xcore a_q3_c a_q2_c a_q1_c a_q0_c d_q0_c d_q1_c d_q2_c d_q3_c d_q4_c d_q5_c d_q6_c d_q7_c d_q8_c d_q9_c d_q10_c d_q11_c d_q12_c d_q13_c d_q14_c d_q15_c
+ wlen_c rwlen_c wen_c pre_n_c slp_c len_c q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 thura_core

* output loads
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

* clock receiver
.subckt bench_buffer_small in out vddl vss
XMP1 mid in vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN1 mid in vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMP2 out mid vddl vddl sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN2 out mid vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
.ends bench_buffer_small

* Each stand-in is a small inverter and then the output stage of its standard cell, with
* the devices and sizes of the kit's netlist and the side inputs at their levels in an access.
.subckt bench_standin_inv in out vddl vss
XMP1 mid in vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN1 mid in vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMP2 out mid vddl vddl sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XMN2 out mid vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
.ends bench_standin_inv
.subckt bench_standin_and2 in out vddl vss
XMP1 mid in vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN1 mid in vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMP2 out mid vddl vddl sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.7616p ad=0.4256p ps=5.84u pd=3u
XMN2 out mid vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 as=0.5032p ad=0.2812p ps=4.32u pd=2.24u
.ends bench_standin_and2

.include $ROOT/cells/thura_core.sp

* Let the step grow to 10 ns when the clock is stopped. Edges are PWL breakpoints, so
* they are still resolved, and the run takes about half as long as with a 50 ps limit.
* Use KLU. The default sparse solver filled the matrix in at ss_cold, where nearly every
* conductance is tiny at the start of the ramp, and took seconds on each iteration.
* Keep reltol at 1e-3. At 2e-3 the whole core extracted stopped on 'timestep too small' at
* ss_cold and sf_cold, after a singular matrix at the inner gate of a tail NMOS.
.option method=gear reltol=1e-3 klu
.save v(vdd) i(vvdd) v(vddl) i(vvddl) v(rwlen_c) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(a_q0_c) v(a_q1_c) v(a_q2_c) v(a_q3_c) v(wlen_c) v(xcore.len) v(xcore.len_n) v(xcore.pre_n) v(xcore.rwl0) v(xcore.rwl15) v(xcore.wl0) v(xcore.wl15)
.tran 1n 45.100n 0 10n

.control
* Keep trtol at its default of 7. ngspice drops it to 1 for the whole circuit when XSPICE
* devices are present, which doubles the time points, and the bridges mark their own edges.
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
rusage traniter tranpoints trantime

* highest level of each wordline of the next row just after the falling edge
meas tran peak_wl15_c2 max v(xcore.wl15) from=22.500n to=24.000n
let glitch_wl15_c2_v = peak_wl15_c2
echo "glitch_wl15_c2_v = $&glitch_wl15_c2_v"
meas tran peak_wl0_c3 max v(xcore.wl0) from=27.500n to=29.000n
let glitch_wl0_c3_v = peak_wl0_c3
echo "glitch_wl0_c3_v = $&glitch_wl0_c3_v"
meas tran peak_rwl15_c4 max v(xcore.rwl15) from=32.500n to=34.000n
let glitch_rwl15_c4_v = peak_rwl15_c4
echo "glitch_rwl15_c4_v = $&glitch_rwl15_c4_v"

* time from the wordline enable falling to the first address bit moving, at the core's pins
let half = 0.5 * v(vdd)[length(v(vdd)) - 1]
meas tran t_enable_c2 when v(wlen_c)=$&half fall=1 td=22.400n
meas tran t_a_q0_c2 when v(a_q0_c)=$&half cross=1 td=22.400n
meas tran t_a_q1_c2 when v(a_q1_c)=$&half cross=1 td=22.400n
meas tran t_a_q2_c2 when v(a_q2_c)=$&half cross=1 td=22.400n
meas tran t_a_q3_c2 when v(a_q3_c)=$&half cross=1 td=22.400n
compose address_c2 values $&t_a_q0_c2 $&t_a_q1_c2 $&t_a_q2_c2 $&t_a_q3_c2
let address_margin_c2_ns = (vecmin(address_c2) - t_enable_c2) * 1e9
echo "address_margin_c2_ns = $&address_margin_c2_ns"
let half = 0.5 * v(vdd)[length(v(vdd)) - 1]
meas tran t_enable_c3 when v(wlen_c)=$&half fall=1 td=27.400n
meas tran t_a_q0_c3 when v(a_q0_c)=$&half cross=1 td=27.400n
meas tran t_a_q1_c3 when v(a_q1_c)=$&half cross=1 td=27.400n
meas tran t_a_q2_c3 when v(a_q2_c)=$&half cross=1 td=27.400n
meas tran t_a_q3_c3 when v(a_q3_c)=$&half cross=1 td=27.400n
compose address_c3 values $&t_a_q0_c3 $&t_a_q1_c3 $&t_a_q2_c3 $&t_a_q3_c3
let address_margin_c3_ns = (vecmin(address_c3) - t_enable_c3) * 1e9
echo "address_margin_c3_ns = $&address_margin_c3_ns"
let half = 0.5 * v(vdd)[length(v(vdd)) - 1]
meas tran t_enable_c4 when v(rwlen_c)=$&half fall=1 td=32.400n
meas tran t_a_q0_c4 when v(a_q0_c)=$&half cross=1 td=32.400n
meas tran t_a_q1_c4 when v(a_q1_c)=$&half cross=1 td=32.400n
meas tran t_a_q2_c4 when v(a_q2_c)=$&half cross=1 td=32.400n
meas tran t_a_q3_c4 when v(a_q3_c)=$&half cross=1 td=32.400n
compose address_c4 values $&t_a_q0_c4 $&t_a_q1_c4 $&t_a_q2_c4 $&t_a_q3_c4
let address_margin_c4_ns = (vecmin(address_c4) - t_enable_c4) * 1e9
echo "address_margin_c4_ns = $&address_margin_c4_ns"

* precharge start against the latch enables and RWL, at the line drivers' outputs
let half = 0.5 * v(vdd)[length(v(vdd)) - 1]
meas tran t_len_c4 when v(xcore.len)=$&half fall=1 td=32.400n
meas tran t_pre_c4 when v(xcore.pre_n)=$&half fall=1 td=32.400n
let precharge_lead_c4_ns = (t_pre_c4 - t_len_c4) * 1e9
echo "precharge_lead_c4_ns = $&precharge_lead_c4_ns"
meas tran t_len_n_c4 when v(xcore.len_n)=$&half rise=1 td=32.400n
let len_n_lead_c4_ns = (t_pre_c4 - t_len_n_c4) * 1e9
echo "len_n_lead_c4_ns = $&len_n_lead_c4_ns"
meas tran t_rwl_c4 when v(xcore.rwl0)=$&half fall=1 td=32.400n
let rwl_lag_c4_ns = (t_rwl_c4 - t_pre_c4) * 1e9
echo "rwl_lag_c4_ns = $&rwl_lag_c4_ns"
let half = 0.5 * v(vdd)[length(v(vdd)) - 1]
meas tran t_len_c6 when v(xcore.len)=$&half fall=1 td=42.400n
meas tran t_pre_c6 when v(xcore.pre_n)=$&half fall=1 td=42.400n
let precharge_lead_c6_ns = (t_pre_c6 - t_len_c6) * 1e9
echo "precharge_lead_c6_ns = $&precharge_lead_c6_ns"
meas tran t_len_n_c6 when v(xcore.len_n)=$&half rise=1 td=42.400n
let len_n_lead_c6_ns = (t_pre_c6 - t_len_n_c6) * 1e9
echo "len_n_lead_c6_ns = $&len_n_lead_c6_ns"
meas tran t_rwl_c6 when v(xcore.rwl15)=$&half fall=1 td=42.400n
let rwl_lag_c6_ns = (t_rwl_c6 - t_pre_c6) * 1e9
echo "rwl_lag_c6_ns = $&rwl_lag_c6_ns"

* outputs for the read check
wrdata races_wave.txt v(vdd) v(rwlen_c) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
