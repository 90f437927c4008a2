model_tap: coupling ratio from the tap to the rectifier gate, code fixed
.include header.spice
.include cells.spice
.include $ROOT/spice/gloss_afe.spice
.include $ROOT/benches/model_fixture.spice
.include $ROOT/benches/adc_load.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param code=64 half=0

vsupply vdd 0 {vdd}
vdigital dvdd 0 {dvdd}
vtap rf_tap 0 dc 0 ac 1
xfixture vdd dvdd rf_tap vout vrep_out gloss_model_fixture

.control
set num_threads=1
ac dec 40 1meg 4g
let ratio = vm(xfixture.xafe.xcore.gate_d)
meas ac k_0p5 find ratio at=0.5e9
meas ac k_2 find ratio at=2e9
meas ac k_3 find ratio at=3e9
let corner_level = k_2 / sqrt(2)
meas ac f_bias_hz when ratio = corner_level rise = 1
echo "k_0p5 = $&k_0p5"
echo "k_2 = $&k_2"
echo "k_3 = $&k_3"
echo "f_bias_hz = $&f_bias_hz"
.endc
.end
