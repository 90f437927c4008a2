offset: output before and after calibration, the rise for 20 mV peak at 0.5 GHz, then 70 to 150 mV peak at f_rf
.include header.spice
.include cells.spice
.include $ROOT/spice/gloss_top.spice
.include $ROOT/spice/gloss_afe.spice
.include $ROOT/spice/gloss_logic.spice
.include $ROOT/benches/bench_env.spice
.include $ROOT/benches/adc_load.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include bench_parameters.spice

* newton tolerance below 1e-5 leaves a false dc at the rf gate
.options reltol=1e-5

xenv vdd dvdd iref clk rst_n cal sample sample_n reset gloss_bench_env adc_start=49u
xtop vdd dvdd 0 rf_tap iref clk rst_n cal vout vrep_out cal_done
+ code0 code1 code2 code3 code4 code5 code6 gloss_top
xadc_out vout vdd 0 sample sample_n reset gloss_adc_load
xadc_rep vrep_out vdd 0 sample sample_n reset gloss_adc_load

* the 20 mV level starts 0.6 us before the close of the adc window that holds it. It is
* driven at the bottom of the band, where a transient is four times cheaper, and its rise
* is about 3% below the rise at 2 GHz, which errs toward a larger residual ratio.
vstep rf_source s1 sin(0 0.04 0.5G 49.5u)

* the law levels, one an adc period, each changed 6 ns after the previous window closes
* and read over the 0.25 us before its own window opens. The 20 mV source is cancelled
* by its own negative on a whole period, and each law source adds one step of the peak
* amplitude at the tap, all starting on whole periods of f_rf (the bench's .param file).
vstop s1 s2 sin(0 -0.04 0.5G 50.106u)
vlaw070 s2 s3 sin(0 0.14 {f_rf} 50.106u)
vlaw090 s3 s4 sin(0 0.04 {f_rf} 51.106u)
vlaw110 s4 s5 sin(0 0.04 {f_rf} 52.106u)
vlaw130 s5 s6 sin(0 0.04 {f_rf} 53.106u)
vlaw150 s6 0 sin(0 0.04 {f_rf} 54.106u)
rsource rf_source rf_tap 50
rterm rf_tap 0 50

* decision noise: random values held for 137.3 ns behind the comparator's input resistor,
* added as their norton current into the filtered node, and sized by offset_noise.sp at
* the same corner and sample. The steps fall off the clock grid, because a step on a clock
* edge stopped a run with "timestep too small".
vdecision decision 0 dc 0 trrandom(2 137.3n 4.0123u {decision_sigma} 0)
gdecision 0 xtop.xafe.xcomparator.fp decision 0 10u

.control
set num_threads=1
save vout vrep_out cal_done dvdd xadc_out.hold xadc_rep.hold code0 code1 code2 code3 code4 code5 code6
tran 9.7n 55u
let out = v(vout) - v(vrep_out)
let held = v(xadc_out.hold) - v(xadc_rep.hold)
meas tran cal_done_v find v(cal_done) at=48.9u
meas tran raw_v avg out from=4.3u to=4.98u
meas tran lvl_000 avg out from=48.5u to=48.99u
meas tran lvl_020 avg out from=49.75u to=49.99u
meas tran held_000 find held at=49.3u
meas tran held_020 find held at=50.15u
let bits = v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5) + 64*v(code6)
meas tran code_v find bits at=48.9u
meas tran dvdd_v find v(dvdd) at=48.9u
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
  let t = 49.14e-6 + k * 1e-6
  meas tran out_held find v(xadc_out.hold) at=$&t
  meas tran rep_held find v(xadc_rep.hold) at=$&t
  echo "held_out_$level = $&out_held"
  echo "held_rep_$level = $&rep_held"
  let k = k + 1
end
let k = 0
foreach level 070 090 110 130 150
  let from = 50.75e-6 + k * 1e-6
  let to = from + 0.24e-6
  meas tran level_v avg out from=$&from to=$&to
  echo "lvl_$level = $&level_v"
  let k = k + 1
end
.endc
.end
