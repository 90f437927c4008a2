model_trim: output and replica level with no rf at codes 64, 33 and 94, for the trim step and the offset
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
rterm rf_tap 0 25

* 33 and 94 differ in every bit, so their step is the mean step of the whole dac
.control
set num_threads=1
foreach value 64 33 94
  alterparam code = $value
  reset
  op
  let out = v(vout) - v(vrep_out)
  let rep = v(vrep_out)
  echo "out_$value = $&out"
  echo "rep_$value = $&rep"
  destroy all
end
.endc
.end
