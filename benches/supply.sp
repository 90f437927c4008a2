supply: analog top with the controller in d_cosim, calibrating with no rf, then detecting 100 mV peak at 2 GHz
.include header.spice
.include cells.spice
.include $ROOT/spice/gloss_top.spice
.include $ROOT/spice/gloss_afe.spice
.include $ROOT/spice/gloss_logic.spice
.include $ROOT/benches/bench_env.spice
.include $ROOT/benches/adc_load.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* newton tolerance below 1e-5 leaves a false dc at the rf gate
.options reltol=1e-5

xenv vdd dvdd iref clk rst_n cal sample_clock sample_n_clock reset_clock gloss_bench_env adc_start=1u
xtop vdd dvdd 0 rf_tap iref clk rst_n cal vout vrep_out cal_done
+ code0 code1 code2 code3 code4 code5 code6 gloss_top
xadc_out vout vdd 0 sample sample_n reset gloss_adc_load
xadc_rep vrep_out vdd 0 sample sample_n reset gloss_adc_load

* time since cal_done rose, at 1 V/us. The adc and the rf source wait for it, as the
* integration rules ask, so the windows follow the length of the calibration. cal falls
* at 7 us in the bench environment, long before any calibration can end.
btimer 0 timer i = (time > 7.5u && v(cal_done) > 0.5 * v(dvdd)) ? 1u : 0
ctimer timer 0 1p
rtimer timer 0 1T

* adc from 10 ns after cal_done
bsample sample 0 v = v(sample_clock) * min(max(100 * v(timer) - 1, 0), 1)
bsample_n sample_n 0 v = v(vdd) - (v(vdd) - v(sample_n_clock)) * min(max(100 * v(timer) - 1, 0), 1)
breset reset 0 v = v(reset_clock) * min(max(100 * v(timer) - 1, 0), 1)

* rf from 1 us after cal_done over a 20 ns ramp, 50 Ohm source into 50 Ohm at the tap
brf rf_source 0 v = 0.2 * min(max(50 * v(timer) - 50, 0), 1) * sin(2 * pi * 2e9 * time)
rsource rf_source rf_tap 50
rterm rf_tap 0 50

.control
set num_threads=1
save cal_done dvdd timer rf_tap xtop.half v.xenv.vsupply#branch v.xenv.vdigital#branch

* the detecting window is one adc period, from 0.3 us after the rf has risen
stop when v(timer) > 2.35
tran 9.7n 70u
let run_end = time[length(time) - 1]
let half_dvdd = 0.5 * v(dvdd)[length(time) - 1]
meas tran search_start when v(xtop.half)=$&half_dvdd rise=1
meas tran search_end when v(cal_done)=$&half_dvdd rise=1 from=7.5u
let detect_start = search_end + 1.3e-6
let detect_end = search_end + 2.3e-6

meas tran cal_vdd avg v.xenv.vsupply#branch from=$&search_start to=$&search_end
meas tran cal_dvdd avg v.xenv.vdigital#branch from=$&search_start to=$&search_end
meas tran detect_vdd avg v.xenv.vsupply#branch from=$&detect_start to=$&detect_end
meas tran detect_dvdd avg v.xenv.vdigital#branch from=$&detect_start to=$&detect_end
meas tran detect_done_min min v(cal_done) from=$&detect_start to=$&detect_end
meas tran detect_rf_pp pp v(rf_tap) from=$&detect_start to=$&detect_end

echo "measure run_end = $&run_end"
echo "measure half_dvdd = $&half_dvdd"
echo "measure search_start = $&search_start"
echo "measure search_end = $&search_end"
echo "measure detect_end = $&detect_end"
echo "measure cal_vdd = $&cal_vdd"
echo "measure cal_dvdd = $&cal_dvdd"
echo "measure detect_vdd = $&detect_vdd"
echo "measure detect_dvdd = $&detect_dvdd"
echo "measure detect_done_min = $&detect_done_min"
echo "measure detect_rf_pp = $&detect_rf_pp"
.endc
.end
