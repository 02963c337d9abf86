THURA control co-simulation check

* logic supply
Vvddl vddl_src 0 pwl(0 0 2n {vdd})
Rvddl vddl_src vddl 0.5
XCvddl vddl 0 cparasitic c=200f

* clock behind 200 Ohm into a receiver, first rising edge at 5 ns
* The edge at 5 ns falls inside reset on purpose. The flops see a reset held
* from time zero only at a clock edge, because no edge of rst_n reaches them.
Vclk clk_src 0 pulse(0 {vdd} 4.95n 0.1n 0.1n 2.4n 5n)
Rclk clk_src clk_pin 200
Xclkrx clk_pin clk_a vddl 0 bench_buffer_small

* requests and address behind 1 kOhm, moving 0.3 ns after a rising edge
Vrst_n rst_n_src 0 pwl(0 0 7.3n 0 7.4n {vdd})
Vmen men_src 0 pwl(0 0 2n {vdd} 20.3n {vdd} 20.4n 0 25.3n 0 25.4n {vdd})
Vwe we_src 0 pwl(0 0 2n {vdd} 15.3n {vdd} 15.4n 0 25.3n 0 25.4n {vdd})
Vre re_src 0 pwl(0 0 15.3n 0 15.4n {vdd} 20.3n {vdd} 20.4n 0)
Va3 a3_src 0 pwl(0 0 25.3n 0 25.4n {vdd})
Va2 a2_src 0 pwl(0 0 15.3n 0 15.4n {vdd} 25.3n {vdd} 25.4n 0)
Va1 a1_src 0 pwl(0 0)
Va0 a0_src 0 pwl(0 0 2n {vdd} 15.3n {vdd} 15.4n 0)
Rrst_n rst_n_src rst_n_a 1k
Rmen men_src men_a 1k
Rwe we_src we_a 1k
Rre re_src re_a 1k
Ra3 a3_src a3_a 1k
Ra2 a2_src a2_a 1k
Ra1 a1_src a1_a 1k
Ra0 a0_src a0_a 1k
XCrst_n rst_n_a 0 cparasitic c=5f
XCmen men_a 0 cparasitic c=5f
XCwe we_a 0 cparasitic c=5f
XCre re_a 0 cparasitic c=5f
XCa3 a3_a 0 cparasitic c=5f
XCa2 a2_a 0 cparasitic c=5f
XCa1 a1_a 0 cparasitic c=5f
XCa0 a0_a 0 cparasitic c=5f

* data 0003, then 4000, FFFF and 8000, each behind 1 kOhm
Vd15 d15_src 0 pwl(0 0 25.3n 0 25.4n {vdd})
Vd14 d14_src 0 pwl(0 0 15.3n 0 15.4n {vdd} 30.3n {vdd} 30.4n 0)
Vdmid dmid_src 0 pwl(0 0 25.3n 0 25.4n {vdd} 30.3n {vdd} 30.4n 0)
Vdlow dlow_src 0 pwl(0 0 2n {vdd} 15.3n {vdd} 15.4n 0 25.3n 0 25.4n {vdd} 30.3n {vdd} 30.4n 0)
Rd15 d15_src d15_a 1k
Rd14 d14_src d14_a 1k
Rd13 dmid_src d13_a 1k
Rd12 dmid_src d12_a 1k
Rd11 dmid_src d11_a 1k
Rd10 dmid_src d10_a 1k
Rd9 dmid_src d9_a 1k
Rd8 dmid_src d8_a 1k
Rd7 dmid_src d7_a 1k
Rd6 dmid_src d6_a 1k
Rd5 dmid_src d5_a 1k
Rd4 dmid_src d4_a 1k
Rd3 dmid_src d3_a 1k
Rd2 dmid_src d2_a 1k
Rd1 dlow_src d1_a 1k
Rd0 dlow_src d0_a 1k
XCd15 d15_a 0 cparasitic c=5f
XCd14 d14_a 0 cparasitic c=5f
XCd13 d13_a 0 cparasitic c=5f
XCd12 d12_a 0 cparasitic c=5f
XCd11 d11_a 0 cparasitic c=5f
XCd10 d10_a 0 cparasitic c=5f
XCd9 d9_a 0 cparasitic c=5f
XCd8 d8_a 0 cparasitic c=5f
XCd7 d7_a 0 cparasitic c=5f
XCd6 d6_a 0 cparasitic c=5f
XCd5 d5_a 0 cparasitic c=5f
XCd4 d4_a 0 cparasitic c=5f
XCd3 d3_a 0 cparasitic c=5f
XCd2 d2_a 0 cparasitic c=5f
XCd1 d1_a 0 cparasitic c=5f
XCd0 d0_a 0 cparasitic c=5f

* access control in Verilator through d_cosim
.model check_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model check_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=10p t_fall=10p)
.model check_control d_cosim(simulation="$ROOT/build/control/thura_control.so" delay=10p)
Aadc [clk_a rst_n_a men_a we_a re_a a3_a a2_a a1_a a0_a d15_a d14_a d13_a d12_a d11_a d10_a d9_a d8_a d7_a d6_a d5_a d4_a d3_a d2_a d1_a d0_a]
+ [clk_d rst_n_d men_d we_d re_d a3_d a2_d a1_d a0_d d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] check_adc
Acontrol [clk_d rst_n_d men_d we_d re_d a3_d a2_d a1_d a0_d d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d]
+ [a_q3_o a_q2_o a_q1_o a_q0_o d_q15_o d_q14_o d_q13_o d_q12_o d_q11_o d_q10_o d_q9_o d_q8_o d_q7_o d_q6_o d_q5_o d_q4_o d_q3_o d_q2_o d_q1_o d_q0_o wlen_o rwlen_o wen_o pre_n_o slp_o len_o] check_control
Adac [a_q3_o a_q2_o a_q1_o a_q0_o d_q15_o d_q14_o d_q13_o d_q12_o d_q11_o d_q10_o d_q9_o d_q8_o d_q7_o d_q6_o d_q5_o d_q4_o d_q3_o d_q2_o d_q1_o d_q0_o wlen_o rwlen_o wen_o pre_n_o slp_o len_o]
+ [a_q3_b a_q2_b a_q1_b a_q0_b d_q15_b d_q14_b d_q13_b d_q12_b d_q11_b d_q10_b d_q9_b d_q8_b d_q7_b d_q6_b d_q5_b d_q4_b d_q3_b d_q2_b d_q1_b d_q0_b wlen_b rwlen_b wen_b pre_n_b slp_b len_b] check_dac

* buffer behind every bridge output
Xbuf_a_q3 a_q3_b a_q3_c vddl 0 bench_buffer_small
Xbuf_a_q2 a_q2_b a_q2_c vddl 0 bench_buffer_small
Xbuf_a_q1 a_q1_b a_q1_c vddl 0 bench_buffer_small
Xbuf_a_q0 a_q0_b a_q0_c vddl 0 bench_buffer_small
Xbuf_d_q15 d_q15_b d_q15_c vddl 0 bench_buffer_small
Xbuf_d_q14 d_q14_b d_q14_c vddl 0 bench_buffer_small
Xbuf_d_q13 d_q13_b d_q13_c vddl 0 bench_buffer_small
Xbuf_d_q12 d_q12_b d_q12_c vddl 0 bench_buffer_small
Xbuf_d_q11 d_q11_b d_q11_c vddl 0 bench_buffer_small
Xbuf_d_q10 d_q10_b d_q10_c vddl 0 bench_buffer_small
Xbuf_d_q9 d_q9_b d_q9_c vddl 0 bench_buffer_small
Xbuf_d_q8 d_q8_b d_q8_c vddl 0 bench_buffer_small
Xbuf_d_q7 d_q7_b d_q7_c vddl 0 bench_buffer_small
Xbuf_d_q6 d_q6_b d_q6_c vddl 0 bench_buffer_small
Xbuf_d_q5 d_q5_b d_q5_c vddl 0 bench_buffer_small
Xbuf_d_q4 d_q4_b d_q4_c vddl 0 bench_buffer_small
Xbuf_d_q3 d_q3_b d_q3_c vddl 0 bench_buffer_small
Xbuf_d_q2 d_q2_b d_q2_c vddl 0 bench_buffer_small
Xbuf_d_q1 d_q1_b d_q1_c vddl 0 bench_buffer_small
Xbuf_d_q0 d_q0_b d_q0_c vddl 0 bench_buffer_small
Xbuf_wlen wlen_b wlen_c vddl 0 bench_buffer_small
Xbuf_rwlen rwlen_b rwlen_c vddl 0 bench_buffer_small
Xbuf_wen wen_b wen_c vddl 0 bench_buffer_small
Xbuf_pre_n pre_n_b pre_n_c vddl 0 bench_buffer_small
Xbuf_slp slp_b slp_c vddl 0 bench_buffer_small
Xbuf_len len_b len_c vddl 0 bench_buffer_small

* the same receiver and stand-in buffer as the march bench
.subckt bench_buffer_small in out vddl vss
XMP1 mid in vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN1 mid in vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMP2 out mid vddl vddl sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN2 out mid vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
.ends bench_buffer_small

.save v(vddl) v(a_q3_b) v(a_q2_b) v(a_q1_b) v(a_q0_b) v(d_q15_b) v(d_q14_b) v(d_q13_b) v(d_q12_b)
+ v(d_q11_b) v(d_q10_b) v(d_q9_b) v(d_q8_b) v(d_q7_b) v(d_q6_b) v(d_q5_b) v(d_q4_b) v(d_q3_b)
+ v(d_q2_b) v(d_q1_b) v(d_q0_b) v(wlen_b) v(rwlen_b) v(wen_b) v(pre_n_b) v(slp_b) v(len_b)
.tran 10p 38n

.control
run
linearize

* pack the outputs into one word, most significant first
* The word follows the order of the output vector, so a port list taken in the
* reverse order fails every sample.
let trip = 0.5 * v(vddl)
let word = 0
let weight = 33554432
foreach node a_q3_b a_q2_b a_q1_b a_q0_b d_q15_b d_q14_b d_q13_b d_q12_b d_q11_b d_q10_b d_q9_b d_q8_b d_q7_b d_q6_b d_q5_b d_q4_b d_q3_b d_q2_b d_q1_b d_q0_b wlen_b rwlen_b wen_b pre_n_b slp_b len_b
  let word = word + weight * (v($node) gt trip)
  let weight = weight / 2
end

* compare the word at each sample with its known value
* reset 8 ns, ignored wake write 11.5, write 16.5, read 21.5, low half 24,
* standby 26.5, ignored wake write 31.5, write 36.5
let sample_ns = vector(8)
let sample_ns[0] = 8
let sample_ns[1] = 11.5
let sample_ns[2] = 16.5
let sample_ns[3] = 21.5
let sample_ns[4] = 24
let sample_ns[5] = 26.5
let sample_ns[6] = 31.5
let sample_ns[7] = 36.5
let expected = vector(8)
let expected[0] = 4194310
let expected[1] = 4194304
let expected[2] = 4194536
let expected[3] = 16777429
let expected[4] = 16777408
let expected[5] = 16777414
let expected[6] = 33554624
let expected[7] = 35651624
let step_ns = (time[1] - time[0]) * 1e9
let pattern_errors = 0
let index = 0
repeat 8
  let point = floor(sample_ns[index] / step_ns + 0.5)
  let seen = word[point]
  let known = expected[index]
  let at_ns = sample_ns[index]
  echo "control_cosim: $&at_ns ns, word $&seen, expected $&known"
  let pattern_errors = pattern_errors + (seen ne known)
  let index = index + 1
end
echo "pattern_errors = $&pattern_errors"
.endc

.end
