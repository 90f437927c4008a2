* gloss analog front end

.subckt gloss_afe vdd vss rf_tap iref vout vrep_out b0 b1 b2 b3 b4 b5 b6 half swap strobe cmp_out

xcore vdd vss rf_tap iref vg vgd vgr vrect vrep ib_amp ib_buf ib_dac ib_out gloss_core
* the network's reference is vrep itself, since the adc kicks vrep_out through C2 into
* the op-amp input
xfeedback vrect vrep vrep inp inn amp_out vss gloss_feedback
xopamp vdd vss inp inn amp_out ib_amp gloss_opamp
xbuffer vdd vss vrep vrep_out ib_buf gloss_buffer

* vout through a copy of the vrep_out follower, so that an adc kick on both outputs
* recovers alike and cancels in vout - vrep_out. Its input sits on 5 pF, as vrep sits
* on its hold capacitor, so the kick that the input pair passes back is not left to
* the slow closed loop of the op-amp; 8 kOhm keeps the amplifier's margin above 60 deg.
xfollower vdd vss follower_in vout ib_out gloss_buffer
xr_follower amp_out follower_in vss sky130_fd_pr__res_high_po_1p41 L=33.6 mult=1
xc_follower follower_in vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=4 m=4
xdac vdd vss ib_dac vg vgr vgd b0 b1 b2 b3 b4 b5 b6 half gloss_dac
xcomparator vdd vss vout vrep_out swap strobe cmp_out gloss_comparator

* estimated wiring between the blocks, removed once the top is extracted
cw_vrect vrect vss 15f
cw_vrep vrep vss 15f
cw_inp inp vss 5f
cw_inn inn vss 5f
cw_amp_out amp_out vss 20f
cw_vout vout vss 60f
cw_vrep_out vrep_out vss 60f
cw_vg vg vss 10f
cw_vgd vgd vss 10f
cw_vgr vgr vss 10f
cw_ib_amp ib_amp vss 10f
cw_ib_buf ib_buf vss 10f
cw_ib_dac ib_dac vss 10f
cw_ib_out ib_out vss 10f

.ends gloss_afe
