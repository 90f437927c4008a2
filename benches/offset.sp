offset: output before and after calibration, and the rise for 20 mV peak at 2 GHz
.include $ROOT/spice/gloss_top.spice
.include $ROOT/spice/gloss_afe.spice
.include $ROOT/spice/gloss_logic.spice
.include $ROOT/benches/bench_env.spice
.include $ROOT/benches/adc_load.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* newton tolerance below 1e-5 leaves a false dc at the rf gate
.options reltol=1e-5

xenv vdd dvdd iref clk rst_n cal sample sample_n reset gloss_bench_env
xtop vdd dvdd 0 rf_tap iref clk rst_n cal vout vrep_out cal_done gloss_top
xadc_out vout vdd 0 sample sample_n reset gloss_adc_load
xadc_rep vrep_out vdd 0 sample sample_n reset gloss_adc_load

vstep rf_source 0 sin(0 0.04 2G 49u)
rsource rf_source rf_tap 50
rterm rf_tap 0 50

.control
set num_threads=1
save vout vrep_out cal_done dvdd xtop.b0 xtop.b1 xtop.b2 xtop.b3 xtop.b4 xtop.b5 xtop.b6
tran 9.7n 49.5u
let out = v(vout) - v(vrep_out)
meas tran cal_done_v find v(cal_done) at=47.9u
meas tran raw_v avg out from=4.3u to=4.98u
meas tran lvl_000 avg out from=48.3u to=48.98u
meas tran lvl_020 avg out from=49.3u to=49.49u
let bits = v(xtop.b0) + 2*v(xtop.b1) + 4*v(xtop.b2) + 8*v(xtop.b3) + 16*v(xtop.b4) + 32*v(xtop.b5) + 64*v(xtop.b6)
meas tran code_v find bits at=47.9u
meas tran dvdd_v find v(dvdd) at=47.9u
let code = floor(code_v / dvdd_v + 0.5)
let raw_mv = 1000 * raw_v
echo "cal_done_v = $&cal_done_v"
echo "lvl_000 = $&lvl_000"
echo "lvl_020 = $&lvl_020"
echo "raw_offset_mv = $&raw_mv"
echo "code = $&code"
.endc
.end
