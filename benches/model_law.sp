model_law: output at 0, 70 and 150 mV peak at 0.5 GHz, code fixed, for the law and the output time constant
.include header.spice
.include cells.spice
.include $ROOT/spice/gloss_afe.spice
.include $ROOT/benches/model_fixture.spice
.include $ROOT/benches/adc_load.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* newton tolerance below 1e-5 leaves a false dc at the rf gate
.options reltol=1e-5
.param code=64 half=0

vsupply vdd 0 {vdd}
vdigital dvdd 0 {dvdd}
xfixture vdd dvdd rf_tap vout vrep_out gloss_model_fixture

* 50 Ohm source into 50 Ohm at the tap, so the source swings twice the tap's peak;
* the law is fitted at the bottom of the band, away from the 2 GHz point it is judged at
vlevel1 rf_source s1 sin(0 0.14 0.5G 0.5u)
vlevel2 s1 0 sin(0 0.16 0.5G 1.5u)
rsource rf_source rf_tap 50
rterm rf_tap 0 50

.control
set num_threads=1
save vout vrep_out
tran 1n 2.5u
let out = v(vout) - v(vrep_out)
meas tran start_000 avg out from=0.1u to=0.3u
meas tran lvl_000 avg out from=0.3u to=0.5u
meas tran lvl_070 avg out from=1.25u to=1.5u
meas tran lvl_150 avg out from=2.25u to=2.5u
let crossing_level = lvl_070 + (1 - exp(-1)) * (lvl_150 - lvl_070)
meas tran step_crossing when out = crossing_level rise = 1 from=1.5u
echo "start_000 = $&start_000"
echo "lvl_000 = $&lvl_000"
echo "lvl_070 = $&lvl_070"
echo "lvl_150 = $&lvl_150"
echo "step_start = 1.5e-6"
echo "step_crossing = $&step_crossing"
.endc
.end
