* analog front end at a fixed code: the bench reference, the code lines through the
* controller's output buffers, the strobe low and both adc inputs idle

.subckt gloss_model_fixture vdd dvdd rf_tap vout vrep_out

* 10 uA reference from a pfet mirror, as in the whole-circuit benches
iref_set ref_diode 0 10u
xref_diode ref_diode ref_diode vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0
xref_out iref ref_diode vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0

* code lines from the global parameters code and half
vb0 b0_a 0 {dvdd * (code - 2 * floor(code / 2))}
vb1 b1_a 0 {dvdd * (floor(code / 2) - 2 * floor(code / 4))}
vb2 b2_a 0 {dvdd * (floor(code / 4) - 2 * floor(code / 8))}
vb3 b3_a 0 {dvdd * (floor(code / 8) - 2 * floor(code / 16))}
vb4 b4_a 0 {dvdd * (floor(code / 16) - 2 * floor(code / 32))}
vb5 b5_a 0 {dvdd * (floor(code / 32) - 2 * floor(code / 64))}
vb6 b6_a 0 {dvdd * floor(code / 64)}
vhalf half_a 0 {dvdd * half}
vlow low 0 0
xb0 b0_a 0 0 dvdd dvdd b0 sky130_fd_sc_hd__buf_2
xb1 b1_a 0 0 dvdd dvdd b1 sky130_fd_sc_hd__buf_2
xb2 b2_a 0 0 dvdd dvdd b2 sky130_fd_sc_hd__buf_2
xb3 b3_a 0 0 dvdd dvdd b3 sky130_fd_sc_hd__buf_2
xb4 b4_a 0 0 dvdd dvdd b4 sky130_fd_sc_hd__buf_2
xb5 b5_a 0 0 dvdd dvdd b5 sky130_fd_sc_hd__buf_2
xb6 b6_a 0 0 dvdd dvdd b6 sky130_fd_sc_hd__buf_2
xhalf half_a 0 0 dvdd dvdd half sky130_fd_sc_hd__buf_2
xswap low 0 0 dvdd dvdd swap sky130_fd_sc_hd__buf_2
xstrobe low 0 0 dvdd dvdd strobe sky130_fd_sc_hd__buf_2

xafe vdd 0 rf_tap iref vout vrep_out b0 b1 b2 b3 b4 b5 b6 half swap strobe cmp gloss_afe

* adc inputs with the sampling switches open
vsample_n sample_n 0 {vdd}
xadc_out vout vdd 0 low sample_n low gloss_adc_load
xadc_rep vrep_out vdd 0 low sample_n low gloss_adc_load
.ends gloss_model_fixture
