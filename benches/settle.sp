settle: output 500 ns after a 70 to 150 mV peak step and back, at 2 GHz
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

* 70 mV peak from 49 us, 150 mV from 50 us, 70 mV again from 51 us; the adc
* samples at each step
vbase rf_source s1 sin(0 0.14 2G 49u)
vup s1 s2 sin(0 0.16 2G 50u)
vdown s2 0 sin(0 -0.16 2G 51u)
rsource rf_source rf_tap 50
rterm rf_tap 0 50

.control
set num_threads=1
save vout vrep_out cal_done
tran 9.7n 52u
let out = v(vout) - v(vrep_out)
meas tran cal_done_v find v(cal_done) at=47.9u
meas tran rise_at avg out from=50.49u to=50.51u
meas tran rise_final avg out from=50.86u to=50.99u
meas tran fall_at avg out from=51.49u to=51.51u
meas tran fall_final avg out from=51.86u to=51.99u
echo "cal_done_v = $&cal_done_v"
echo "rise_at = $&rise_at"
echo "rise_final = $&rise_final"
echo "fall_at = $&fall_at"
echo "fall_final = $&fall_final"
.endc
.end
