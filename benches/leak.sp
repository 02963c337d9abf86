THURA standby leakage testbench
* Written by scripts/gen_benches.py. Edit the script, not this file.

* supplies: core vdd, which the energy and leakage rows read, and logic vddl
* Both ramp over 5 ns with a breakpoint every 0.2 ns. A long time step across the
* subthreshold part of the ramp stalled Newton near 0.4 V.
Vvdd vdd_src 0 pwl(0.0n {vdd*0.00} 0.2n {vdd*0.04} 0.4n {vdd*0.08} 0.6n {vdd*0.12} 0.8n {vdd*0.16}
+ 1.0n {vdd*0.20} 1.2n {vdd*0.24} 1.4n {vdd*0.28} 1.6n {vdd*0.32} 1.8n {vdd*0.36} 2.0n {vdd*0.40}
+ 2.2n {vdd*0.44} 2.4n {vdd*0.48} 2.6n {vdd*0.52} 2.8n {vdd*0.56} 3.0n {vdd*0.60} 3.2n {vdd*0.64}
+ 3.4n {vdd*0.68} 3.6n {vdd*0.72} 3.8n {vdd*0.76} 4.0n {vdd*0.80} 4.2n {vdd*0.84} 4.4n {vdd*0.88}
+ 4.6n {vdd*0.92} 4.8n {vdd*0.96} 5.0n {vdd*1.00})
Rvdd vdd_src vdd 0.5
XCvdd vdd 0 cparasitic c=2p
Vvddl vddl_src 0 pwl(0.0n {vdd*0.00} 0.2n {vdd*0.04} 0.4n {vdd*0.08} 0.6n {vdd*0.12} 0.8n {vdd*0.16}
+ 1.0n {vdd*0.20} 1.2n {vdd*0.24} 1.4n {vdd*0.28} 1.6n {vdd*0.32} 1.8n {vdd*0.36} 2.0n {vdd*0.40}
+ 2.2n {vdd*0.44} 2.4n {vdd*0.48} 2.6n {vdd*0.52} 2.8n {vdd*0.56} 3.0n {vdd*0.60} 3.2n {vdd*0.64}
+ 3.4n {vdd*0.68} 3.6n {vdd*0.72} 3.8n {vdd*0.76} 4.0n {vdd*0.80} 4.2n {vdd*0.84} 4.4n {vdd*0.88}
+ 4.6n {vdd*0.92} 4.8n {vdd*0.96} 5.0n {vdd*1.00})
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
+ 115.050n {vdd} 117.450n {vdd} 117.550n 0 119.950n 0 120.050n {vdd} 122.450n {vdd} 122.550n 0
+ 124.950n 0 125.050n {vdd} 127.450n {vdd} 127.550n 0 5129.950n 0 5130.050n {vdd} 5132.450n {vdd}
+ 5132.550n 0 5134.950n 0 5135.050n {vdd} 5137.450n {vdd} 5137.550n 0 5139.950n 0 5140.050n {vdd}
+ 5142.450n {vdd} 5142.550n 0 5144.950n 0 5145.050n {vdd} 5147.450n {vdd} 5147.550n 0 5149.950n 0
+ 5150.050n {vdd} 5152.450n {vdd} 5152.550n 0 5154.950n 0 5155.050n {vdd} 5157.450n {vdd} 5157.550n
+ 0 5159.950n 0 5160.050n {vdd} 5162.450n {vdd} 5162.550n 0 5164.950n 0 5165.050n {vdd} 5167.450n
+ {vdd} 5167.550n 0 5169.950n 0 5170.050n {vdd} 5172.450n {vdd} 5172.550n 0 5174.950n 0 5175.050n
+ {vdd} 5177.450n {vdd} 5177.550n 0 5179.950n 0 5180.050n {vdd} 5182.450n {vdd} 5182.550n 0
+ 5184.950n 0 5185.050n {vdd} 5187.450n {vdd} 5187.550n 0 5189.950n 0 5190.050n {vdd} 5192.450n
+ {vdd} 5192.550n 0 5194.950n 0 5195.050n {vdd} 5197.450n {vdd} 5197.550n 0 5199.950n 0 5200.050n
+ {vdd} 5202.450n {vdd} 5202.550n 0 5204.950n 0 5205.050n {vdd} 5207.450n {vdd} 5207.550n 0
+ 5209.950n 0 5210.050n {vdd} 5212.450n {vdd} 5212.550n 0 5214.950n 0 5215.050n {vdd} 5217.450n
+ {vdd} 5217.550n 0 5219.950n 0 5220.050n {vdd} 5222.450n {vdd} 5222.550n 0 5224.950n 0 5225.050n
+ {vdd} 5227.450n {vdd} 5227.550n 0 5229.950n 0 5230.050n {vdd} 5232.450n {vdd} 5232.550n 0
+ 5234.950n 0 5235.050n {vdd} 5237.450n {vdd} 5237.550n 0 5239.950n 0 5240.050n {vdd} 5242.450n
+ {vdd} 5242.550n 0 5244.950n 0 5245.050n {vdd} 5247.450n {vdd} 5247.550n 0 5249.950n 0 5250.050n
+ {vdd} 5252.450n {vdd} 5252.550n 0 5254.950n 0 5255.050n {vdd} 5257.450n {vdd} 5257.550n 0
+ 5259.950n 0 5260.050n {vdd} 5262.450n {vdd} 5262.550n 0 5264.950n 0 5265.050n {vdd} 5267.450n
+ {vdd} 5267.550n 0 5269.950n 0 5270.050n {vdd} 5272.450n {vdd} 5272.550n 0 5274.950n 0 5275.050n
+ {vdd} 5277.450n {vdd} 5277.550n 0 5279.950n 0 5280.050n {vdd} 5282.450n {vdd} 5282.550n 0
+ 5284.950n 0 5285.050n {vdd} 5287.450n {vdd} 5287.550n 0 5289.950n 0 5290.050n {vdd} 5292.450n
+ {vdd} 5292.550n 0 5294.950n 0 5295.050n {vdd} 5297.450n {vdd} 5297.550n 0 5299.950n 0 5300.050n
+ {vdd} 5302.450n {vdd} 5302.550n 0 5304.950n 0 5305.050n {vdd} 5307.450n {vdd} 5307.550n 0
+ 5309.950n 0 5310.050n {vdd} 5312.450n {vdd} 5312.550n 0 5314.950n 0 5315.050n {vdd} 5317.450n
+ {vdd} 5317.550n 0 10319.950n 0 10320.050n {vdd} 10322.450n {vdd} 10322.550n 0 10324.950n 0
+ 10325.050n {vdd} 10327.450n {vdd} 10327.550n 0 10329.950n 0 10330.050n {vdd} 10332.450n {vdd}
+ 10332.550n 0 10334.950n 0 10335.050n {vdd} 10337.450n {vdd} 10337.550n 0 10339.950n 0 10340.050n
+ {vdd} 10342.450n {vdd} 10342.550n 0 10344.950n 0 10345.050n {vdd} 10347.450n {vdd} 10347.550n 0
+ 10349.950n 0 10350.050n {vdd} 10352.450n {vdd} 10352.550n 0 10354.950n 0 10355.050n {vdd}
+ 10357.450n {vdd} 10357.550n 0 10359.950n 0 10360.050n {vdd} 10362.450n {vdd} 10362.550n 0
+ 10364.950n 0 10365.050n {vdd} 10367.450n {vdd} 10367.550n 0 10369.950n 0 10370.050n {vdd}
+ 10372.450n {vdd} 10372.550n 0 10374.950n 0 10375.050n {vdd} 10377.450n {vdd} 10377.550n 0
+ 10379.950n 0 10380.050n {vdd} 10382.450n {vdd} 10382.550n 0 10384.950n 0 10385.050n {vdd}
+ 10387.450n {vdd} 10387.550n 0 10389.950n 0 10390.050n {vdd} 10392.450n {vdd} 10392.550n 0
+ 10394.950n 0 10395.050n {vdd} 10397.450n {vdd} 10397.550n 0 10399.950n 0 10400.050n {vdd}
+ 10402.450n {vdd} 10402.550n 0 10404.950n 0 10405.050n {vdd} 10407.450n {vdd} 10407.550n 0
+ 10409.950n 0 10410.050n {vdd} 10412.450n {vdd} 10412.550n 0 10414.950n 0 10415.050n {vdd}
+ 10417.450n {vdd} 10417.550n 0 10419.950n 0 10420.050n {vdd} 10422.450n {vdd} 10422.550n 0
+ 10424.950n 0 10425.050n {vdd} 10427.450n {vdd} 10427.550n 0 10429.950n 0 10430.050n {vdd}
+ 10432.450n {vdd} 10432.550n 0 10434.950n 0 10435.050n {vdd} 10437.450n {vdd} 10437.550n 0
+ 10439.950n 0 10440.050n {vdd} 10442.450n {vdd} 10442.550n 0 10444.950n 0 10445.050n {vdd}
+ 10447.450n {vdd} 10447.550n 0 10449.950n 0 10450.050n {vdd} 10452.450n {vdd} 10452.550n 0
+ 10454.950n 0 10455.050n {vdd} 10457.450n {vdd} 10457.550n 0 10459.950n 0 10460.050n {vdd}
+ 10462.450n {vdd} 10462.550n 0 10464.950n 0 10465.050n {vdd} 10467.450n {vdd} 10467.550n 0
+ 10469.950n 0 10470.050n {vdd} 10472.450n {vdd} 10472.550n 0 10474.950n 0 10475.050n {vdd}
+ 10477.450n {vdd} 10477.550n 0 10479.950n 0 10480.050n {vdd} 10482.450n {vdd} 10482.550n 0
+ 10484.950n 0 10485.050n {vdd} 10487.450n {vdd} 10487.550n 0 10489.950n 0 10490.050n {vdd}
+ 10492.450n {vdd} 10492.550n 0 10494.950n 0 10495.050n {vdd} 10497.450n {vdd} 10497.550n 0
+ 10499.950n 0 10500.050n {vdd} 10502.450n {vdd} 10502.550n 0 10504.950n 0 10505.050n {vdd}
+ 10507.450n {vdd} 10507.550n 0 15509.950n 0 15510.050n {vdd} 15512.450n {vdd} 15512.550n 0
+ 15514.950n 0 15515.050n {vdd} 15517.450n {vdd} 15517.550n 0 15519.950n 0 15520.050n {vdd}
+ 15522.450n {vdd} 15522.550n 0 15524.950n 0 15525.050n {vdd} 15527.450n {vdd} 15527.550n 0
+ 15529.950n 0 15530.050n {vdd} 15532.450n {vdd} 15532.550n 0 15534.950n 0 15535.050n {vdd}
+ 15537.450n {vdd} 15537.550n 0 15539.950n 0 15540.050n {vdd} 15542.450n {vdd} 15542.550n 0
+ 15544.950n 0 15545.050n {vdd} 15547.450n {vdd} 15547.550n 0 15549.950n 0 15550.050n {vdd}
+ 15552.450n {vdd} 15552.550n 0 15554.950n 0 15555.050n {vdd} 15557.450n {vdd} 15557.550n 0
+ 15559.950n 0 15560.050n {vdd} 15562.450n {vdd} 15562.550n 0 15564.950n 0 15565.050n {vdd}
+ 15567.450n {vdd} 15567.550n 0 15569.950n 0 15570.050n {vdd} 15572.450n {vdd} 15572.550n 0
+ 15574.950n 0 15575.050n {vdd} 15577.450n {vdd} 15577.550n 0 15579.950n 0 15580.050n {vdd}
+ 15582.450n {vdd} 15582.550n 0 15584.950n 0 15585.050n {vdd} 15587.450n {vdd} 15587.550n 0
+ 15589.950n 0 15590.050n {vdd} 15592.450n {vdd} 15592.550n 0 15594.950n 0 15595.050n {vdd}
+ 15597.450n {vdd} 15597.550n 0 15599.950n 0 15600.050n {vdd} 15602.450n {vdd} 15602.550n 0
+ 15604.950n 0 15605.050n {vdd} 15607.450n {vdd} 15607.550n 0)
Rclk clk_src clk_pin 200
Xclkrx clk_pin clk_a vddl 0 bench_buffer_small

* control inputs behind 1 kOhm, as a datapath register drives them
Vrst_n rst_n_src 0 pwl(0 {vdd*0} 20.300n {vdd*0} 20.400n {vdd*1})
Rrst_n rst_n_src rst_n_a 1k
XCrst_n rst_n_a 0 cparasitic c=5f
Vmen men_src 0 pwl(0 {vdd*1} 110.300n {vdd*1} 110.400n {vdd*0} 5130.300n {vdd*0} 5130.400n {vdd*1}
+ 5300.300n {vdd*1} 5300.400n {vdd*0} 10320.300n {vdd*0} 10320.400n {vdd*1} 10490.300n {vdd*1}
+ 10490.400n {vdd*0} 15510.300n {vdd*0} 15510.400n {vdd*1})
Rmen men_src men_a 1k
XCmen men_a 0 cparasitic c=5f
Vwe we_src 0 pwl(0 {vdd*0} 25.300n {vdd*0} 25.400n {vdd*1} 105.300n {vdd*1} 105.400n {vdd*0}
+ 5215.300n {vdd*0} 5215.400n {vdd*1} 5295.300n {vdd*1} 5295.400n {vdd*0} 10405.300n {vdd*0}
+ 10405.400n {vdd*1} 10485.300n {vdd*1} 10485.400n {vdd*0})
Rwe we_src we_a 1k
XCwe we_a 0 cparasitic c=5f
Vre re_src 0 pwl(0 {vdd*0} 105.300n {vdd*0} 105.400n {vdd*1} 110.300n {vdd*1} 110.400n {vdd*0}
+ 5135.300n {vdd*0} 5135.400n {vdd*1} 5215.300n {vdd*1} 5215.400n {vdd*0} 5295.300n {vdd*0}
+ 5295.400n {vdd*1} 5300.300n {vdd*1} 5300.400n {vdd*0} 10325.300n {vdd*0} 10325.400n {vdd*1}
+ 10405.300n {vdd*1} 10405.400n {vdd*0} 10485.300n {vdd*0} 10485.400n {vdd*1} 10490.300n {vdd*1}
+ 10490.400n {vdd*0} 15515.300n {vdd*0} 15515.400n {vdd*1} 15595.300n {vdd*1} 15595.400n {vdd*0})
Rre re_src re_a 1k
XCre re_a 0 cparasitic c=5f
Va3 a3_src 0 pwl(0 {vdd*0} 65.300n {vdd*0} 65.400n {vdd*1} 105.300n {vdd*1} 105.400n {vdd*0}
+ 5175.300n {vdd*0} 5175.400n {vdd*1} 5215.300n {vdd*1} 5215.400n {vdd*0} 5255.300n {vdd*0}
+ 5255.400n {vdd*1} 5295.300n {vdd*1} 5295.400n {vdd*0} 10365.300n {vdd*0} 10365.400n {vdd*1}
+ 10405.300n {vdd*1} 10405.400n {vdd*0} 10445.300n {vdd*0} 10445.400n {vdd*1} 10485.300n {vdd*1}
+ 10485.400n {vdd*0} 15555.300n {vdd*0} 15555.400n {vdd*1} 15595.300n {vdd*1} 15595.400n {vdd*0})
Ra3 a3_src a3_a 1k
XCa3 a3_a 0 cparasitic c=5f
Va2 a2_src 0 pwl(0 {vdd*0} 45.300n {vdd*0} 45.400n {vdd*1} 65.300n {vdd*1} 65.400n {vdd*0} 85.300n
+ {vdd*0} 85.400n {vdd*1} 105.300n {vdd*1} 105.400n {vdd*0} 5155.300n {vdd*0} 5155.400n {vdd*1}
+ 5175.300n {vdd*1} 5175.400n {vdd*0} 5195.300n {vdd*0} 5195.400n {vdd*1} 5215.300n {vdd*1}
+ 5215.400n {vdd*0} 5235.300n {vdd*0} 5235.400n {vdd*1} 5255.300n {vdd*1} 5255.400n {vdd*0}
+ 5275.300n {vdd*0} 5275.400n {vdd*1} 5295.300n {vdd*1} 5295.400n {vdd*0} 10345.300n {vdd*0}
+ 10345.400n {vdd*1} 10365.300n {vdd*1} 10365.400n {vdd*0} 10385.300n {vdd*0} 10385.400n {vdd*1}
+ 10405.300n {vdd*1} 10405.400n {vdd*0} 10425.300n {vdd*0} 10425.400n {vdd*1} 10445.300n {vdd*1}
+ 10445.400n {vdd*0} 10465.300n {vdd*0} 10465.400n {vdd*1} 10485.300n {vdd*1} 10485.400n {vdd*0}
+ 15535.300n {vdd*0} 15535.400n {vdd*1} 15555.300n {vdd*1} 15555.400n {vdd*0} 15575.300n {vdd*0}
+ 15575.400n {vdd*1} 15595.300n {vdd*1} 15595.400n {vdd*0})
Ra2 a2_src a2_a 1k
XCa2 a2_a 0 cparasitic c=5f
Va1 a1_src 0 pwl(0 {vdd*0} 35.300n {vdd*0} 35.400n {vdd*1} 45.300n {vdd*1} 45.400n {vdd*0} 55.300n
+ {vdd*0} 55.400n {vdd*1} 65.300n {vdd*1} 65.400n {vdd*0} 75.300n {vdd*0} 75.400n {vdd*1} 85.300n
+ {vdd*1} 85.400n {vdd*0} 95.300n {vdd*0} 95.400n {vdd*1} 105.300n {vdd*1} 105.400n {vdd*0}
+ 5145.300n {vdd*0} 5145.400n {vdd*1} 5155.300n {vdd*1} 5155.400n {vdd*0} 5165.300n {vdd*0}
+ 5165.400n {vdd*1} 5175.300n {vdd*1} 5175.400n {vdd*0} 5185.300n {vdd*0} 5185.400n {vdd*1}
+ 5195.300n {vdd*1} 5195.400n {vdd*0} 5205.300n {vdd*0} 5205.400n {vdd*1} 5215.300n {vdd*1}
+ 5215.400n {vdd*0} 5225.300n {vdd*0} 5225.400n {vdd*1} 5235.300n {vdd*1} 5235.400n {vdd*0}
+ 5245.300n {vdd*0} 5245.400n {vdd*1} 5255.300n {vdd*1} 5255.400n {vdd*0} 5265.300n {vdd*0}
+ 5265.400n {vdd*1} 5275.300n {vdd*1} 5275.400n {vdd*0} 5285.300n {vdd*0} 5285.400n {vdd*1}
+ 5295.300n {vdd*1} 5295.400n {vdd*0} 10335.300n {vdd*0} 10335.400n {vdd*1} 10345.300n {vdd*1}
+ 10345.400n {vdd*0} 10355.300n {vdd*0} 10355.400n {vdd*1} 10365.300n {vdd*1} 10365.400n {vdd*0}
+ 10375.300n {vdd*0} 10375.400n {vdd*1} 10385.300n {vdd*1} 10385.400n {vdd*0} 10395.300n {vdd*0}
+ 10395.400n {vdd*1} 10405.300n {vdd*1} 10405.400n {vdd*0} 10415.300n {vdd*0} 10415.400n {vdd*1}
+ 10425.300n {vdd*1} 10425.400n {vdd*0} 10435.300n {vdd*0} 10435.400n {vdd*1} 10445.300n {vdd*1}
+ 10445.400n {vdd*0} 10455.300n {vdd*0} 10455.400n {vdd*1} 10465.300n {vdd*1} 10465.400n {vdd*0}
+ 10475.300n {vdd*0} 10475.400n {vdd*1} 10485.300n {vdd*1} 10485.400n {vdd*0} 15525.300n {vdd*0}
+ 15525.400n {vdd*1} 15535.300n {vdd*1} 15535.400n {vdd*0} 15545.300n {vdd*0} 15545.400n {vdd*1}
+ 15555.300n {vdd*1} 15555.400n {vdd*0} 15565.300n {vdd*0} 15565.400n {vdd*1} 15575.300n {vdd*1}
+ 15575.400n {vdd*0} 15585.300n {vdd*0} 15585.400n {vdd*1} 15595.300n {vdd*1} 15595.400n {vdd*0})
Ra1 a1_src a1_a 1k
XCa1 a1_a 0 cparasitic c=5f
Va0 a0_src 0 pwl(0 {vdd*0} 30.300n {vdd*0} 30.400n {vdd*1} 35.300n {vdd*1} 35.400n {vdd*0} 40.300n
+ {vdd*0} 40.400n {vdd*1} 45.300n {vdd*1} 45.400n {vdd*0} 50.300n {vdd*0} 50.400n {vdd*1} 55.300n
+ {vdd*1} 55.400n {vdd*0} 60.300n {vdd*0} 60.400n {vdd*1} 65.300n {vdd*1} 65.400n {vdd*0} 70.300n
+ {vdd*0} 70.400n {vdd*1} 75.300n {vdd*1} 75.400n {vdd*0} 80.300n {vdd*0} 80.400n {vdd*1} 85.300n
+ {vdd*1} 85.400n {vdd*0} 90.300n {vdd*0} 90.400n {vdd*1} 95.300n {vdd*1} 95.400n {vdd*0} 100.300n
+ {vdd*0} 100.400n {vdd*1} 105.300n {vdd*1} 105.400n {vdd*0} 5140.300n {vdd*0} 5140.400n {vdd*1}
+ 5145.300n {vdd*1} 5145.400n {vdd*0} 5150.300n {vdd*0} 5150.400n {vdd*1} 5155.300n {vdd*1}
+ 5155.400n {vdd*0} 5160.300n {vdd*0} 5160.400n {vdd*1} 5165.300n {vdd*1} 5165.400n {vdd*0}
+ 5170.300n {vdd*0} 5170.400n {vdd*1} 5175.300n {vdd*1} 5175.400n {vdd*0} 5180.300n {vdd*0}
+ 5180.400n {vdd*1} 5185.300n {vdd*1} 5185.400n {vdd*0} 5190.300n {vdd*0} 5190.400n {vdd*1}
+ 5195.300n {vdd*1} 5195.400n {vdd*0} 5200.300n {vdd*0} 5200.400n {vdd*1} 5205.300n {vdd*1}
+ 5205.400n {vdd*0} 5210.300n {vdd*0} 5210.400n {vdd*1} 5215.300n {vdd*1} 5215.400n {vdd*0}
+ 5220.300n {vdd*0} 5220.400n {vdd*1} 5225.300n {vdd*1} 5225.400n {vdd*0} 5230.300n {vdd*0}
+ 5230.400n {vdd*1} 5235.300n {vdd*1} 5235.400n {vdd*0} 5240.300n {vdd*0} 5240.400n {vdd*1}
+ 5245.300n {vdd*1} 5245.400n {vdd*0} 5250.300n {vdd*0} 5250.400n {vdd*1} 5255.300n {vdd*1}
+ 5255.400n {vdd*0} 5260.300n {vdd*0} 5260.400n {vdd*1} 5265.300n {vdd*1} 5265.400n {vdd*0}
+ 5270.300n {vdd*0} 5270.400n {vdd*1} 5275.300n {vdd*1} 5275.400n {vdd*0} 5280.300n {vdd*0}
+ 5280.400n {vdd*1} 5285.300n {vdd*1} 5285.400n {vdd*0} 5290.300n {vdd*0} 5290.400n {vdd*1}
+ 5295.300n {vdd*1} 5295.400n {vdd*0} 10330.300n {vdd*0} 10330.400n {vdd*1} 10335.300n {vdd*1}
+ 10335.400n {vdd*0} 10340.300n {vdd*0} 10340.400n {vdd*1} 10345.300n {vdd*1} 10345.400n {vdd*0}
+ 10350.300n {vdd*0} 10350.400n {vdd*1} 10355.300n {vdd*1} 10355.400n {vdd*0} 10360.300n {vdd*0}
+ 10360.400n {vdd*1} 10365.300n {vdd*1} 10365.400n {vdd*0} 10370.300n {vdd*0} 10370.400n {vdd*1}
+ 10375.300n {vdd*1} 10375.400n {vdd*0} 10380.300n {vdd*0} 10380.400n {vdd*1} 10385.300n {vdd*1}
+ 10385.400n {vdd*0} 10390.300n {vdd*0} 10390.400n {vdd*1} 10395.300n {vdd*1} 10395.400n {vdd*0}
+ 10400.300n {vdd*0} 10400.400n {vdd*1} 10405.300n {vdd*1} 10405.400n {vdd*0} 10410.300n {vdd*0}
+ 10410.400n {vdd*1} 10415.300n {vdd*1} 10415.400n {vdd*0} 10420.300n {vdd*0} 10420.400n {vdd*1}
+ 10425.300n {vdd*1} 10425.400n {vdd*0} 10430.300n {vdd*0} 10430.400n {vdd*1} 10435.300n {vdd*1}
+ 10435.400n {vdd*0} 10440.300n {vdd*0} 10440.400n {vdd*1} 10445.300n {vdd*1} 10445.400n {vdd*0}
+ 10450.300n {vdd*0} 10450.400n {vdd*1} 10455.300n {vdd*1} 10455.400n {vdd*0} 10460.300n {vdd*0}
+ 10460.400n {vdd*1} 10465.300n {vdd*1} 10465.400n {vdd*0} 10470.300n {vdd*0} 10470.400n {vdd*1}
+ 10475.300n {vdd*1} 10475.400n {vdd*0} 10480.300n {vdd*0} 10480.400n {vdd*1} 10485.300n {vdd*1}
+ 10485.400n {vdd*0} 15520.300n {vdd*0} 15520.400n {vdd*1} 15525.300n {vdd*1} 15525.400n {vdd*0}
+ 15530.300n {vdd*0} 15530.400n {vdd*1} 15535.300n {vdd*1} 15535.400n {vdd*0} 15540.300n {vdd*0}
+ 15540.400n {vdd*1} 15545.300n {vdd*1} 15545.400n {vdd*0} 15550.300n {vdd*0} 15550.400n {vdd*1}
+ 15555.300n {vdd*1} 15555.400n {vdd*0} 15560.300n {vdd*0} 15560.400n {vdd*1} 15565.300n {vdd*1}
+ 15565.400n {vdd*0} 15570.300n {vdd*0} 15570.400n {vdd*1} 15575.300n {vdd*1} 15575.400n {vdd*0}
+ 15580.300n {vdd*0} 15580.400n {vdd*1} 15585.300n {vdd*1} 15585.400n {vdd*0} 15590.300n {vdd*0}
+ 15590.400n {vdd*1} 15595.300n {vdd*1} 15595.400n {vdd*0})
Ra0 a0_src a0_a 1k
XCa0 a0_a 0 cparasitic c=5f
Vd15 d15_src 0 pwl(0 {vdd*0} 105.300n {vdd*0} 105.400n {vdd*1} 110.300n {vdd*1} 110.400n {vdd*0}
+ 5135.300n {vdd*0} 5135.400n {vdd*1} 5295.300n {vdd*1} 5295.400n {vdd*0} 10410.300n {vdd*0}
+ 10410.400n {vdd*1} 10415.300n {vdd*1} 10415.400n {vdd*0} 10420.300n {vdd*0} 10420.400n {vdd*1}
+ 10425.300n {vdd*1} 10425.400n {vdd*0} 10430.300n {vdd*0} 10430.400n {vdd*1} 10435.300n {vdd*1}
+ 10435.400n {vdd*0} 10440.300n {vdd*0} 10440.400n {vdd*1} 10445.300n {vdd*1} 10445.400n {vdd*0}
+ 10450.300n {vdd*0} 10450.400n {vdd*1} 10455.300n {vdd*1} 10455.400n {vdd*0} 10460.300n {vdd*0}
+ 10460.400n {vdd*1} 10465.300n {vdd*1} 10465.400n {vdd*0} 10470.300n {vdd*0} 10470.400n {vdd*1}
+ 10475.300n {vdd*1} 10475.400n {vdd*0} 10480.300n {vdd*0} 10480.400n {vdd*1} 10490.300n {vdd*1}
+ 10490.400n {vdd*0} 15515.300n {vdd*0} 15515.400n {vdd*1} 15520.300n {vdd*1} 15520.400n {vdd*0}
+ 15525.300n {vdd*0} 15525.400n {vdd*1} 15530.300n {vdd*1} 15530.400n {vdd*0} 15535.300n {vdd*0}
+ 15535.400n {vdd*1} 15540.300n {vdd*1} 15540.400n {vdd*0} 15545.300n {vdd*0} 15545.400n {vdd*1}
+ 15550.300n {vdd*1} 15550.400n {vdd*0} 15555.300n {vdd*0} 15555.400n {vdd*1} 15560.300n {vdd*1}
+ 15560.400n {vdd*0} 15565.300n {vdd*0} 15565.400n {vdd*1} 15570.300n {vdd*1} 15570.400n {vdd*0}
+ 15575.300n {vdd*0} 15575.400n {vdd*1} 15580.300n {vdd*1} 15580.400n {vdd*0} 15585.300n {vdd*0}
+ 15585.400n {vdd*1} 15590.300n {vdd*1} 15590.400n {vdd*0})
Rd15 d15_src d15_a 1k
XCd15 d15_a 0 cparasitic c=5f
Vd14 d14_src 0 pwl(0 {vdd*0} 105.300n {vdd*0} 105.400n {vdd*1} 110.300n {vdd*1} 110.400n {vdd*0}
+ 5135.300n {vdd*0} 5135.400n {vdd*1} 5295.300n {vdd*1} 5295.400n {vdd*0} 10405.300n {vdd*0}
+ 10405.400n {vdd*1} 10410.300n {vdd*1} 10410.400n {vdd*0} 10415.300n {vdd*0} 10415.400n {vdd*1}
+ 10420.300n {vdd*1} 10420.400n {vdd*0} 10425.300n {vdd*0} 10425.400n {vdd*1} 10430.300n {vdd*1}
+ 10430.400n {vdd*0} 10435.300n {vdd*0} 10435.400n {vdd*1} 10440.300n {vdd*1} 10440.400n {vdd*0}
+ 10445.300n {vdd*0} 10445.400n {vdd*1} 10450.300n {vdd*1} 10450.400n {vdd*0} 10455.300n {vdd*0}
+ 10455.400n {vdd*1} 10460.300n {vdd*1} 10460.400n {vdd*0} 10465.300n {vdd*0} 10465.400n {vdd*1}
+ 10470.300n {vdd*1} 10470.400n {vdd*0} 10475.300n {vdd*0} 10475.400n {vdd*1} 10480.300n {vdd*1}
+ 10480.400n {vdd*0} 15520.300n {vdd*0} 15520.400n {vdd*1} 15525.300n {vdd*1} 15525.400n {vdd*0}
+ 15530.300n {vdd*0} 15530.400n {vdd*1} 15535.300n {vdd*1} 15535.400n {vdd*0} 15540.300n {vdd*0}
+ 15540.400n {vdd*1} 15545.300n {vdd*1} 15545.400n {vdd*0} 15550.300n {vdd*0} 15550.400n {vdd*1}
+ 15555.300n {vdd*1} 15555.400n {vdd*0} 15560.300n {vdd*0} 15560.400n {vdd*1} 15565.300n {vdd*1}
+ 15565.400n {vdd*0} 15570.300n {vdd*0} 15570.400n {vdd*1} 15575.300n {vdd*1} 15575.400n {vdd*0}
+ 15580.300n {vdd*0} 15580.400n {vdd*1} 15585.300n {vdd*1} 15585.400n {vdd*0} 15590.300n {vdd*0}
+ 15590.400n {vdd*1} 15595.300n {vdd*1} 15595.400n {vdd*0})
Rd14 d14_src d14_a 1k
XCd14 d14_a 0 cparasitic c=5f
Vd13 d13_src 0 pwl(0 {vdd*0} 105.300n {vdd*0} 105.400n {vdd*1} 110.300n {vdd*1} 110.400n {vdd*0}
+ 5135.300n {vdd*0} 5135.400n {vdd*1} 5295.300n {vdd*1} 5295.400n {vdd*0} 10410.300n {vdd*0}
+ 10410.400n {vdd*1} 10415.300n {vdd*1} 10415.400n {vdd*0} 10420.300n {vdd*0} 10420.400n {vdd*1}
+ 10425.300n {vdd*1} 10425.400n {vdd*0} 10430.300n {vdd*0} 10430.400n {vdd*1} 10435.300n {vdd*1}
+ 10435.400n {vdd*0} 10440.300n {vdd*0} 10440.400n {vdd*1} 10445.300n {vdd*1} 10445.400n {vdd*0}
+ 10450.300n {vdd*0} 10450.400n {vdd*1} 10455.300n {vdd*1} 10455.400n {vdd*0} 10460.300n {vdd*0}
+ 10460.400n {vdd*1} 10465.300n {vdd*1} 10465.400n {vdd*0} 10470.300n {vdd*0} 10470.400n {vdd*1}
+ 10475.300n {vdd*1} 10475.400n {vdd*0} 10480.300n {vdd*0} 10480.400n {vdd*1} 10490.300n {vdd*1}
+ 10490.400n {vdd*0} 15515.300n {vdd*0} 15515.400n {vdd*1} 15520.300n {vdd*1} 15520.400n {vdd*0}
+ 15525.300n {vdd*0} 15525.400n {vdd*1} 15530.300n {vdd*1} 15530.400n {vdd*0} 15535.300n {vdd*0}
+ 15535.400n {vdd*1} 15540.300n {vdd*1} 15540.400n {vdd*0} 15545.300n {vdd*0} 15545.400n {vdd*1}
+ 15550.300n {vdd*1} 15550.400n {vdd*0} 15555.300n {vdd*0} 15555.400n {vdd*1} 15560.300n {vdd*1}
+ 15560.400n {vdd*0} 15565.300n {vdd*0} 15565.400n {vdd*1} 15570.300n {vdd*1} 15570.400n {vdd*0}
+ 15575.300n {vdd*0} 15575.400n {vdd*1} 15580.300n {vdd*1} 15580.400n {vdd*0} 15585.300n {vdd*0}
+ 15585.400n {vdd*1} 15590.300n {vdd*1} 15590.400n {vdd*0})
Rd13 d13_src d13_a 1k
XCd13 d13_a 0 cparasitic c=5f
Vd12 d12_src 0 pwl(0 {vdd*0} 105.300n {vdd*0} 105.400n {vdd*1} 110.300n {vdd*1} 110.400n {vdd*0}
+ 5135.300n {vdd*0} 5135.400n {vdd*1} 5295.300n {vdd*1} 5295.400n {vdd*0} 10405.300n {vdd*0}
+ 10405.400n {vdd*1} 10410.300n {vdd*1} 10410.400n {vdd*0} 10415.300n {vdd*0} 10415.400n {vdd*1}
+ 10420.300n {vdd*1} 10420.400n {vdd*0} 10425.300n {vdd*0} 10425.400n {vdd*1} 10430.300n {vdd*1}
+ 10430.400n {vdd*0} 10435.300n {vdd*0} 10435.400n {vdd*1} 10440.300n {vdd*1} 10440.400n {vdd*0}
+ 10445.300n {vdd*0} 10445.400n {vdd*1} 10450.300n {vdd*1} 10450.400n {vdd*0} 10455.300n {vdd*0}
+ 10455.400n {vdd*1} 10460.300n {vdd*1} 10460.400n {vdd*0} 10465.300n {vdd*0} 10465.400n {vdd*1}
+ 10470.300n {vdd*1} 10470.400n {vdd*0} 10475.300n {vdd*0} 10475.400n {vdd*1} 10480.300n {vdd*1}
+ 10480.400n {vdd*0} 15520.300n {vdd*0} 15520.400n {vdd*1} 15525.300n {vdd*1} 15525.400n {vdd*0}
+ 15530.300n {vdd*0} 15530.400n {vdd*1} 15535.300n {vdd*1} 15535.400n {vdd*0} 15540.300n {vdd*0}
+ 15540.400n {vdd*1} 15545.300n {vdd*1} 15545.400n {vdd*0} 15550.300n {vdd*0} 15550.400n {vdd*1}
+ 15555.300n {vdd*1} 15555.400n {vdd*0} 15560.300n {vdd*0} 15560.400n {vdd*1} 15565.300n {vdd*1}
+ 15565.400n {vdd*0} 15570.300n {vdd*0} 15570.400n {vdd*1} 15575.300n {vdd*1} 15575.400n {vdd*0}
+ 15580.300n {vdd*0} 15580.400n {vdd*1} 15585.300n {vdd*1} 15585.400n {vdd*0} 15590.300n {vdd*0}
+ 15590.400n {vdd*1} 15595.300n {vdd*1} 15595.400n {vdd*0})
Rd12 d12_src d12_a 1k
XCd12 d12_a 0 cparasitic c=5f
Vd11 d11_src 0 pwl(0 {vdd*0} 105.300n {vdd*0} 105.400n {vdd*1} 110.300n {vdd*1} 110.400n {vdd*0}
+ 5135.300n {vdd*0} 5135.400n {vdd*1} 5295.300n {vdd*1} 5295.400n {vdd*0} 10410.300n {vdd*0}
+ 10410.400n {vdd*1} 10415.300n {vdd*1} 10415.400n {vdd*0} 10420.300n {vdd*0} 10420.400n {vdd*1}
+ 10425.300n {vdd*1} 10425.400n {vdd*0} 10430.300n {vdd*0} 10430.400n {vdd*1} 10435.300n {vdd*1}
+ 10435.400n {vdd*0} 10440.300n {vdd*0} 10440.400n {vdd*1} 10445.300n {vdd*1} 10445.400n {vdd*0}
+ 10450.300n {vdd*0} 10450.400n {vdd*1} 10455.300n {vdd*1} 10455.400n {vdd*0} 10460.300n {vdd*0}
+ 10460.400n {vdd*1} 10465.300n {vdd*1} 10465.400n {vdd*0} 10470.300n {vdd*0} 10470.400n {vdd*1}
+ 10475.300n {vdd*1} 10475.400n {vdd*0} 10480.300n {vdd*0} 10480.400n {vdd*1} 10490.300n {vdd*1}
+ 10490.400n {vdd*0} 15515.300n {vdd*0} 15515.400n {vdd*1} 15520.300n {vdd*1} 15520.400n {vdd*0}
+ 15525.300n {vdd*0} 15525.400n {vdd*1} 15530.300n {vdd*1} 15530.400n {vdd*0} 15535.300n {vdd*0}
+ 15535.400n {vdd*1} 15540.300n {vdd*1} 15540.400n {vdd*0} 15545.300n {vdd*0} 15545.400n {vdd*1}
+ 15550.300n {vdd*1} 15550.400n {vdd*0} 15555.300n {vdd*0} 15555.400n {vdd*1} 15560.300n {vdd*1}
+ 15560.400n {vdd*0} 15565.300n {vdd*0} 15565.400n {vdd*1} 15570.300n {vdd*1} 15570.400n {vdd*0}
+ 15575.300n {vdd*0} 15575.400n {vdd*1} 15580.300n {vdd*1} 15580.400n {vdd*0} 15585.300n {vdd*0}
+ 15585.400n {vdd*1} 15590.300n {vdd*1} 15590.400n {vdd*0})
Rd11 d11_src d11_a 1k
XCd11 d11_a 0 cparasitic c=5f
Vd10 d10_src 0 pwl(0 {vdd*0} 105.300n {vdd*0} 105.400n {vdd*1} 110.300n {vdd*1} 110.400n {vdd*0}
+ 5135.300n {vdd*0} 5135.400n {vdd*1} 5295.300n {vdd*1} 5295.400n {vdd*0} 10405.300n {vdd*0}
+ 10405.400n {vdd*1} 10410.300n {vdd*1} 10410.400n {vdd*0} 10415.300n {vdd*0} 10415.400n {vdd*1}
+ 10420.300n {vdd*1} 10420.400n {vdd*0} 10425.300n {vdd*0} 10425.400n {vdd*1} 10430.300n {vdd*1}
+ 10430.400n {vdd*0} 10435.300n {vdd*0} 10435.400n {vdd*1} 10440.300n {vdd*1} 10440.400n {vdd*0}
+ 10445.300n {vdd*0} 10445.400n {vdd*1} 10450.300n {vdd*1} 10450.400n {vdd*0} 10455.300n {vdd*0}
+ 10455.400n {vdd*1} 10460.300n {vdd*1} 10460.400n {vdd*0} 10465.300n {vdd*0} 10465.400n {vdd*1}
+ 10470.300n {vdd*1} 10470.400n {vdd*0} 10475.300n {vdd*0} 10475.400n {vdd*1} 10480.300n {vdd*1}
+ 10480.400n {vdd*0} 15520.300n {vdd*0} 15520.400n {vdd*1} 15525.300n {vdd*1} 15525.400n {vdd*0}
+ 15530.300n {vdd*0} 15530.400n {vdd*1} 15535.300n {vdd*1} 15535.400n {vdd*0} 15540.300n {vdd*0}
+ 15540.400n {vdd*1} 15545.300n {vdd*1} 15545.400n {vdd*0} 15550.300n {vdd*0} 15550.400n {vdd*1}
+ 15555.300n {vdd*1} 15555.400n {vdd*0} 15560.300n {vdd*0} 15560.400n {vdd*1} 15565.300n {vdd*1}
+ 15565.400n {vdd*0} 15570.300n {vdd*0} 15570.400n {vdd*1} 15575.300n {vdd*1} 15575.400n {vdd*0}
+ 15580.300n {vdd*0} 15580.400n {vdd*1} 15585.300n {vdd*1} 15585.400n {vdd*0} 15590.300n {vdd*0}
+ 15590.400n {vdd*1} 15595.300n {vdd*1} 15595.400n {vdd*0})
Rd10 d10_src d10_a 1k
XCd10 d10_a 0 cparasitic c=5f
Vd9 d9_src 0 pwl(0 {vdd*0} 105.300n {vdd*0} 105.400n {vdd*1} 110.300n {vdd*1} 110.400n {vdd*0}
+ 5135.300n {vdd*0} 5135.400n {vdd*1} 5295.300n {vdd*1} 5295.400n {vdd*0} 10410.300n {vdd*0}
+ 10410.400n {vdd*1} 10415.300n {vdd*1} 10415.400n {vdd*0} 10420.300n {vdd*0} 10420.400n {vdd*1}
+ 10425.300n {vdd*1} 10425.400n {vdd*0} 10430.300n {vdd*0} 10430.400n {vdd*1} 10435.300n {vdd*1}
+ 10435.400n {vdd*0} 10440.300n {vdd*0} 10440.400n {vdd*1} 10445.300n {vdd*1} 10445.400n {vdd*0}
+ 10450.300n {vdd*0} 10450.400n {vdd*1} 10455.300n {vdd*1} 10455.400n {vdd*0} 10460.300n {vdd*0}
+ 10460.400n {vdd*1} 10465.300n {vdd*1} 10465.400n {vdd*0} 10470.300n {vdd*0} 10470.400n {vdd*1}
+ 10475.300n {vdd*1} 10475.400n {vdd*0} 10480.300n {vdd*0} 10480.400n {vdd*1} 10490.300n {vdd*1}
+ 10490.400n {vdd*0} 15515.300n {vdd*0} 15515.400n {vdd*1} 15520.300n {vdd*1} 15520.400n {vdd*0}
+ 15525.300n {vdd*0} 15525.400n {vdd*1} 15530.300n {vdd*1} 15530.400n {vdd*0} 15535.300n {vdd*0}
+ 15535.400n {vdd*1} 15540.300n {vdd*1} 15540.400n {vdd*0} 15545.300n {vdd*0} 15545.400n {vdd*1}
+ 15550.300n {vdd*1} 15550.400n {vdd*0} 15555.300n {vdd*0} 15555.400n {vdd*1} 15560.300n {vdd*1}
+ 15560.400n {vdd*0} 15565.300n {vdd*0} 15565.400n {vdd*1} 15570.300n {vdd*1} 15570.400n {vdd*0}
+ 15575.300n {vdd*0} 15575.400n {vdd*1} 15580.300n {vdd*1} 15580.400n {vdd*0} 15585.300n {vdd*0}
+ 15585.400n {vdd*1} 15590.300n {vdd*1} 15590.400n {vdd*0})
Rd9 d9_src d9_a 1k
XCd9 d9_a 0 cparasitic c=5f
Vd8 d8_src 0 pwl(0 {vdd*0} 105.300n {vdd*0} 105.400n {vdd*1} 110.300n {vdd*1} 110.400n {vdd*0}
+ 5135.300n {vdd*0} 5135.400n {vdd*1} 5295.300n {vdd*1} 5295.400n {vdd*0} 10405.300n {vdd*0}
+ 10405.400n {vdd*1} 10410.300n {vdd*1} 10410.400n {vdd*0} 10415.300n {vdd*0} 10415.400n {vdd*1}
+ 10420.300n {vdd*1} 10420.400n {vdd*0} 10425.300n {vdd*0} 10425.400n {vdd*1} 10430.300n {vdd*1}
+ 10430.400n {vdd*0} 10435.300n {vdd*0} 10435.400n {vdd*1} 10440.300n {vdd*1} 10440.400n {vdd*0}
+ 10445.300n {vdd*0} 10445.400n {vdd*1} 10450.300n {vdd*1} 10450.400n {vdd*0} 10455.300n {vdd*0}
+ 10455.400n {vdd*1} 10460.300n {vdd*1} 10460.400n {vdd*0} 10465.300n {vdd*0} 10465.400n {vdd*1}
+ 10470.300n {vdd*1} 10470.400n {vdd*0} 10475.300n {vdd*0} 10475.400n {vdd*1} 10480.300n {vdd*1}
+ 10480.400n {vdd*0} 15520.300n {vdd*0} 15520.400n {vdd*1} 15525.300n {vdd*1} 15525.400n {vdd*0}
+ 15530.300n {vdd*0} 15530.400n {vdd*1} 15535.300n {vdd*1} 15535.400n {vdd*0} 15540.300n {vdd*0}
+ 15540.400n {vdd*1} 15545.300n {vdd*1} 15545.400n {vdd*0} 15550.300n {vdd*0} 15550.400n {vdd*1}
+ 15555.300n {vdd*1} 15555.400n {vdd*0} 15560.300n {vdd*0} 15560.400n {vdd*1} 15565.300n {vdd*1}
+ 15565.400n {vdd*0} 15570.300n {vdd*0} 15570.400n {vdd*1} 15575.300n {vdd*1} 15575.400n {vdd*0}
+ 15580.300n {vdd*0} 15580.400n {vdd*1} 15585.300n {vdd*1} 15585.400n {vdd*0} 15590.300n {vdd*0}
+ 15590.400n {vdd*1} 15595.300n {vdd*1} 15595.400n {vdd*0})
Rd8 d8_src d8_a 1k
XCd8 d8_a 0 cparasitic c=5f
Vd7 d7_src 0 pwl(0 {vdd*0} 105.300n {vdd*0} 105.400n {vdd*1} 110.300n {vdd*1} 110.400n {vdd*0}
+ 5135.300n {vdd*0} 5135.400n {vdd*1} 5295.300n {vdd*1} 5295.400n {vdd*0} 10410.300n {vdd*0}
+ 10410.400n {vdd*1} 10415.300n {vdd*1} 10415.400n {vdd*0} 10420.300n {vdd*0} 10420.400n {vdd*1}
+ 10425.300n {vdd*1} 10425.400n {vdd*0} 10430.300n {vdd*0} 10430.400n {vdd*1} 10435.300n {vdd*1}
+ 10435.400n {vdd*0} 10440.300n {vdd*0} 10440.400n {vdd*1} 10445.300n {vdd*1} 10445.400n {vdd*0}
+ 10450.300n {vdd*0} 10450.400n {vdd*1} 10455.300n {vdd*1} 10455.400n {vdd*0} 10460.300n {vdd*0}
+ 10460.400n {vdd*1} 10465.300n {vdd*1} 10465.400n {vdd*0} 10470.300n {vdd*0} 10470.400n {vdd*1}
+ 10475.300n {vdd*1} 10475.400n {vdd*0} 10480.300n {vdd*0} 10480.400n {vdd*1} 10490.300n {vdd*1}
+ 10490.400n {vdd*0} 15515.300n {vdd*0} 15515.400n {vdd*1} 15520.300n {vdd*1} 15520.400n {vdd*0}
+ 15525.300n {vdd*0} 15525.400n {vdd*1} 15530.300n {vdd*1} 15530.400n {vdd*0} 15535.300n {vdd*0}
+ 15535.400n {vdd*1} 15540.300n {vdd*1} 15540.400n {vdd*0} 15545.300n {vdd*0} 15545.400n {vdd*1}
+ 15550.300n {vdd*1} 15550.400n {vdd*0} 15555.300n {vdd*0} 15555.400n {vdd*1} 15560.300n {vdd*1}
+ 15560.400n {vdd*0} 15565.300n {vdd*0} 15565.400n {vdd*1} 15570.300n {vdd*1} 15570.400n {vdd*0}
+ 15575.300n {vdd*0} 15575.400n {vdd*1} 15580.300n {vdd*1} 15580.400n {vdd*0} 15585.300n {vdd*0}
+ 15585.400n {vdd*1} 15590.300n {vdd*1} 15590.400n {vdd*0})
Rd7 d7_src d7_a 1k
XCd7 d7_a 0 cparasitic c=5f
Vd6 d6_src 0 pwl(0 {vdd*0} 105.300n {vdd*0} 105.400n {vdd*1} 110.300n {vdd*1} 110.400n {vdd*0}
+ 5135.300n {vdd*0} 5135.400n {vdd*1} 5295.300n {vdd*1} 5295.400n {vdd*0} 10405.300n {vdd*0}
+ 10405.400n {vdd*1} 10410.300n {vdd*1} 10410.400n {vdd*0} 10415.300n {vdd*0} 10415.400n {vdd*1}
+ 10420.300n {vdd*1} 10420.400n {vdd*0} 10425.300n {vdd*0} 10425.400n {vdd*1} 10430.300n {vdd*1}
+ 10430.400n {vdd*0} 10435.300n {vdd*0} 10435.400n {vdd*1} 10440.300n {vdd*1} 10440.400n {vdd*0}
+ 10445.300n {vdd*0} 10445.400n {vdd*1} 10450.300n {vdd*1} 10450.400n {vdd*0} 10455.300n {vdd*0}
+ 10455.400n {vdd*1} 10460.300n {vdd*1} 10460.400n {vdd*0} 10465.300n {vdd*0} 10465.400n {vdd*1}
+ 10470.300n {vdd*1} 10470.400n {vdd*0} 10475.300n {vdd*0} 10475.400n {vdd*1} 10480.300n {vdd*1}
+ 10480.400n {vdd*0} 15520.300n {vdd*0} 15520.400n {vdd*1} 15525.300n {vdd*1} 15525.400n {vdd*0}
+ 15530.300n {vdd*0} 15530.400n {vdd*1} 15535.300n {vdd*1} 15535.400n {vdd*0} 15540.300n {vdd*0}
+ 15540.400n {vdd*1} 15545.300n {vdd*1} 15545.400n {vdd*0} 15550.300n {vdd*0} 15550.400n {vdd*1}
+ 15555.300n {vdd*1} 15555.400n {vdd*0} 15560.300n {vdd*0} 15560.400n {vdd*1} 15565.300n {vdd*1}
+ 15565.400n {vdd*0} 15570.300n {vdd*0} 15570.400n {vdd*1} 15575.300n {vdd*1} 15575.400n {vdd*0}
+ 15580.300n {vdd*0} 15580.400n {vdd*1} 15585.300n {vdd*1} 15585.400n {vdd*0} 15590.300n {vdd*0}
+ 15590.400n {vdd*1} 15595.300n {vdd*1} 15595.400n {vdd*0})
Rd6 d6_src d6_a 1k
XCd6 d6_a 0 cparasitic c=5f
Vd5 d5_src 0 pwl(0 {vdd*0} 105.300n {vdd*0} 105.400n {vdd*1} 110.300n {vdd*1} 110.400n {vdd*0}
+ 5135.300n {vdd*0} 5135.400n {vdd*1} 5295.300n {vdd*1} 5295.400n {vdd*0} 10410.300n {vdd*0}
+ 10410.400n {vdd*1} 10415.300n {vdd*1} 10415.400n {vdd*0} 10420.300n {vdd*0} 10420.400n {vdd*1}
+ 10425.300n {vdd*1} 10425.400n {vdd*0} 10430.300n {vdd*0} 10430.400n {vdd*1} 10435.300n {vdd*1}
+ 10435.400n {vdd*0} 10440.300n {vdd*0} 10440.400n {vdd*1} 10445.300n {vdd*1} 10445.400n {vdd*0}
+ 10450.300n {vdd*0} 10450.400n {vdd*1} 10455.300n {vdd*1} 10455.400n {vdd*0} 10460.300n {vdd*0}
+ 10460.400n {vdd*1} 10465.300n {vdd*1} 10465.400n {vdd*0} 10470.300n {vdd*0} 10470.400n {vdd*1}
+ 10475.300n {vdd*1} 10475.400n {vdd*0} 10480.300n {vdd*0} 10480.400n {vdd*1} 10490.300n {vdd*1}
+ 10490.400n {vdd*0} 15515.300n {vdd*0} 15515.400n {vdd*1} 15520.300n {vdd*1} 15520.400n {vdd*0}
+ 15525.300n {vdd*0} 15525.400n {vdd*1} 15530.300n {vdd*1} 15530.400n {vdd*0} 15535.300n {vdd*0}
+ 15535.400n {vdd*1} 15540.300n {vdd*1} 15540.400n {vdd*0} 15545.300n {vdd*0} 15545.400n {vdd*1}
+ 15550.300n {vdd*1} 15550.400n {vdd*0} 15555.300n {vdd*0} 15555.400n {vdd*1} 15560.300n {vdd*1}
+ 15560.400n {vdd*0} 15565.300n {vdd*0} 15565.400n {vdd*1} 15570.300n {vdd*1} 15570.400n {vdd*0}
+ 15575.300n {vdd*0} 15575.400n {vdd*1} 15580.300n {vdd*1} 15580.400n {vdd*0} 15585.300n {vdd*0}
+ 15585.400n {vdd*1} 15590.300n {vdd*1} 15590.400n {vdd*0})
Rd5 d5_src d5_a 1k
XCd5 d5_a 0 cparasitic c=5f
Vd4 d4_src 0 pwl(0 {vdd*0} 105.300n {vdd*0} 105.400n {vdd*1} 110.300n {vdd*1} 110.400n {vdd*0}
+ 5135.300n {vdd*0} 5135.400n {vdd*1} 5295.300n {vdd*1} 5295.400n {vdd*0} 10405.300n {vdd*0}
+ 10405.400n {vdd*1} 10410.300n {vdd*1} 10410.400n {vdd*0} 10415.300n {vdd*0} 10415.400n {vdd*1}
+ 10420.300n {vdd*1} 10420.400n {vdd*0} 10425.300n {vdd*0} 10425.400n {vdd*1} 10430.300n {vdd*1}
+ 10430.400n {vdd*0} 10435.300n {vdd*0} 10435.400n {vdd*1} 10440.300n {vdd*1} 10440.400n {vdd*0}
+ 10445.300n {vdd*0} 10445.400n {vdd*1} 10450.300n {vdd*1} 10450.400n {vdd*0} 10455.300n {vdd*0}
+ 10455.400n {vdd*1} 10460.300n {vdd*1} 10460.400n {vdd*0} 10465.300n {vdd*0} 10465.400n {vdd*1}
+ 10470.300n {vdd*1} 10470.400n {vdd*0} 10475.300n {vdd*0} 10475.400n {vdd*1} 10480.300n {vdd*1}
+ 10480.400n {vdd*0} 15520.300n {vdd*0} 15520.400n {vdd*1} 15525.300n {vdd*1} 15525.400n {vdd*0}
+ 15530.300n {vdd*0} 15530.400n {vdd*1} 15535.300n {vdd*1} 15535.400n {vdd*0} 15540.300n {vdd*0}
+ 15540.400n {vdd*1} 15545.300n {vdd*1} 15545.400n {vdd*0} 15550.300n {vdd*0} 15550.400n {vdd*1}
+ 15555.300n {vdd*1} 15555.400n {vdd*0} 15560.300n {vdd*0} 15560.400n {vdd*1} 15565.300n {vdd*1}
+ 15565.400n {vdd*0} 15570.300n {vdd*0} 15570.400n {vdd*1} 15575.300n {vdd*1} 15575.400n {vdd*0}
+ 15580.300n {vdd*0} 15580.400n {vdd*1} 15585.300n {vdd*1} 15585.400n {vdd*0} 15590.300n {vdd*0}
+ 15590.400n {vdd*1} 15595.300n {vdd*1} 15595.400n {vdd*0})
Rd4 d4_src d4_a 1k
XCd4 d4_a 0 cparasitic c=5f
Vd3 d3_src 0 pwl(0 {vdd*0} 105.300n {vdd*0} 105.400n {vdd*1} 110.300n {vdd*1} 110.400n {vdd*0}
+ 5135.300n {vdd*0} 5135.400n {vdd*1} 5295.300n {vdd*1} 5295.400n {vdd*0} 10410.300n {vdd*0}
+ 10410.400n {vdd*1} 10415.300n {vdd*1} 10415.400n {vdd*0} 10420.300n {vdd*0} 10420.400n {vdd*1}
+ 10425.300n {vdd*1} 10425.400n {vdd*0} 10430.300n {vdd*0} 10430.400n {vdd*1} 10435.300n {vdd*1}
+ 10435.400n {vdd*0} 10440.300n {vdd*0} 10440.400n {vdd*1} 10445.300n {vdd*1} 10445.400n {vdd*0}
+ 10450.300n {vdd*0} 10450.400n {vdd*1} 10455.300n {vdd*1} 10455.400n {vdd*0} 10460.300n {vdd*0}
+ 10460.400n {vdd*1} 10465.300n {vdd*1} 10465.400n {vdd*0} 10470.300n {vdd*0} 10470.400n {vdd*1}
+ 10475.300n {vdd*1} 10475.400n {vdd*0} 10480.300n {vdd*0} 10480.400n {vdd*1} 10490.300n {vdd*1}
+ 10490.400n {vdd*0} 15515.300n {vdd*0} 15515.400n {vdd*1} 15520.300n {vdd*1} 15520.400n {vdd*0}
+ 15525.300n {vdd*0} 15525.400n {vdd*1} 15530.300n {vdd*1} 15530.400n {vdd*0} 15535.300n {vdd*0}
+ 15535.400n {vdd*1} 15540.300n {vdd*1} 15540.400n {vdd*0} 15545.300n {vdd*0} 15545.400n {vdd*1}
+ 15550.300n {vdd*1} 15550.400n {vdd*0} 15555.300n {vdd*0} 15555.400n {vdd*1} 15560.300n {vdd*1}
+ 15560.400n {vdd*0} 15565.300n {vdd*0} 15565.400n {vdd*1} 15570.300n {vdd*1} 15570.400n {vdd*0}
+ 15575.300n {vdd*0} 15575.400n {vdd*1} 15580.300n {vdd*1} 15580.400n {vdd*0} 15585.300n {vdd*0}
+ 15585.400n {vdd*1} 15590.300n {vdd*1} 15590.400n {vdd*0})
Rd3 d3_src d3_a 1k
XCd3 d3_a 0 cparasitic c=5f
Vd2 d2_src 0 pwl(0 {vdd*0} 105.300n {vdd*0} 105.400n {vdd*1} 110.300n {vdd*1} 110.400n {vdd*0}
+ 5135.300n {vdd*0} 5135.400n {vdd*1} 5295.300n {vdd*1} 5295.400n {vdd*0} 10405.300n {vdd*0}
+ 10405.400n {vdd*1} 10410.300n {vdd*1} 10410.400n {vdd*0} 10415.300n {vdd*0} 10415.400n {vdd*1}
+ 10420.300n {vdd*1} 10420.400n {vdd*0} 10425.300n {vdd*0} 10425.400n {vdd*1} 10430.300n {vdd*1}
+ 10430.400n {vdd*0} 10435.300n {vdd*0} 10435.400n {vdd*1} 10440.300n {vdd*1} 10440.400n {vdd*0}
+ 10445.300n {vdd*0} 10445.400n {vdd*1} 10450.300n {vdd*1} 10450.400n {vdd*0} 10455.300n {vdd*0}
+ 10455.400n {vdd*1} 10460.300n {vdd*1} 10460.400n {vdd*0} 10465.300n {vdd*0} 10465.400n {vdd*1}
+ 10470.300n {vdd*1} 10470.400n {vdd*0} 10475.300n {vdd*0} 10475.400n {vdd*1} 10480.300n {vdd*1}
+ 10480.400n {vdd*0} 15520.300n {vdd*0} 15520.400n {vdd*1} 15525.300n {vdd*1} 15525.400n {vdd*0}
+ 15530.300n {vdd*0} 15530.400n {vdd*1} 15535.300n {vdd*1} 15535.400n {vdd*0} 15540.300n {vdd*0}
+ 15540.400n {vdd*1} 15545.300n {vdd*1} 15545.400n {vdd*0} 15550.300n {vdd*0} 15550.400n {vdd*1}
+ 15555.300n {vdd*1} 15555.400n {vdd*0} 15560.300n {vdd*0} 15560.400n {vdd*1} 15565.300n {vdd*1}
+ 15565.400n {vdd*0} 15570.300n {vdd*0} 15570.400n {vdd*1} 15575.300n {vdd*1} 15575.400n {vdd*0}
+ 15580.300n {vdd*0} 15580.400n {vdd*1} 15585.300n {vdd*1} 15585.400n {vdd*0} 15590.300n {vdd*0}
+ 15590.400n {vdd*1} 15595.300n {vdd*1} 15595.400n {vdd*0})
Rd2 d2_src d2_a 1k
XCd2 d2_a 0 cparasitic c=5f
Vd1 d1_src 0 pwl(0 {vdd*0} 105.300n {vdd*0} 105.400n {vdd*1} 110.300n {vdd*1} 110.400n {vdd*0}
+ 5135.300n {vdd*0} 5135.400n {vdd*1} 5295.300n {vdd*1} 5295.400n {vdd*0} 10410.300n {vdd*0}
+ 10410.400n {vdd*1} 10415.300n {vdd*1} 10415.400n {vdd*0} 10420.300n {vdd*0} 10420.400n {vdd*1}
+ 10425.300n {vdd*1} 10425.400n {vdd*0} 10430.300n {vdd*0} 10430.400n {vdd*1} 10435.300n {vdd*1}
+ 10435.400n {vdd*0} 10440.300n {vdd*0} 10440.400n {vdd*1} 10445.300n {vdd*1} 10445.400n {vdd*0}
+ 10450.300n {vdd*0} 10450.400n {vdd*1} 10455.300n {vdd*1} 10455.400n {vdd*0} 10460.300n {vdd*0}
+ 10460.400n {vdd*1} 10465.300n {vdd*1} 10465.400n {vdd*0} 10470.300n {vdd*0} 10470.400n {vdd*1}
+ 10475.300n {vdd*1} 10475.400n {vdd*0} 10480.300n {vdd*0} 10480.400n {vdd*1} 10490.300n {vdd*1}
+ 10490.400n {vdd*0} 15515.300n {vdd*0} 15515.400n {vdd*1} 15520.300n {vdd*1} 15520.400n {vdd*0}
+ 15525.300n {vdd*0} 15525.400n {vdd*1} 15530.300n {vdd*1} 15530.400n {vdd*0} 15535.300n {vdd*0}
+ 15535.400n {vdd*1} 15540.300n {vdd*1} 15540.400n {vdd*0} 15545.300n {vdd*0} 15545.400n {vdd*1}
+ 15550.300n {vdd*1} 15550.400n {vdd*0} 15555.300n {vdd*0} 15555.400n {vdd*1} 15560.300n {vdd*1}
+ 15560.400n {vdd*0} 15565.300n {vdd*0} 15565.400n {vdd*1} 15570.300n {vdd*1} 15570.400n {vdd*0}
+ 15575.300n {vdd*0} 15575.400n {vdd*1} 15580.300n {vdd*1} 15580.400n {vdd*0} 15585.300n {vdd*0}
+ 15585.400n {vdd*1} 15590.300n {vdd*1} 15590.400n {vdd*0})
Rd1 d1_src d1_a 1k
XCd1 d1_a 0 cparasitic c=5f
Vd0 d0_src 0 pwl(0 {vdd*0} 105.300n {vdd*0} 105.400n {vdd*1} 110.300n {vdd*1} 110.400n {vdd*0}
+ 5135.300n {vdd*0} 5135.400n {vdd*1} 5295.300n {vdd*1} 5295.400n {vdd*0} 10405.300n {vdd*0}
+ 10405.400n {vdd*1} 10410.300n {vdd*1} 10410.400n {vdd*0} 10415.300n {vdd*0} 10415.400n {vdd*1}
+ 10420.300n {vdd*1} 10420.400n {vdd*0} 10425.300n {vdd*0} 10425.400n {vdd*1} 10430.300n {vdd*1}
+ 10430.400n {vdd*0} 10435.300n {vdd*0} 10435.400n {vdd*1} 10440.300n {vdd*1} 10440.400n {vdd*0}
+ 10445.300n {vdd*0} 10445.400n {vdd*1} 10450.300n {vdd*1} 10450.400n {vdd*0} 10455.300n {vdd*0}
+ 10455.400n {vdd*1} 10460.300n {vdd*1} 10460.400n {vdd*0} 10465.300n {vdd*0} 10465.400n {vdd*1}
+ 10470.300n {vdd*1} 10470.400n {vdd*0} 10475.300n {vdd*0} 10475.400n {vdd*1} 10480.300n {vdd*1}
+ 10480.400n {vdd*0} 15520.300n {vdd*0} 15520.400n {vdd*1} 15525.300n {vdd*1} 15525.400n {vdd*0}
+ 15530.300n {vdd*0} 15530.400n {vdd*1} 15535.300n {vdd*1} 15535.400n {vdd*0} 15540.300n {vdd*0}
+ 15540.400n {vdd*1} 15545.300n {vdd*1} 15545.400n {vdd*0} 15550.300n {vdd*0} 15550.400n {vdd*1}
+ 15555.300n {vdd*1} 15555.400n {vdd*0} 15560.300n {vdd*0} 15560.400n {vdd*1} 15565.300n {vdd*1}
+ 15565.400n {vdd*0} 15570.300n {vdd*0} 15570.400n {vdd*1} 15575.300n {vdd*1} 15575.400n {vdd*0}
+ 15580.300n {vdd*0} 15580.400n {vdd*1} 15585.300n {vdd*1} 15585.400n {vdd*0} 15590.300n {vdd*0}
+ 15590.400n {vdd*1} 15595.300n {vdd*1} 15595.400n {vdd*0})
Rd0 d0_src d0_a 1k
XCd0 d0_a 0 cparasitic c=5f

* access control in Verilator through d_cosim
.model bench_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model bench_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=10p t_fall=10p)
.model bench_control d_cosim(simulation="$ROOT/build/control/thura_control.so" delay=10p)
Aadc [clk_a rst_n_a men_a we_a re_a a3_a a2_a a1_a a0_a d15_a d14_a d13_a d12_a d11_a d10_a d9_a d8_a d7_a d6_a d5_a d4_a d3_a d2_a d1_a d0_a]
+ [clk_d rst_n_d men_d we_d re_d a3_d a2_d a1_d a0_d d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] bench_adc
Acontrol [clk_d rst_n_d men_d we_d re_d a3_d a2_d a1_d a0_d d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d]
+ [a_q3_o a_q2_o a_q1_o a_q0_o d_q15_o d_q14_o d_q13_o d_q12_o d_q11_o d_q10_o d_q9_o d_q8_o d_q7_o d_q6_o d_q5_o d_q4_o d_q3_o d_q2_o d_q1_o d_q0_o wlen_o rwlen_o wen_o pre_n_o slp_o len_o] bench_control
Adac [a_q3_o a_q2_o a_q1_o a_q0_o d_q15_o d_q14_o d_q13_o d_q12_o d_q11_o d_q10_o d_q9_o d_q8_o d_q7_o d_q6_o d_q5_o d_q4_o d_q3_o d_q2_o d_q1_o d_q0_o wlen_o rwlen_o wen_o pre_n_o slp_o len_o]
+ [a_q3_b a_q2_b a_q1_b a_q0_b d_q15_b d_q14_b d_q13_b d_q12_b d_q11_b d_q10_b d_q9_b d_q8_b d_q7_b d_q6_b d_q5_b d_q4_b d_q3_b d_q2_b d_q1_b d_q0_b wlen_b rwlen_b wen_b pre_n_b slp_b len_b] bench_dac

* stand-in buffers on vddl behind every bridge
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
Xbuf_wlen wlen_b wlen_c vddl 0 bench_buffer_big
Xbuf_rwlen rwlen_b rwlen_c vddl 0 bench_buffer_big
Xbuf_wen wen_b wen_c vddl 0 bench_buffer_small
Xbuf_pre_n pre_n_b pre_n_c vddl 0 bench_buffer_small
Xbuf_slp slp_b slp_c vddl 0 bench_buffer_small
Xbuf_len len_b len_c vddl 0 bench_buffer_small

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

.subckt bench_buffer_small in out vddl vss
XMP1 mid in vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN1 mid in vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMP2 out mid vddl vddl sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN2 out mid vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
.ends bench_buffer_small
.subckt bench_buffer_big in out vddl vss
XMP1 mid in vddl vddl sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN1 mid in vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP2 out mid vddl vddl sg13_lv_pmos w=3.0u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMN2 out mid vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends bench_buffer_big

.include $ROOT/cells/thura_core.sp

* Let the step grow to 10 ns when the clock is stopped. Edges are PWL breakpoints, so
* they are still resolved, and the run takes about half as long as with a 50 ps limit.
* Use KLU. The default sparse solver filled the matrix in at ss_cold, where nearly every
* conductance is tiny at the start of the ramp, and took seconds on each iteration.
.option method=gear reltol=1e-3 klu
.save v(vdd) i(vvdd) v(rwlen_b) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.tran 1n 15610.000n 0 10n

.control
* Keep trtol at its default of 7. ngspice drops it to 1 for the whole circuit when XSPICE
* devices are present, which doubles the time points, and the bridges mark their own edges.
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
rusage traniter tranpoints trantime

* standby after the zeros pattern, over its last microsecond
meas tran i_zeros avg i(vvdd) from=4130.000n to=5130.000n
let leak_zeros = -i_zeros / 256 * 1e9
let leak_na_per_bit = leak_zeros
echo "leak_na_per_bit = $&leak_na_per_bit"

* standby after the ones pattern, over its last microsecond
meas tran i_ones avg i(vvdd) from=9320.000n to=10320.000n
let leak_ones = -i_ones / 256 * 1e9
let leak_na_per_bit = leak_ones
echo "leak_na_per_bit = $&leak_na_per_bit"

* standby after the checkerboard pattern, over its last microsecond
meas tran i_checkerboard avg i(vvdd) from=14510.000n to=15510.000n
let leak_checkerboard = -i_checkerboard / 256 * 1e9
let leak_na_per_bit = leak_checkerboard
echo "leak_na_per_bit = $&leak_na_per_bit"

* outputs for the read check after each wake
wrdata leak_wave.txt v(vdd) v(rwlen_b) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
