THURA standby leakage testbench
* Written by scripts/gen_benches.py. Edit the script, not this file.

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
+ 47.450n {vdd} 47.550n 0 49.950n 0 50.050n {vdd} 52.450n {vdd} 52.550n 0 54.950n 0 55.050n {vdd}
+ 57.450n {vdd} 57.550n 0 59.950n 0 60.050n {vdd} 62.450n {vdd} 62.550n 0 64.950n 0 65.050n {vdd}
+ 67.450n {vdd} 67.550n 0 69.950n 0 70.050n {vdd} 72.450n {vdd} 72.550n 0 74.950n 0 75.050n {vdd}
+ 77.450n {vdd} 77.550n 0 79.950n 0 80.050n {vdd} 82.450n {vdd} 82.550n 0 84.950n 0 85.050n {vdd}
+ 87.450n {vdd} 87.550n 0 89.950n 0 90.050n {vdd} 92.450n {vdd} 92.550n 0 94.950n 0 95.050n {vdd}
+ 97.450n {vdd} 97.550n 0 99.950n 0 100.050n {vdd} 102.450n {vdd} 102.550n 0 104.950n 0 105.050n
+ {vdd} 107.450n {vdd} 107.550n 0 109.950n 0 110.050n {vdd} 112.450n {vdd} 112.550n 0 114.950n 0
+ 115.050n {vdd} 117.450n {vdd} 117.550n 0 3119.950n 0 3120.050n {vdd} 3122.450n {vdd} 3122.550n 0
+ 3124.950n 0 3125.050n {vdd} 3127.450n {vdd} 3127.550n 0 3129.950n 0 3130.050n {vdd} 3132.450n
+ {vdd} 3132.550n 0 3134.950n 0 3135.050n {vdd} 3137.450n {vdd} 3137.550n 0 3139.950n 0 3140.050n
+ {vdd} 3142.450n {vdd} 3142.550n 0 3144.950n 0 3145.050n {vdd} 3147.450n {vdd} 3147.550n 0
+ 3149.950n 0 3150.050n {vdd} 3152.450n {vdd} 3152.550n 0 3154.950n 0 3155.050n {vdd} 3157.450n
+ {vdd} 3157.550n 0 3159.950n 0 3160.050n {vdd} 3162.450n {vdd} 3162.550n 0 3164.950n 0 3165.050n
+ {vdd} 3167.450n {vdd} 3167.550n 0 3169.950n 0 3170.050n {vdd} 3172.450n {vdd} 3172.550n 0
+ 3174.950n 0 3175.050n {vdd} 3177.450n {vdd} 3177.550n 0 3179.950n 0 3180.050n {vdd} 3182.450n
+ {vdd} 3182.550n 0 3184.950n 0 3185.050n {vdd} 3187.450n {vdd} 3187.550n 0 3189.950n 0 3190.050n
+ {vdd} 3192.450n {vdd} 3192.550n 0 3194.950n 0 3195.050n {vdd} 3197.450n {vdd} 3197.550n 0
+ 3199.950n 0 3200.050n {vdd} 3202.450n {vdd} 3202.550n 0 3204.950n 0 3205.050n {vdd} 3207.450n
+ {vdd} 3207.550n 0 3209.950n 0 3210.050n {vdd} 3212.450n {vdd} 3212.550n 0 3214.950n 0 3215.050n
+ {vdd} 3217.450n {vdd} 3217.550n 0 3219.950n 0 3220.050n {vdd} 3222.450n {vdd} 3222.550n 0
+ 3224.950n 0 3225.050n {vdd} 3227.450n {vdd} 3227.550n 0 3229.950n 0 3230.050n {vdd} 3232.450n
+ {vdd} 3232.550n 0 3234.950n 0 3235.050n {vdd} 3237.450n {vdd} 3237.550n 0 3239.950n 0 3240.050n
+ {vdd} 3242.450n {vdd} 3242.550n 0 3244.950n 0 3245.050n {vdd} 3247.450n {vdd} 3247.550n 0
+ 3249.950n 0 3250.050n {vdd} 3252.450n {vdd} 3252.550n 0 3254.950n 0 3255.050n {vdd} 3257.450n
+ {vdd} 3257.550n 0 3259.950n 0 3260.050n {vdd} 3262.450n {vdd} 3262.550n 0 3264.950n 0 3265.050n
+ {vdd} 3267.450n {vdd} 3267.550n 0 3269.950n 0 3270.050n {vdd} 3272.450n {vdd} 3272.550n 0
+ 3274.950n 0 3275.050n {vdd} 3277.450n {vdd} 3277.550n 0 3279.950n 0 3280.050n {vdd} 3282.450n
+ {vdd} 3282.550n 0 3284.950n 0 3285.050n {vdd} 3287.450n {vdd} 3287.550n 0 3289.950n 0 3290.050n
+ {vdd} 3292.450n {vdd} 3292.550n 0 3294.950n 0 3295.050n {vdd} 3297.450n {vdd} 3297.550n 0
+ 3299.950n 0 3300.050n {vdd} 3302.450n {vdd} 3302.550n 0 3304.950n 0 3305.050n {vdd} 3307.450n
+ {vdd} 3307.550n 0 6309.950n 0 6310.050n {vdd} 6312.450n {vdd} 6312.550n 0 6314.950n 0 6315.050n
+ {vdd} 6317.450n {vdd} 6317.550n 0 6319.950n 0 6320.050n {vdd} 6322.450n {vdd} 6322.550n 0
+ 6324.950n 0 6325.050n {vdd} 6327.450n {vdd} 6327.550n 0 6329.950n 0 6330.050n {vdd} 6332.450n
+ {vdd} 6332.550n 0 6334.950n 0 6335.050n {vdd} 6337.450n {vdd} 6337.550n 0 6339.950n 0 6340.050n
+ {vdd} 6342.450n {vdd} 6342.550n 0 6344.950n 0 6345.050n {vdd} 6347.450n {vdd} 6347.550n 0
+ 6349.950n 0 6350.050n {vdd} 6352.450n {vdd} 6352.550n 0 6354.950n 0 6355.050n {vdd} 6357.450n
+ {vdd} 6357.550n 0 6359.950n 0 6360.050n {vdd} 6362.450n {vdd} 6362.550n 0 6364.950n 0 6365.050n
+ {vdd} 6367.450n {vdd} 6367.550n 0 6369.950n 0 6370.050n {vdd} 6372.450n {vdd} 6372.550n 0
+ 6374.950n 0 6375.050n {vdd} 6377.450n {vdd} 6377.550n 0 6379.950n 0 6380.050n {vdd} 6382.450n
+ {vdd} 6382.550n 0 6384.950n 0 6385.050n {vdd} 6387.450n {vdd} 6387.550n 0 6389.950n 0 6390.050n
+ {vdd} 6392.450n {vdd} 6392.550n 0 6394.950n 0 6395.050n {vdd} 6397.450n {vdd} 6397.550n 0
+ 6399.950n 0 6400.050n {vdd} 6402.450n {vdd} 6402.550n 0 6404.950n 0 6405.050n {vdd} 6407.450n
+ {vdd} 6407.550n 0 6409.950n 0 6410.050n {vdd} 6412.450n {vdd} 6412.550n 0 6414.950n 0 6415.050n
+ {vdd} 6417.450n {vdd} 6417.550n 0 6419.950n 0 6420.050n {vdd} 6422.450n {vdd} 6422.550n 0
+ 6424.950n 0 6425.050n {vdd} 6427.450n {vdd} 6427.550n 0 6429.950n 0 6430.050n {vdd} 6432.450n
+ {vdd} 6432.550n 0 6434.950n 0 6435.050n {vdd} 6437.450n {vdd} 6437.550n 0 6439.950n 0 6440.050n
+ {vdd} 6442.450n {vdd} 6442.550n 0 6444.950n 0 6445.050n {vdd} 6447.450n {vdd} 6447.550n 0
+ 6449.950n 0 6450.050n {vdd} 6452.450n {vdd} 6452.550n 0 6454.950n 0 6455.050n {vdd} 6457.450n
+ {vdd} 6457.550n 0 6459.950n 0 6460.050n {vdd} 6462.450n {vdd} 6462.550n 0 6464.950n 0 6465.050n
+ {vdd} 6467.450n {vdd} 6467.550n 0 6469.950n 0 6470.050n {vdd} 6472.450n {vdd} 6472.550n 0
+ 6474.950n 0 6475.050n {vdd} 6477.450n {vdd} 6477.550n 0 6479.950n 0 6480.050n {vdd} 6482.450n
+ {vdd} 6482.550n 0 6484.950n 0 6485.050n {vdd} 6487.450n {vdd} 6487.550n 0 6489.950n 0 6490.050n
+ {vdd} 6492.450n {vdd} 6492.550n 0 6494.950n 0 6495.050n {vdd} 6497.450n {vdd} 6497.550n 0
+ 9499.950n 0 9500.050n {vdd} 9502.450n {vdd} 9502.550n 0 9504.950n 0 9505.050n {vdd} 9507.450n
+ {vdd} 9507.550n 0 9509.950n 0 9510.050n {vdd} 9512.450n {vdd} 9512.550n 0)
Rclk clk_src clk_pin 200
Xclkrx clk_pin clk_a vddl 0 bench_buffer_small

* control inputs behind 1 kOhm, as a datapath register drives them
Vrst_n rst_n_src 0 pwl(0 {vdd*0} 10.300n {vdd*0} 10.400n {vdd*1})
Rrst_n rst_n_src rst_n_a 1k
XCrst_n rst_n_a 0 cparasitic c=5f
Vmen men_src 0 pwl(0 {vdd*1} 100.300n {vdd*1} 100.400n {vdd*0} 3120.300n {vdd*0} 3120.400n {vdd*1}
+ 3290.300n {vdd*1} 3290.400n {vdd*0} 6310.300n {vdd*0} 6310.400n {vdd*1} 6480.300n {vdd*1}
+ 6480.400n {vdd*0} 9500.300n {vdd*0} 9500.400n {vdd*1})
Rmen men_src men_a 1k
XCmen men_a 0 cparasitic c=5f
Vwe we_src 0 pwl(0 {vdd*0} 15.300n {vdd*0} 15.400n {vdd*1} 95.300n {vdd*1} 95.400n {vdd*0} 3205.300n
+ {vdd*0} 3205.400n {vdd*1} 3285.300n {vdd*1} 3285.400n {vdd*0} 6395.300n {vdd*0} 6395.400n {vdd*1}
+ 6475.300n {vdd*1} 6475.400n {vdd*0})
Rwe we_src we_a 1k
XCwe we_a 0 cparasitic c=5f
Vre re_src 0 pwl(0 {vdd*0} 95.300n {vdd*0} 95.400n {vdd*1} 100.300n {vdd*1} 100.400n {vdd*0}
+ 3125.300n {vdd*0} 3125.400n {vdd*1} 3205.300n {vdd*1} 3205.400n {vdd*0} 3285.300n {vdd*0}
+ 3285.400n {vdd*1} 3290.300n {vdd*1} 3290.400n {vdd*0} 6315.300n {vdd*0} 6315.400n {vdd*1}
+ 6395.300n {vdd*1} 6395.400n {vdd*0} 6475.300n {vdd*0} 6475.400n {vdd*1} 6480.300n {vdd*1}
+ 6480.400n {vdd*0})
Rre re_src re_a 1k
XCre re_a 0 cparasitic c=5f
Va3 a3_src 0 pwl(0 {vdd*0} 55.300n {vdd*0} 55.400n {vdd*1} 95.300n {vdd*1} 95.400n {vdd*0} 3165.300n
+ {vdd*0} 3165.400n {vdd*1} 3205.300n {vdd*1} 3205.400n {vdd*0} 3245.300n {vdd*0} 3245.400n {vdd*1}
+ 3285.300n {vdd*1} 3285.400n {vdd*0} 6355.300n {vdd*0} 6355.400n {vdd*1} 6395.300n {vdd*1}
+ 6395.400n {vdd*0} 6435.300n {vdd*0} 6435.400n {vdd*1} 6475.300n {vdd*1} 6475.400n {vdd*0})
Ra3 a3_src a3_a 1k
XCa3 a3_a 0 cparasitic c=5f
Va2 a2_src 0 pwl(0 {vdd*0} 35.300n {vdd*0} 35.400n {vdd*1} 55.300n {vdd*1} 55.400n {vdd*0} 75.300n
+ {vdd*0} 75.400n {vdd*1} 95.300n {vdd*1} 95.400n {vdd*0} 3145.300n {vdd*0} 3145.400n {vdd*1}
+ 3165.300n {vdd*1} 3165.400n {vdd*0} 3185.300n {vdd*0} 3185.400n {vdd*1} 3205.300n {vdd*1}
+ 3205.400n {vdd*0} 3225.300n {vdd*0} 3225.400n {vdd*1} 3245.300n {vdd*1} 3245.400n {vdd*0}
+ 3265.300n {vdd*0} 3265.400n {vdd*1} 3285.300n {vdd*1} 3285.400n {vdd*0} 6335.300n {vdd*0}
+ 6335.400n {vdd*1} 6355.300n {vdd*1} 6355.400n {vdd*0} 6375.300n {vdd*0} 6375.400n {vdd*1}
+ 6395.300n {vdd*1} 6395.400n {vdd*0} 6415.300n {vdd*0} 6415.400n {vdd*1} 6435.300n {vdd*1}
+ 6435.400n {vdd*0} 6455.300n {vdd*0} 6455.400n {vdd*1} 6475.300n {vdd*1} 6475.400n {vdd*0})
Ra2 a2_src a2_a 1k
XCa2 a2_a 0 cparasitic c=5f
Va1 a1_src 0 pwl(0 {vdd*0} 25.300n {vdd*0} 25.400n {vdd*1} 35.300n {vdd*1} 35.400n {vdd*0} 45.300n
+ {vdd*0} 45.400n {vdd*1} 55.300n {vdd*1} 55.400n {vdd*0} 65.300n {vdd*0} 65.400n {vdd*1} 75.300n
+ {vdd*1} 75.400n {vdd*0} 85.300n {vdd*0} 85.400n {vdd*1} 95.300n {vdd*1} 95.400n {vdd*0} 3135.300n
+ {vdd*0} 3135.400n {vdd*1} 3145.300n {vdd*1} 3145.400n {vdd*0} 3155.300n {vdd*0} 3155.400n {vdd*1}
+ 3165.300n {vdd*1} 3165.400n {vdd*0} 3175.300n {vdd*0} 3175.400n {vdd*1} 3185.300n {vdd*1}
+ 3185.400n {vdd*0} 3195.300n {vdd*0} 3195.400n {vdd*1} 3205.300n {vdd*1} 3205.400n {vdd*0}
+ 3215.300n {vdd*0} 3215.400n {vdd*1} 3225.300n {vdd*1} 3225.400n {vdd*0} 3235.300n {vdd*0}
+ 3235.400n {vdd*1} 3245.300n {vdd*1} 3245.400n {vdd*0} 3255.300n {vdd*0} 3255.400n {vdd*1}
+ 3265.300n {vdd*1} 3265.400n {vdd*0} 3275.300n {vdd*0} 3275.400n {vdd*1} 3285.300n {vdd*1}
+ 3285.400n {vdd*0} 6325.300n {vdd*0} 6325.400n {vdd*1} 6335.300n {vdd*1} 6335.400n {vdd*0}
+ 6345.300n {vdd*0} 6345.400n {vdd*1} 6355.300n {vdd*1} 6355.400n {vdd*0} 6365.300n {vdd*0}
+ 6365.400n {vdd*1} 6375.300n {vdd*1} 6375.400n {vdd*0} 6385.300n {vdd*0} 6385.400n {vdd*1}
+ 6395.300n {vdd*1} 6395.400n {vdd*0} 6405.300n {vdd*0} 6405.400n {vdd*1} 6415.300n {vdd*1}
+ 6415.400n {vdd*0} 6425.300n {vdd*0} 6425.400n {vdd*1} 6435.300n {vdd*1} 6435.400n {vdd*0}
+ 6445.300n {vdd*0} 6445.400n {vdd*1} 6455.300n {vdd*1} 6455.400n {vdd*0} 6465.300n {vdd*0}
+ 6465.400n {vdd*1} 6475.300n {vdd*1} 6475.400n {vdd*0})
Ra1 a1_src a1_a 1k
XCa1 a1_a 0 cparasitic c=5f
Va0 a0_src 0 pwl(0 {vdd*0} 20.300n {vdd*0} 20.400n {vdd*1} 25.300n {vdd*1} 25.400n {vdd*0} 30.300n
+ {vdd*0} 30.400n {vdd*1} 35.300n {vdd*1} 35.400n {vdd*0} 40.300n {vdd*0} 40.400n {vdd*1} 45.300n
+ {vdd*1} 45.400n {vdd*0} 50.300n {vdd*0} 50.400n {vdd*1} 55.300n {vdd*1} 55.400n {vdd*0} 60.300n
+ {vdd*0} 60.400n {vdd*1} 65.300n {vdd*1} 65.400n {vdd*0} 70.300n {vdd*0} 70.400n {vdd*1} 75.300n
+ {vdd*1} 75.400n {vdd*0} 80.300n {vdd*0} 80.400n {vdd*1} 85.300n {vdd*1} 85.400n {vdd*0} 90.300n
+ {vdd*0} 90.400n {vdd*1} 95.300n {vdd*1} 95.400n {vdd*0} 3130.300n {vdd*0} 3130.400n {vdd*1}
+ 3135.300n {vdd*1} 3135.400n {vdd*0} 3140.300n {vdd*0} 3140.400n {vdd*1} 3145.300n {vdd*1}
+ 3145.400n {vdd*0} 3150.300n {vdd*0} 3150.400n {vdd*1} 3155.300n {vdd*1} 3155.400n {vdd*0}
+ 3160.300n {vdd*0} 3160.400n {vdd*1} 3165.300n {vdd*1} 3165.400n {vdd*0} 3170.300n {vdd*0}
+ 3170.400n {vdd*1} 3175.300n {vdd*1} 3175.400n {vdd*0} 3180.300n {vdd*0} 3180.400n {vdd*1}
+ 3185.300n {vdd*1} 3185.400n {vdd*0} 3190.300n {vdd*0} 3190.400n {vdd*1} 3195.300n {vdd*1}
+ 3195.400n {vdd*0} 3200.300n {vdd*0} 3200.400n {vdd*1} 3205.300n {vdd*1} 3205.400n {vdd*0}
+ 3210.300n {vdd*0} 3210.400n {vdd*1} 3215.300n {vdd*1} 3215.400n {vdd*0} 3220.300n {vdd*0}
+ 3220.400n {vdd*1} 3225.300n {vdd*1} 3225.400n {vdd*0} 3230.300n {vdd*0} 3230.400n {vdd*1}
+ 3235.300n {vdd*1} 3235.400n {vdd*0} 3240.300n {vdd*0} 3240.400n {vdd*1} 3245.300n {vdd*1}
+ 3245.400n {vdd*0} 3250.300n {vdd*0} 3250.400n {vdd*1} 3255.300n {vdd*1} 3255.400n {vdd*0}
+ 3260.300n {vdd*0} 3260.400n {vdd*1} 3265.300n {vdd*1} 3265.400n {vdd*0} 3270.300n {vdd*0}
+ 3270.400n {vdd*1} 3275.300n {vdd*1} 3275.400n {vdd*0} 3280.300n {vdd*0} 3280.400n {vdd*1}
+ 3285.300n {vdd*1} 3285.400n {vdd*0} 6320.300n {vdd*0} 6320.400n {vdd*1} 6325.300n {vdd*1}
+ 6325.400n {vdd*0} 6330.300n {vdd*0} 6330.400n {vdd*1} 6335.300n {vdd*1} 6335.400n {vdd*0}
+ 6340.300n {vdd*0} 6340.400n {vdd*1} 6345.300n {vdd*1} 6345.400n {vdd*0} 6350.300n {vdd*0}
+ 6350.400n {vdd*1} 6355.300n {vdd*1} 6355.400n {vdd*0} 6360.300n {vdd*0} 6360.400n {vdd*1}
+ 6365.300n {vdd*1} 6365.400n {vdd*0} 6370.300n {vdd*0} 6370.400n {vdd*1} 6375.300n {vdd*1}
+ 6375.400n {vdd*0} 6380.300n {vdd*0} 6380.400n {vdd*1} 6385.300n {vdd*1} 6385.400n {vdd*0}
+ 6390.300n {vdd*0} 6390.400n {vdd*1} 6395.300n {vdd*1} 6395.400n {vdd*0} 6400.300n {vdd*0}
+ 6400.400n {vdd*1} 6405.300n {vdd*1} 6405.400n {vdd*0} 6410.300n {vdd*0} 6410.400n {vdd*1}
+ 6415.300n {vdd*1} 6415.400n {vdd*0} 6420.300n {vdd*0} 6420.400n {vdd*1} 6425.300n {vdd*1}
+ 6425.400n {vdd*0} 6430.300n {vdd*0} 6430.400n {vdd*1} 6435.300n {vdd*1} 6435.400n {vdd*0}
+ 6440.300n {vdd*0} 6440.400n {vdd*1} 6445.300n {vdd*1} 6445.400n {vdd*0} 6450.300n {vdd*0}
+ 6450.400n {vdd*1} 6455.300n {vdd*1} 6455.400n {vdd*0} 6460.300n {vdd*0} 6460.400n {vdd*1}
+ 6465.300n {vdd*1} 6465.400n {vdd*0} 6470.300n {vdd*0} 6470.400n {vdd*1} 6475.300n {vdd*1}
+ 6475.400n {vdd*0})
Ra0 a0_src a0_a 1k
XCa0 a0_a 0 cparasitic c=5f
Vd15 d15_src 0 pwl(0 {vdd*0} 95.300n {vdd*0} 95.400n {vdd*1} 100.300n {vdd*1} 100.400n {vdd*0}
+ 3125.300n {vdd*0} 3125.400n {vdd*1} 3285.300n {vdd*1} 3285.400n {vdd*0} 6400.300n {vdd*0}
+ 6400.400n {vdd*1} 6405.300n {vdd*1} 6405.400n {vdd*0} 6410.300n {vdd*0} 6410.400n {vdd*1}
+ 6415.300n {vdd*1} 6415.400n {vdd*0} 6420.300n {vdd*0} 6420.400n {vdd*1} 6425.300n {vdd*1}
+ 6425.400n {vdd*0} 6430.300n {vdd*0} 6430.400n {vdd*1} 6435.300n {vdd*1} 6435.400n {vdd*0}
+ 6440.300n {vdd*0} 6440.400n {vdd*1} 6445.300n {vdd*1} 6445.400n {vdd*0} 6450.300n {vdd*0}
+ 6450.400n {vdd*1} 6455.300n {vdd*1} 6455.400n {vdd*0} 6460.300n {vdd*0} 6460.400n {vdd*1}
+ 6465.300n {vdd*1} 6465.400n {vdd*0} 6470.300n {vdd*0} 6470.400n {vdd*1} 6480.300n {vdd*1}
+ 6480.400n {vdd*0})
Rd15 d15_src d15_a 1k
XCd15 d15_a 0 cparasitic c=5f
Vd14 d14_src 0 pwl(0 {vdd*0} 95.300n {vdd*0} 95.400n {vdd*1} 100.300n {vdd*1} 100.400n {vdd*0}
+ 3125.300n {vdd*0} 3125.400n {vdd*1} 3285.300n {vdd*1} 3285.400n {vdd*0} 6395.300n {vdd*0}
+ 6395.400n {vdd*1} 6400.300n {vdd*1} 6400.400n {vdd*0} 6405.300n {vdd*0} 6405.400n {vdd*1}
+ 6410.300n {vdd*1} 6410.400n {vdd*0} 6415.300n {vdd*0} 6415.400n {vdd*1} 6420.300n {vdd*1}
+ 6420.400n {vdd*0} 6425.300n {vdd*0} 6425.400n {vdd*1} 6430.300n {vdd*1} 6430.400n {vdd*0}
+ 6435.300n {vdd*0} 6435.400n {vdd*1} 6440.300n {vdd*1} 6440.400n {vdd*0} 6445.300n {vdd*0}
+ 6445.400n {vdd*1} 6450.300n {vdd*1} 6450.400n {vdd*0} 6455.300n {vdd*0} 6455.400n {vdd*1}
+ 6460.300n {vdd*1} 6460.400n {vdd*0} 6465.300n {vdd*0} 6465.400n {vdd*1} 6470.300n {vdd*1}
+ 6470.400n {vdd*0})
Rd14 d14_src d14_a 1k
XCd14 d14_a 0 cparasitic c=5f
Vd13 d13_src 0 pwl(0 {vdd*0} 95.300n {vdd*0} 95.400n {vdd*1} 100.300n {vdd*1} 100.400n {vdd*0}
+ 3125.300n {vdd*0} 3125.400n {vdd*1} 3285.300n {vdd*1} 3285.400n {vdd*0} 6400.300n {vdd*0}
+ 6400.400n {vdd*1} 6405.300n {vdd*1} 6405.400n {vdd*0} 6410.300n {vdd*0} 6410.400n {vdd*1}
+ 6415.300n {vdd*1} 6415.400n {vdd*0} 6420.300n {vdd*0} 6420.400n {vdd*1} 6425.300n {vdd*1}
+ 6425.400n {vdd*0} 6430.300n {vdd*0} 6430.400n {vdd*1} 6435.300n {vdd*1} 6435.400n {vdd*0}
+ 6440.300n {vdd*0} 6440.400n {vdd*1} 6445.300n {vdd*1} 6445.400n {vdd*0} 6450.300n {vdd*0}
+ 6450.400n {vdd*1} 6455.300n {vdd*1} 6455.400n {vdd*0} 6460.300n {vdd*0} 6460.400n {vdd*1}
+ 6465.300n {vdd*1} 6465.400n {vdd*0} 6470.300n {vdd*0} 6470.400n {vdd*1} 6480.300n {vdd*1}
+ 6480.400n {vdd*0})
Rd13 d13_src d13_a 1k
XCd13 d13_a 0 cparasitic c=5f
Vd12 d12_src 0 pwl(0 {vdd*0} 95.300n {vdd*0} 95.400n {vdd*1} 100.300n {vdd*1} 100.400n {vdd*0}
+ 3125.300n {vdd*0} 3125.400n {vdd*1} 3285.300n {vdd*1} 3285.400n {vdd*0} 6395.300n {vdd*0}
+ 6395.400n {vdd*1} 6400.300n {vdd*1} 6400.400n {vdd*0} 6405.300n {vdd*0} 6405.400n {vdd*1}
+ 6410.300n {vdd*1} 6410.400n {vdd*0} 6415.300n {vdd*0} 6415.400n {vdd*1} 6420.300n {vdd*1}
+ 6420.400n {vdd*0} 6425.300n {vdd*0} 6425.400n {vdd*1} 6430.300n {vdd*1} 6430.400n {vdd*0}
+ 6435.300n {vdd*0} 6435.400n {vdd*1} 6440.300n {vdd*1} 6440.400n {vdd*0} 6445.300n {vdd*0}
+ 6445.400n {vdd*1} 6450.300n {vdd*1} 6450.400n {vdd*0} 6455.300n {vdd*0} 6455.400n {vdd*1}
+ 6460.300n {vdd*1} 6460.400n {vdd*0} 6465.300n {vdd*0} 6465.400n {vdd*1} 6470.300n {vdd*1}
+ 6470.400n {vdd*0})
Rd12 d12_src d12_a 1k
XCd12 d12_a 0 cparasitic c=5f
Vd11 d11_src 0 pwl(0 {vdd*0} 95.300n {vdd*0} 95.400n {vdd*1} 100.300n {vdd*1} 100.400n {vdd*0}
+ 3125.300n {vdd*0} 3125.400n {vdd*1} 3285.300n {vdd*1} 3285.400n {vdd*0} 6400.300n {vdd*0}
+ 6400.400n {vdd*1} 6405.300n {vdd*1} 6405.400n {vdd*0} 6410.300n {vdd*0} 6410.400n {vdd*1}
+ 6415.300n {vdd*1} 6415.400n {vdd*0} 6420.300n {vdd*0} 6420.400n {vdd*1} 6425.300n {vdd*1}
+ 6425.400n {vdd*0} 6430.300n {vdd*0} 6430.400n {vdd*1} 6435.300n {vdd*1} 6435.400n {vdd*0}
+ 6440.300n {vdd*0} 6440.400n {vdd*1} 6445.300n {vdd*1} 6445.400n {vdd*0} 6450.300n {vdd*0}
+ 6450.400n {vdd*1} 6455.300n {vdd*1} 6455.400n {vdd*0} 6460.300n {vdd*0} 6460.400n {vdd*1}
+ 6465.300n {vdd*1} 6465.400n {vdd*0} 6470.300n {vdd*0} 6470.400n {vdd*1} 6480.300n {vdd*1}
+ 6480.400n {vdd*0})
Rd11 d11_src d11_a 1k
XCd11 d11_a 0 cparasitic c=5f
Vd10 d10_src 0 pwl(0 {vdd*0} 95.300n {vdd*0} 95.400n {vdd*1} 100.300n {vdd*1} 100.400n {vdd*0}
+ 3125.300n {vdd*0} 3125.400n {vdd*1} 3285.300n {vdd*1} 3285.400n {vdd*0} 6395.300n {vdd*0}
+ 6395.400n {vdd*1} 6400.300n {vdd*1} 6400.400n {vdd*0} 6405.300n {vdd*0} 6405.400n {vdd*1}
+ 6410.300n {vdd*1} 6410.400n {vdd*0} 6415.300n {vdd*0} 6415.400n {vdd*1} 6420.300n {vdd*1}
+ 6420.400n {vdd*0} 6425.300n {vdd*0} 6425.400n {vdd*1} 6430.300n {vdd*1} 6430.400n {vdd*0}
+ 6435.300n {vdd*0} 6435.400n {vdd*1} 6440.300n {vdd*1} 6440.400n {vdd*0} 6445.300n {vdd*0}
+ 6445.400n {vdd*1} 6450.300n {vdd*1} 6450.400n {vdd*0} 6455.300n {vdd*0} 6455.400n {vdd*1}
+ 6460.300n {vdd*1} 6460.400n {vdd*0} 6465.300n {vdd*0} 6465.400n {vdd*1} 6470.300n {vdd*1}
+ 6470.400n {vdd*0})
Rd10 d10_src d10_a 1k
XCd10 d10_a 0 cparasitic c=5f
Vd9 d9_src 0 pwl(0 {vdd*0} 95.300n {vdd*0} 95.400n {vdd*1} 100.300n {vdd*1} 100.400n {vdd*0}
+ 3125.300n {vdd*0} 3125.400n {vdd*1} 3285.300n {vdd*1} 3285.400n {vdd*0} 6400.300n {vdd*0}
+ 6400.400n {vdd*1} 6405.300n {vdd*1} 6405.400n {vdd*0} 6410.300n {vdd*0} 6410.400n {vdd*1}
+ 6415.300n {vdd*1} 6415.400n {vdd*0} 6420.300n {vdd*0} 6420.400n {vdd*1} 6425.300n {vdd*1}
+ 6425.400n {vdd*0} 6430.300n {vdd*0} 6430.400n {vdd*1} 6435.300n {vdd*1} 6435.400n {vdd*0}
+ 6440.300n {vdd*0} 6440.400n {vdd*1} 6445.300n {vdd*1} 6445.400n {vdd*0} 6450.300n {vdd*0}
+ 6450.400n {vdd*1} 6455.300n {vdd*1} 6455.400n {vdd*0} 6460.300n {vdd*0} 6460.400n {vdd*1}
+ 6465.300n {vdd*1} 6465.400n {vdd*0} 6470.300n {vdd*0} 6470.400n {vdd*1} 6480.300n {vdd*1}
+ 6480.400n {vdd*0})
Rd9 d9_src d9_a 1k
XCd9 d9_a 0 cparasitic c=5f
Vd8 d8_src 0 pwl(0 {vdd*0} 95.300n {vdd*0} 95.400n {vdd*1} 100.300n {vdd*1} 100.400n {vdd*0}
+ 3125.300n {vdd*0} 3125.400n {vdd*1} 3285.300n {vdd*1} 3285.400n {vdd*0} 6395.300n {vdd*0}
+ 6395.400n {vdd*1} 6400.300n {vdd*1} 6400.400n {vdd*0} 6405.300n {vdd*0} 6405.400n {vdd*1}
+ 6410.300n {vdd*1} 6410.400n {vdd*0} 6415.300n {vdd*0} 6415.400n {vdd*1} 6420.300n {vdd*1}
+ 6420.400n {vdd*0} 6425.300n {vdd*0} 6425.400n {vdd*1} 6430.300n {vdd*1} 6430.400n {vdd*0}
+ 6435.300n {vdd*0} 6435.400n {vdd*1} 6440.300n {vdd*1} 6440.400n {vdd*0} 6445.300n {vdd*0}
+ 6445.400n {vdd*1} 6450.300n {vdd*1} 6450.400n {vdd*0} 6455.300n {vdd*0} 6455.400n {vdd*1}
+ 6460.300n {vdd*1} 6460.400n {vdd*0} 6465.300n {vdd*0} 6465.400n {vdd*1} 6470.300n {vdd*1}
+ 6470.400n {vdd*0})
Rd8 d8_src d8_a 1k
XCd8 d8_a 0 cparasitic c=5f
Vd7 d7_src 0 pwl(0 {vdd*0} 95.300n {vdd*0} 95.400n {vdd*1} 100.300n {vdd*1} 100.400n {vdd*0}
+ 3125.300n {vdd*0} 3125.400n {vdd*1} 3285.300n {vdd*1} 3285.400n {vdd*0} 6400.300n {vdd*0}
+ 6400.400n {vdd*1} 6405.300n {vdd*1} 6405.400n {vdd*0} 6410.300n {vdd*0} 6410.400n {vdd*1}
+ 6415.300n {vdd*1} 6415.400n {vdd*0} 6420.300n {vdd*0} 6420.400n {vdd*1} 6425.300n {vdd*1}
+ 6425.400n {vdd*0} 6430.300n {vdd*0} 6430.400n {vdd*1} 6435.300n {vdd*1} 6435.400n {vdd*0}
+ 6440.300n {vdd*0} 6440.400n {vdd*1} 6445.300n {vdd*1} 6445.400n {vdd*0} 6450.300n {vdd*0}
+ 6450.400n {vdd*1} 6455.300n {vdd*1} 6455.400n {vdd*0} 6460.300n {vdd*0} 6460.400n {vdd*1}
+ 6465.300n {vdd*1} 6465.400n {vdd*0} 6470.300n {vdd*0} 6470.400n {vdd*1} 6480.300n {vdd*1}
+ 6480.400n {vdd*0})
Rd7 d7_src d7_a 1k
XCd7 d7_a 0 cparasitic c=5f
Vd6 d6_src 0 pwl(0 {vdd*0} 95.300n {vdd*0} 95.400n {vdd*1} 100.300n {vdd*1} 100.400n {vdd*0}
+ 3125.300n {vdd*0} 3125.400n {vdd*1} 3285.300n {vdd*1} 3285.400n {vdd*0} 6395.300n {vdd*0}
+ 6395.400n {vdd*1} 6400.300n {vdd*1} 6400.400n {vdd*0} 6405.300n {vdd*0} 6405.400n {vdd*1}
+ 6410.300n {vdd*1} 6410.400n {vdd*0} 6415.300n {vdd*0} 6415.400n {vdd*1} 6420.300n {vdd*1}
+ 6420.400n {vdd*0} 6425.300n {vdd*0} 6425.400n {vdd*1} 6430.300n {vdd*1} 6430.400n {vdd*0}
+ 6435.300n {vdd*0} 6435.400n {vdd*1} 6440.300n {vdd*1} 6440.400n {vdd*0} 6445.300n {vdd*0}
+ 6445.400n {vdd*1} 6450.300n {vdd*1} 6450.400n {vdd*0} 6455.300n {vdd*0} 6455.400n {vdd*1}
+ 6460.300n {vdd*1} 6460.400n {vdd*0} 6465.300n {vdd*0} 6465.400n {vdd*1} 6470.300n {vdd*1}
+ 6470.400n {vdd*0})
Rd6 d6_src d6_a 1k
XCd6 d6_a 0 cparasitic c=5f
Vd5 d5_src 0 pwl(0 {vdd*0} 95.300n {vdd*0} 95.400n {vdd*1} 100.300n {vdd*1} 100.400n {vdd*0}
+ 3125.300n {vdd*0} 3125.400n {vdd*1} 3285.300n {vdd*1} 3285.400n {vdd*0} 6400.300n {vdd*0}
+ 6400.400n {vdd*1} 6405.300n {vdd*1} 6405.400n {vdd*0} 6410.300n {vdd*0} 6410.400n {vdd*1}
+ 6415.300n {vdd*1} 6415.400n {vdd*0} 6420.300n {vdd*0} 6420.400n {vdd*1} 6425.300n {vdd*1}
+ 6425.400n {vdd*0} 6430.300n {vdd*0} 6430.400n {vdd*1} 6435.300n {vdd*1} 6435.400n {vdd*0}
+ 6440.300n {vdd*0} 6440.400n {vdd*1} 6445.300n {vdd*1} 6445.400n {vdd*0} 6450.300n {vdd*0}
+ 6450.400n {vdd*1} 6455.300n {vdd*1} 6455.400n {vdd*0} 6460.300n {vdd*0} 6460.400n {vdd*1}
+ 6465.300n {vdd*1} 6465.400n {vdd*0} 6470.300n {vdd*0} 6470.400n {vdd*1} 6480.300n {vdd*1}
+ 6480.400n {vdd*0})
Rd5 d5_src d5_a 1k
XCd5 d5_a 0 cparasitic c=5f
Vd4 d4_src 0 pwl(0 {vdd*0} 95.300n {vdd*0} 95.400n {vdd*1} 100.300n {vdd*1} 100.400n {vdd*0}
+ 3125.300n {vdd*0} 3125.400n {vdd*1} 3285.300n {vdd*1} 3285.400n {vdd*0} 6395.300n {vdd*0}
+ 6395.400n {vdd*1} 6400.300n {vdd*1} 6400.400n {vdd*0} 6405.300n {vdd*0} 6405.400n {vdd*1}
+ 6410.300n {vdd*1} 6410.400n {vdd*0} 6415.300n {vdd*0} 6415.400n {vdd*1} 6420.300n {vdd*1}
+ 6420.400n {vdd*0} 6425.300n {vdd*0} 6425.400n {vdd*1} 6430.300n {vdd*1} 6430.400n {vdd*0}
+ 6435.300n {vdd*0} 6435.400n {vdd*1} 6440.300n {vdd*1} 6440.400n {vdd*0} 6445.300n {vdd*0}
+ 6445.400n {vdd*1} 6450.300n {vdd*1} 6450.400n {vdd*0} 6455.300n {vdd*0} 6455.400n {vdd*1}
+ 6460.300n {vdd*1} 6460.400n {vdd*0} 6465.300n {vdd*0} 6465.400n {vdd*1} 6470.300n {vdd*1}
+ 6470.400n {vdd*0})
Rd4 d4_src d4_a 1k
XCd4 d4_a 0 cparasitic c=5f
Vd3 d3_src 0 pwl(0 {vdd*0} 95.300n {vdd*0} 95.400n {vdd*1} 100.300n {vdd*1} 100.400n {vdd*0}
+ 3125.300n {vdd*0} 3125.400n {vdd*1} 3285.300n {vdd*1} 3285.400n {vdd*0} 6400.300n {vdd*0}
+ 6400.400n {vdd*1} 6405.300n {vdd*1} 6405.400n {vdd*0} 6410.300n {vdd*0} 6410.400n {vdd*1}
+ 6415.300n {vdd*1} 6415.400n {vdd*0} 6420.300n {vdd*0} 6420.400n {vdd*1} 6425.300n {vdd*1}
+ 6425.400n {vdd*0} 6430.300n {vdd*0} 6430.400n {vdd*1} 6435.300n {vdd*1} 6435.400n {vdd*0}
+ 6440.300n {vdd*0} 6440.400n {vdd*1} 6445.300n {vdd*1} 6445.400n {vdd*0} 6450.300n {vdd*0}
+ 6450.400n {vdd*1} 6455.300n {vdd*1} 6455.400n {vdd*0} 6460.300n {vdd*0} 6460.400n {vdd*1}
+ 6465.300n {vdd*1} 6465.400n {vdd*0} 6470.300n {vdd*0} 6470.400n {vdd*1} 6480.300n {vdd*1}
+ 6480.400n {vdd*0})
Rd3 d3_src d3_a 1k
XCd3 d3_a 0 cparasitic c=5f
Vd2 d2_src 0 pwl(0 {vdd*0} 95.300n {vdd*0} 95.400n {vdd*1} 100.300n {vdd*1} 100.400n {vdd*0}
+ 3125.300n {vdd*0} 3125.400n {vdd*1} 3285.300n {vdd*1} 3285.400n {vdd*0} 6395.300n {vdd*0}
+ 6395.400n {vdd*1} 6400.300n {vdd*1} 6400.400n {vdd*0} 6405.300n {vdd*0} 6405.400n {vdd*1}
+ 6410.300n {vdd*1} 6410.400n {vdd*0} 6415.300n {vdd*0} 6415.400n {vdd*1} 6420.300n {vdd*1}
+ 6420.400n {vdd*0} 6425.300n {vdd*0} 6425.400n {vdd*1} 6430.300n {vdd*1} 6430.400n {vdd*0}
+ 6435.300n {vdd*0} 6435.400n {vdd*1} 6440.300n {vdd*1} 6440.400n {vdd*0} 6445.300n {vdd*0}
+ 6445.400n {vdd*1} 6450.300n {vdd*1} 6450.400n {vdd*0} 6455.300n {vdd*0} 6455.400n {vdd*1}
+ 6460.300n {vdd*1} 6460.400n {vdd*0} 6465.300n {vdd*0} 6465.400n {vdd*1} 6470.300n {vdd*1}
+ 6470.400n {vdd*0})
Rd2 d2_src d2_a 1k
XCd2 d2_a 0 cparasitic c=5f
Vd1 d1_src 0 pwl(0 {vdd*0} 95.300n {vdd*0} 95.400n {vdd*1} 100.300n {vdd*1} 100.400n {vdd*0}
+ 3125.300n {vdd*0} 3125.400n {vdd*1} 3285.300n {vdd*1} 3285.400n {vdd*0} 6400.300n {vdd*0}
+ 6400.400n {vdd*1} 6405.300n {vdd*1} 6405.400n {vdd*0} 6410.300n {vdd*0} 6410.400n {vdd*1}
+ 6415.300n {vdd*1} 6415.400n {vdd*0} 6420.300n {vdd*0} 6420.400n {vdd*1} 6425.300n {vdd*1}
+ 6425.400n {vdd*0} 6430.300n {vdd*0} 6430.400n {vdd*1} 6435.300n {vdd*1} 6435.400n {vdd*0}
+ 6440.300n {vdd*0} 6440.400n {vdd*1} 6445.300n {vdd*1} 6445.400n {vdd*0} 6450.300n {vdd*0}
+ 6450.400n {vdd*1} 6455.300n {vdd*1} 6455.400n {vdd*0} 6460.300n {vdd*0} 6460.400n {vdd*1}
+ 6465.300n {vdd*1} 6465.400n {vdd*0} 6470.300n {vdd*0} 6470.400n {vdd*1} 6480.300n {vdd*1}
+ 6480.400n {vdd*0})
Rd1 d1_src d1_a 1k
XCd1 d1_a 0 cparasitic c=5f
Vd0 d0_src 0 pwl(0 {vdd*0} 95.300n {vdd*0} 95.400n {vdd*1} 100.300n {vdd*1} 100.400n {vdd*0}
+ 3125.300n {vdd*0} 3125.400n {vdd*1} 3285.300n {vdd*1} 3285.400n {vdd*0} 6395.300n {vdd*0}
+ 6395.400n {vdd*1} 6400.300n {vdd*1} 6400.400n {vdd*0} 6405.300n {vdd*0} 6405.400n {vdd*1}
+ 6410.300n {vdd*1} 6410.400n {vdd*0} 6415.300n {vdd*0} 6415.400n {vdd*1} 6420.300n {vdd*1}
+ 6420.400n {vdd*0} 6425.300n {vdd*0} 6425.400n {vdd*1} 6430.300n {vdd*1} 6430.400n {vdd*0}
+ 6435.300n {vdd*0} 6435.400n {vdd*1} 6440.300n {vdd*1} 6440.400n {vdd*0} 6445.300n {vdd*0}
+ 6445.400n {vdd*1} 6450.300n {vdd*1} 6450.400n {vdd*0} 6455.300n {vdd*0} 6455.400n {vdd*1}
+ 6460.300n {vdd*1} 6460.400n {vdd*0} 6465.300n {vdd*0} 6465.400n {vdd*1} 6470.300n {vdd*1}
+ 6470.400n {vdd*0})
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
Adac [a_q3_o a_q2_o a_q1_o a_q0_o d_q15_o d_q14_o d_q13_o d_q12_o d_q11_o d_q10_o d_q9_o d_q8_o d_q7_o d_q6_o d_q5_o d_q4_o d_q3_o d_q2_o d_q1_o d_q0_o wlen_o rwlen_o wen_o pre_n_o slp_o len_o]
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

* Let the step grow to 100 ns when the clock is stopped. Edges are PWL breakpoints, so
* they are still resolved, and the run takes about half as long as with a 50 ps limit.
* Use KLU. The default sparse solver filled the matrix in at ss_cold, where nearly every
* conductance is tiny at the start of the ramp, and took seconds on each iteration.
* Keep reltol at 1e-3. At 2e-3 the whole core extracted stopped on 'timestep too small' at
* ss_cold and sf_cold, after a singular matrix at the inner gate of a tail NMOS.
.option method=gear reltol=1e-3 klu
.save v(vdd) i(vvdd) v(vddl) i(vvddl) v(rwlen_c) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.tran 1n 9515.000n 0 100n

.control
* Keep trtol at its default of 7. ngspice drops it to 1 for the whole circuit when XSPICE
* devices are present, which doubles the time points, and the bridges mark their own edges.
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
rusage traniter tranpoints trantime

* standby after the zeros pattern, core and logic supplies over the last window
meas tran i_zeros avg i(vvdd) from=2620.000n to=3120.000n
let leak_zeros = -i_zeros / 256 * 1e9
let leak_na_per_bit = leak_zeros
echo "leak_na_per_bit = $&leak_na_per_bit"
meas tran il_zeros avg i(vvddl) from=2620.000n to=3120.000n
let leak_vddl_zeros = -il_zeros / 256 * 1e9
let leak_vddl_na_per_bit = leak_vddl_zeros
echo "leak_vddl_na_per_bit = $&leak_vddl_na_per_bit"

* change of the core current from the window before, to show that standby has settled
meas tran ib_zeros avg i(vvdd) from=2120.000n to=2620.000n
let leak_drift_pct = 100 * (i_zeros - ib_zeros) / i_zeros
echo "leak_drift_pct = $&leak_drift_pct"

* standby after the ones pattern, core and logic supplies over the last window
meas tran i_ones avg i(vvdd) from=5810.000n to=6310.000n
let leak_ones = -i_ones / 256 * 1e9
let leak_na_per_bit = leak_ones
echo "leak_na_per_bit = $&leak_na_per_bit"
meas tran il_ones avg i(vvddl) from=5810.000n to=6310.000n
let leak_vddl_ones = -il_ones / 256 * 1e9
let leak_vddl_na_per_bit = leak_vddl_ones
echo "leak_vddl_na_per_bit = $&leak_vddl_na_per_bit"

* change of the core current from the window before, to show that standby has settled
meas tran ib_ones avg i(vvdd) from=5310.000n to=5810.000n
let leak_drift_pct = 100 * (i_ones - ib_ones) / i_ones
echo "leak_drift_pct = $&leak_drift_pct"

* standby after the checkerboard pattern, core and logic supplies over the last window
meas tran i_checkerboard avg i(vvdd) from=9000.000n to=9500.000n
let leak_checkerboard = -i_checkerboard / 256 * 1e9
let leak_na_per_bit = leak_checkerboard
echo "leak_na_per_bit = $&leak_na_per_bit"
meas tran il_checkerboard avg i(vvddl) from=9000.000n to=9500.000n
let leak_vddl_checkerboard = -il_checkerboard / 256 * 1e9
let leak_vddl_na_per_bit = leak_vddl_checkerboard
echo "leak_vddl_na_per_bit = $&leak_vddl_na_per_bit"

* change of the core current from the window before, to show that standby has settled
meas tran ib_checkerboard avg i(vvdd) from=8500.000n to=9000.000n
let leak_drift_pct = 100 * (i_checkerboard - ib_checkerboard) / i_checkerboard
echo "leak_drift_pct = $&leak_drift_pct"

* outputs for the read check after each wake
wrdata leak_wave.txt v(vdd) v(rwlen_c) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
