model_compare: output at 100 mV peak at 2 GHz, code fixed, against the model
.include header.spice
.include cells.spice
.include $ROOT/spice/gloss_afe.spice
.include $ROOT/benches/model_fixture.spice
.include $ROOT/benches/adc_load.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.options reltol=1e-5
.param code=64 half=0

vsupply vdd 0 {vdd}
vdigital dvdd 0 {dvdd}
xfixture vdd dvdd rf_tap vout vrep_out gloss_model_fixture

vlevel rf_source 0 sin(0 0.2 2G 0)
rsource rf_source rf_tap 50
rterm rf_tap 0 50

.control
set num_threads=1
save vout vrep_out
tran 1n 1.2u
let out = v(vout) - v(vrep_out)
meas tran early_100 avg out from=0.7u to=0.95u
meas tran lvl_100 avg out from=0.95u to=1.2u
echo "early_100 = $&early_100"
echo "lvl_100 = $&lvl_100"
.endc
.end
