* sar_io: sar_cal in d_cosim between the kit's logic cells

.subckt sar_io CLK RST_N CMP CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 STROBE DONE MISS DETEN VDDD VSS

* receivers
* Only CMP, which the macro drives, gets a kit cell as its load. CLK and RST_N reach the bridge
* straight from the bench, and DONE and MISS leave it through the bridge alone: the macro sees
* none of them, and each kit cell costs about 2% of calibrate's run time.
xrx_cmp cmp_rx CMP VDDD VSS sg13g2_buf_1

* Both thresholds sit at mid-supply, so a receiver output is never read as unknown.
arx [CLK RST_N cmp_rx] [clk_d rst_d cmp_d] sar_in
.model sar_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p

* search logic
* The bit order follows sar_cal_cosim: the first node is the top bit of its vector. $ROOT is
* replaced by the project root when the deck is read, because every run has its own folder.
asearch [clk_d rst_d cmp_d]
+ [code5_d code4_d code3_d code2_d code1_d code0_d strobe_d done_d miss_d deten_d] sar_logic
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_cal_cosim.vvp"]

* 100 ps edges into the drivers, in place of the bridge's 1 ns default
atx [code5_d code4_d code3_d code2_d code1_d code0_d strobe_d done_d miss_d deten_d]
+ [code5_q code4_q code3_q code2_q code1_q code0_q strobe_q DONE MISS deten_q] sar_out
.model sar_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p

* drivers
* The CODE drivers scale with the binary weight of the DAC switch gates that they drive.
xtx_code5 CODE5 code5_q VDDD VSS sg13g2_buf_16
xtx_code4 CODE4 code4_q VDDD VSS sg13g2_buf_8
xtx_code3 CODE3 code3_q VDDD VSS sg13g2_buf_4
xtx_code2 CODE2 code2_q VDDD VSS sg13g2_buf_2
xtx_code1 CODE1 code1_q VDDD VSS sg13g2_buf_1
xtx_code0 CODE0 code0_q VDDD VSS sg13g2_buf_1
xtx_strobe STROBE strobe_q VDDD VSS sg13g2_buf_2
xtx_deten DETEN deten_q VDDD VSS sg13g2_buf_2

.ends sar_io
