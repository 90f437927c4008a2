* gloss analog front end

.subckt gloss_afe vdd vss rf_tap iref vout vrep_out b0 b1 b2 b3 b4 b5 b6 half swap strobe cmp_out

xcore vdd vss rf_tap iref vg vgd vgr vrect vrep ib_amp ib_buf ib_dac gloss_core
xfeedback vrect vrep vrep_out inp inn vout vss gloss_feedback
xopamp vdd vss inp inn vout ib_amp gloss_opamp
xbuffer vdd vss vrep vrep_out ib_buf gloss_buffer
xdac vdd vss ib_dac vg vgr vgd b0 b1 b2 b3 b4 b5 b6 half gloss_dac
xcomparator vdd vss vout vrep_out swap strobe cmp_out gloss_comparator

* estimated wiring between the blocks, removed once the top is extracted
cw_vrect vrect vss 15f
cw_vrep vrep vss 15f
cw_inp inp vss 5f
cw_inn inn vss 5f
cw_vout vout vss 60f
cw_vrep_out vrep_out vss 60f
cw_vg vg vss 10f
cw_vgd vgd vss 10f
cw_vgr vgr vss 10f
cw_ib_amp ib_amp vss 10f
cw_ib_buf ib_buf vss 10f
cw_ib_dac ib_dac vss 10f

.ends gloss_afe
