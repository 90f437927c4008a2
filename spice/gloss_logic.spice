.subckt gloss_logic dvdd vss clk rst_n cal cmp b0 b1 b2 b3 b4 b5 b6 half swap strobe cal_done

* input bridges
ain [%vd(clk vss) %vd(rst_n vss) %vd(cal vss) %vd(cmp vss)]
+ [clk_d rst_n_d cal_d cmp_d] gloss_logic_adc
.model gloss_logic_adc adc_bridge in_low={dvdd/2} in_high={dvdd/2}
+ rise_delay=10p fall_delay=10p

* controller
* Icarus lists inputs then outputs in declaration order, code[6:0] most significant bit first.
acal [clk_d rst_n_d cal_d cmp_d]
+ [b6_d b5_d b4_d b3_d b2_d b1_d b0_d half_d swap_d strobe_d cal_done_d] gloss_logic_cosim
.model gloss_logic_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gloss_cal.vvp"]

* output bridges
aout [b0_d b1_d b2_d b3_d b4_d b5_d b6_d half_d swap_d strobe_d cal_done_d]
+ [%vd(b0_a vss) %vd(b1_a vss) %vd(b2_a vss) %vd(b3_a vss) %vd(b4_a vss) %vd(b5_a vss)
+ %vd(b6_a vss) %vd(half_a vss) %vd(swap_a vss) %vd(strobe_a vss) %vd(cal_done_a vss)] gloss_logic_dac
.model gloss_logic_dac dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2}
+ t_rise=100p t_fall=100p

* output buffers
xb0 b0_a vss vss dvdd dvdd b0 sky130_fd_sc_hd__buf_2
xb1 b1_a vss vss dvdd dvdd b1 sky130_fd_sc_hd__buf_2
xb2 b2_a vss vss dvdd dvdd b2 sky130_fd_sc_hd__buf_2
xb3 b3_a vss vss dvdd dvdd b3 sky130_fd_sc_hd__buf_2
xb4 b4_a vss vss dvdd dvdd b4 sky130_fd_sc_hd__buf_2
xb5 b5_a vss vss dvdd dvdd b5 sky130_fd_sc_hd__buf_2
xb6 b6_a vss vss dvdd dvdd b6 sky130_fd_sc_hd__buf_2
xhalf half_a vss vss dvdd dvdd half sky130_fd_sc_hd__buf_2
xswap swap_a vss vss dvdd dvdd swap sky130_fd_sc_hd__buf_2
xstrobe strobe_a vss vss dvdd dvdd strobe sky130_fd_sc_hd__buf_2
xcal_done cal_done_a vss vss dvdd dvdd cal_done sky130_fd_sc_hd__buf_2

.ends gloss_logic
