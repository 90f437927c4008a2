.subckt gloss_logic dvdd vss clk rst_n cal cmp b0 b1 b2 b3 b4 b5 b6 half swap strobe cal_done
+ code0 code1 code2 code3 code4 code5 code6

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
* Each output that drives the front end leaves through a bridge with 100 ps edges and
* 1 kOhm, about the output resistance of a sky130_fd_sc_hd__buf_2. Transistor-level cells
* in their place took 44% of every whole-circuit bench's run time (offset bench,
* tt_27C_1v80); the supply bench counts the cells' current from the controller's own cell
* netlist. A bridge straight onto a dac switch gate stopped a run with "timestep too small".
aout [b0_d b1_d b2_d b3_d b4_d b5_d b6_d half_d swap_d strobe_d cal_done_d]
+ [%vd(b0_a vss) %vd(b1_a vss) %vd(b2_a vss) %vd(b3_a vss) %vd(b4_a vss) %vd(b5_a vss)
+ %vd(b6_a vss) %vd(half_a vss) %vd(swap_a vss) %vd(strobe_a vss) %vd(cal_done vss)] gloss_logic_dac
rb0 b0_a b0 1k
rb1 b1_a b1 1k
rb2 b2_a b2 1k
rb3 b3_a b3 1k
rb4 b4_a b4 1k
rb5 b5_a b5 1k
rb6 b6_a b6 1k
rhalf half_a half 1k
rswap swap_a swap 1k
rstrobe strobe_a strobe 1k
acode [b0_d b1_d b2_d b3_d b4_d b5_d b6_d]
+ [%vd(code0 vss) %vd(code1 vss) %vd(code2 vss) %vd(code3 vss) %vd(code4 vss) %vd(code5 vss)
+ %vd(code6 vss)] gloss_logic_dac
.model gloss_logic_dac dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2}
+ t_rise=100p t_fall=100p

.ends gloss_logic
