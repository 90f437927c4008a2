* gloss detector with its offset controller

.subckt gloss_top vdd dvdd vss rf_tap iref clk rst_n cal vout vrep_out cal_done
+ code0 code1 code2 code3 code4 code5 code6
xafe vdd vss rf_tap iref vout vrep_out b0 b1 b2 b3 b4 b5 b6 half swap strobe cmp gloss_afe
xlogic dvdd vss clk rst_n cal cmp b0 b1 b2 b3 b4 b5 b6 half swap strobe cal_done
+ code0 code1 code2 code3 code4 code5 code6 gloss_logic
.ends gloss_top
