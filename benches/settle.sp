settle: adc reading 500 ns after a 70 to 150 mV peak step and back, at 0.5 GHz
.include $ROOT/spice/gloss_top.spice
.include $ROOT/spice/gloss_afe.spice
.include $ROOT/spice/gloss_logic.spice
.include $ROOT/benches/bench_env.spice
.include $ROOT/benches/adc_load.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* newton tolerance below 1e-5 leaves a false dc at the rf gate
.options reltol=1e-5

* the supplies start at full value, from an operating point: from the ramp ngspice stalled
* within 60 ns at ss_85C_1v62, with or without uic
xenv vdd dvdd iref clk rst_n cal sample sample_n reset gloss_bench_env adc_start=49u supply_start=1
xtop vdd dvdd 0 rf_tap iref clk rst_n cal vout vrep_out cal_done
+ code0 code1 code2 code3 code4 code5 code6 gloss_top
xadc_out vout vdd 0 sample sample_n reset gloss_adc_load
xadc_rep vrep_out vdd 0 sample sample_n reset gloss_adc_load

* settling is a baseband property, so the drive is at the bottom of the band, where a
* transient is four times cheaper; each step falls 502 ns before an adc window closes,
* and its final level is held 3.5 us after it
vbase rf_source s1 sin(0 0.14 0.5G 50.6u)
vup s1 s2 sin(0 0.16 0.5G 51.598u)
vdown s2 0 sin(0 -0.16 0.5G 55.598u)
rsource rf_source rf_tap 50
rterm rf_tap 0 50

.control
set num_threads=1
save vout vrep_out cal_done xadc_out.hold xadc_rep.hold

tran 9.7n 59.15u
let held = v(xadc_out.hold) - v(xadc_rep.hold)
let rise_step_us = 51.598
let rise_close_us = 52.1
let rise_final_close_us = 55.1
let fall_step_us = 55.598
let fall_close_us = 56.1
let fall_final_close_us = 59.1
meas tran cal_done_v find v(cal_done) at=48.9u
meas tran rise_at find held at=52.3u
meas tran rise_final find held at=55.3u
meas tran fall_at find held at=56.3u
meas tran fall_final find held at=59.15u
echo "cal_done_v = $&cal_done_v"
echo "rise_step_us = $&rise_step_us"
echo "rise_close_us = $&rise_close_us"
echo "rise_final_close_us = $&rise_final_close_us"
echo "fall_step_us = $&fall_step_us"
echo "fall_close_us = $&fall_close_us"
echo "fall_final_close_us = $&fall_final_close_us"
echo "rise_at = $&rise_at"
echo "rise_final = $&rise_final"
echo "fall_at = $&fall_at"
echo "fall_final = $&fall_final"

* vout - vrep_out from 0.1 us before each step to 1.4 us after it, for the datasheet's curve;
* the adc kicks at each window show in it
let out = v(vout) - v(vrep_out)
foreach step_us 51.598 55.598
  let index = -5
  repeat 76
    let at_time = $step_us * 1e-6 + index * 20e-9
    meas tran curve_point find out at=$&at_time
    echo "curve $step_us $&index $&curve_point"
    let index = index + 1
  end
end
.endc
.end
