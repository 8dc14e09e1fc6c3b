* sar_io: sar_cal in d_cosim, its pins driven through the output resistance of kit buffers

.subckt sar_io CLK RST_N CMP CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 STROBE DONE MISS DETEN VDDD VSS

* receivers
* 5 fF on CMP stands in for the logic's input cell, an estimate that was not simulated. Kit cells in
* the pin paths cost about 2% of calibrate's run time each, so the bridges take the pins directly.
CCMPIN CMP VSS 5f

* Both thresholds sit at mid-supply, so a receiver output is never read as unknown.
arx [CLK RST_N CMP] [clk_d rst_d cmp_d] sar_in
.model sar_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p

* search logic
* The bit order follows sar_cal_cosim: the first node is the top bit of its vector. $ROOT is
* replaced by the project root when the deck is read, because every run has its own folder.
asearch [clk_d rst_d cmp_d]
+ [code5_d code4_d code3_d code2_d code1_d code0_d strobe_d done_d miss_d deten_d] sar_logic
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_cal_cosim.vvp"]

* 100 ps edges, in place of the bridge's 1 ns default
atx [code5_d code4_d code3_d code2_d code1_d code0_d strobe_d done_d miss_d deten_d]
+ [code5_q code4_q code3_q code2_q code1_q code0_q strobe_q DONE MISS deten_q] sar_out
.model sar_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p

* drivers
* Each pin sees the pull-down resistance of the kit buffer that would drive it, measured at tt with
* 0.1 V on the output (sg13g2_buf_1 1.08 kohm, buf_2 542 ohm, buf_16 68 ohm). The CODE drivers
* scale with the binary weight of the DAC switch gates that they drive.
RCODE5 code5_q CODE5 68
RCODE4 code4_q CODE4 135
RCODE3 code3_q CODE3 270
RCODE2 code2_q CODE2 542
RCODE1 code1_q CODE1 1.08k
RCODE0 code0_q CODE0 1.08k
RSTROBE strobe_q STROBE 542
RDETEN deten_q DETEN 542

.ends sar_io
