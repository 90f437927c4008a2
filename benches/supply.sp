supply: current from every supply, calibrated and detecting 100 mV peak at 2 GHz
.include $ROOT/spice/gloss_top.spice
.include $ROOT/spice/gloss_afe.spice
.include $ROOT/spice/gloss_logic.spice
.include $ROOT/benches/bench_env.spice
.include $ROOT/benches/adc_load.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.options reltol=1e-5

xenv vdd dvdd iref clk rst_n cal sample sample_n reset gloss_bench_env adc_start=28u
xtop vdd dvdd 0 rf_tap iref clk rst_n cal vout vrep_out cal_done gloss_top
xadc_out vout vdd 0 sample sample_n reset gloss_adc_load
xadc_rep vrep_out vdd 0 sample sample_n reset gloss_adc_load

vrf rf_source 0 sin(0 0.2 2G 28u)
rsource rf_source rf_tap 50
rterm rf_tap 0 50

.control
set num_threads=1
save cal_done dvdd v.xenv.vsupply#branch v.xenv.vdigital#branch
tran 9.7n 29.3u
meas tran cal_done_v find v(cal_done) at=27.9u
meas tran i_analog avg v.xenv.vsupply#branch from=28.3u to=29.29u
meas tran i_digital avg v.xenv.vdigital#branch from=28.3u to=29.29u
let idd_ua = -1e6 * (i_analog + i_digital)
if cal_done_v > 0.5 * v(dvdd)[length(time) - 1]
  echo "idd_ua = $&idd_ua"
else
  echo "calibration had not finished"
end
.endc
.end
