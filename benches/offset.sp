offset: output before and after calibration, and the rise for 20 mV peak at 0.5 GHz
.include $ROOT/spice/gloss_top.spice
.include $ROOT/spice/gloss_afe.spice
.include $ROOT/spice/gloss_logic.spice
.include $ROOT/benches/bench_env.spice
.include $ROOT/benches/adc_load.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* newton tolerance below 1e-5 leaves a false dc at the rf gate
.options reltol=1e-5

xenv vdd dvdd iref clk rst_n cal sample sample_n reset gloss_bench_env adc_start=28u
xtop vdd dvdd 0 rf_tap iref clk rst_n cal vout vrep_out cal_done gloss_top
xadc_out vout vdd 0 sample sample_n reset gloss_adc_load
xadc_rep vrep_out vdd 0 sample sample_n reset gloss_adc_load

* the 20 mV level starts 0.6 us before the close of the adc window that holds it. It is
* driven at the bottom of the band, where a transient is four times cheaper, and its rise
* is about 3% below the rise at 2 GHz, which errs toward a larger residual ratio.
vstep rf_source 0 sin(0 0.04 0.5G 28.5u)
rsource rf_source rf_tap 50
rterm rf_tap 0 50

.control
set num_threads=1
save vout vrep_out cal_done dvdd xadc_out.hold xadc_rep.hold xtop.b0 xtop.b1 xtop.b2 xtop.b3 xtop.b4 xtop.b5 xtop.b6
tran 9.7n 29.15u
let out = v(vout) - v(vrep_out)
let held = v(xadc_out.hold) - v(xadc_rep.hold)
meas tran cal_done_v find v(cal_done) at=27.9u
meas tran raw_v avg out from=4.3u to=4.98u
meas tran lvl_000 avg out from=27.5u to=27.99u
meas tran lvl_020 avg out from=28.75u to=28.99u
meas tran held_000 find held at=28.3u
meas tran held_020 find held at=29.15u
let bits = v(xtop.b0) + 2*v(xtop.b1) + 4*v(xtop.b2) + 8*v(xtop.b3) + 16*v(xtop.b4) + 32*v(xtop.b5) + 64*v(xtop.b6)
meas tran code_v find bits at=27.9u
meas tran dvdd_v find v(dvdd) at=27.9u
let code = floor(code_v / dvdd_v + 0.5)
let raw_mv = 1000 * raw_v
echo "cal_done_v = $&cal_done_v"
echo "lvl_000 = $&lvl_000"
echo "lvl_020 = $&lvl_020"
echo "held_000 = $&held_000"
echo "held_020 = $&held_020"
echo "raw_offset_mv = $&raw_mv"
echo "code = $&code"
* what each adc input holds once the window of each level has closed
let k = 0
foreach level 000 020
  let t = 28.14e-6 + k * 1e-6
  meas tran out_held find v(xadc_out.hold) at=$&t
  meas tran rep_held find v(xadc_rep.hold) at=$&t
  echo "held_out_$level = $&out_held"
  echo "held_rep_$level = $&rep_held"
  let k = k + 1
end
.endc
.end
