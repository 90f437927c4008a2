chain: whole detector from a supply ramp, calibration, then 0 to 180 mV peak at 2 GHz (f_rf)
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

* the band's ends are run with --at f_rf=0.5e9 and 3e9, whose periods also divide the start times
.param f_rf=2e9

* 50 Ohm source into 50 Ohm at the tap; each source adds one step of the peak
* amplitude at the tap, on a whole number of rf periods. A level starts 0.5 us
* before the adc window that holds it and is averaged over the 0.25 us before the
* window opens.
vstep1 rf_source s1 sin(0 0.04 {f_rf} 28.5u)
vstep2 s1 s2 sin(0 0.10 {f_rf} 29.5u)
vstep3 s2 s3 sin(0 0.04 {f_rf} 30.5u)
vstep4 s3 s4 sin(0 0.04 {f_rf} 31.5u)
vstep5 s4 s5 sin(0 0.04 {f_rf} 32.5u)
vstep6 s5 s6 sin(0 0.04 {f_rf} 33.5u)
vstep7 s6 0 sin(0 0.06 {f_rf} 34.5u)
rsource rf_source rf_tap 50
rterm rf_tap 0 50

.control
set num_threads=1
save vout vrep_out cal_done xadc_out.hold xadc_rep.hold
tran 9.7n 35.15u
let out = v(vout) - v(vrep_out)
let held = v(xadc_out.hold) - v(xadc_rep.hold)
meas tran cal_done_v find v(cal_done) at=27.9u
meas tran lvl_000 avg out from=27.5u to=27.99u
meas tran lvl_020 avg out from=28.75u to=28.99u
meas tran lvl_070 avg out from=29.75u to=29.99u
meas tran lvl_090 avg out from=30.75u to=30.99u
meas tran lvl_110 avg out from=31.75u to=31.99u
meas tran lvl_130 avg out from=32.75u to=32.99u
meas tran lvl_150 avg out from=33.75u to=33.99u
meas tran lvl_180 avg out from=34.75u to=34.99u
meas tran held_000 find held at=28.3u
meas tran held_020 find held at=29.3u
meas tran held_070 find held at=30.3u
meas tran held_090 find held at=31.3u
meas tran held_110 find held at=32.3u
meas tran held_130 find held at=33.3u
meas tran held_150 find held at=34.3u
meas tran held_180 find held at=35.15u
echo "cal_done_v = $&cal_done_v"
echo "lvl_000 = $&lvl_000"
echo "lvl_020 = $&lvl_020"
echo "lvl_070 = $&lvl_070"
echo "lvl_090 = $&lvl_090"
echo "lvl_110 = $&lvl_110"
echo "lvl_130 = $&lvl_130"
echo "lvl_150 = $&lvl_150"
echo "lvl_180 = $&lvl_180"
echo "held_000 = $&held_000"
echo "held_020 = $&held_020"
echo "held_070 = $&held_070"
echo "held_090 = $&held_090"
echo "held_110 = $&held_110"
echo "held_130 = $&held_130"
echo "held_150 = $&held_150"
echo "held_180 = $&held_180"
* what each adc input holds once the window of each level has closed
let k = 0
foreach level 000 020 070 090 110 130 150 180
  let t = 28.14e-6 + k * 1e-6
  meas tran out_held find v(xadc_out.hold) at=$&t
  meas tran rep_held find v(xadc_rep.hold) at=$&t
  echo "held_out_$level = $&out_held"
  echo "held_rep_$level = $&rep_held"
  let k = k + 1
end
.endc
.end
