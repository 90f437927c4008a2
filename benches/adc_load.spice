* sampling adc input, 1 pF reset to ground before each 100 ns sample

.subckt gloss_adc_load in vdd vss sample sample_n reset
xpass_n in sample hold vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpass_p in sample_n hold vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreset hold reset vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold hold vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1
.ends gloss_adc_load
