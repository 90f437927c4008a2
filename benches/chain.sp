chain: whole detector from a supply ramp, calibration, then 0 to 180 mV peak at 2 GHz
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

* 50 Ohm source into 50 Ohm at the tap; each source adds one step of the peak
* amplitude at the tap and starts on a whole number of rf periods. The adc samples
* at the start of every microsecond, so each window ends before the next sample.
vstep1 rf_source s1 sin(0 0.04 2G 49u)
vstep2 s1 s2 sin(0 0.10 2G 50u)
vstep3 s2 s3 sin(0 0.04 2G 50.5u)
vstep4 s3 s4 sin(0 0.04 2G 51u)
vstep5 s4 s5 sin(0 0.04 2G 51.5u)
vstep6 s5 s6 sin(0 0.04 2G 52u)
vstep7 s6 0 sin(0 0.06 2G 52.5u)
rsource rf_source rf_tap 50
rterm rf_tap 0 50

.control
set num_threads=1
save vout vrep_out cal_done rf_tap
tran 9.7n 53u
let out = v(vout) - v(vrep_out)
meas tran cal_done_v find v(cal_done) at=47.9u
meas tran lvl_000 avg out from=48.3u to=48.98u
meas tran lvl_020 avg out from=49.3u to=49.98u
meas tran lvl_070 avg out from=50.36u to=50.49u
meas tran lvl_090 avg out from=50.86u to=50.99u
meas tran lvl_110 avg out from=51.36u to=51.49u
meas tran lvl_130 avg out from=51.86u to=51.99u
meas tran lvl_150 avg out from=52.36u to=52.49u
meas tran lvl_180 avg out from=52.86u to=52.99u
meas tran tap_180 pp v(rf_tap) from=52.86u to=52.99u
echo "cal_done_v = $&cal_done_v"
echo "lvl_000 = $&lvl_000"
echo "lvl_020 = $&lvl_020"
echo "lvl_070 = $&lvl_070"
echo "lvl_090 = $&lvl_090"
echo "lvl_110 = $&lvl_110"
echo "lvl_130 = $&lvl_130"
echo "lvl_150 = $&lvl_150"
echo "lvl_180 = $&lvl_180"
.endc
.end
