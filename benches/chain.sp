chain: whole detector, calibration, then 0 to 180 mV peak at 2 GHz (f_rf)
.include $ROOT/spice/gloss_top.spice
.include $ROOT/spice/gloss_afe.spice
.include $ROOT/spice/gloss_logic.spice
.include $ROOT/benches/bench_env.spice
.include $ROOT/benches/adc_load.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* newton tolerance below 1e-5 leaves a false dc at the rf gate
.options reltol=1e-5

* the supplies start at full value, from an operating point: from the ramp ngspice stalled
* within 60 ns at one corner or another, with or without uic

* levels 600 ns apart, each changed 594 ns before the adc window that holds it closes
xenv vdd dvdd iref clk rst_n cal sample sample_n reset gloss_bench_env adc_start=49u
+ adc_period=0.6u adc_reset=0.3u supply_start=1
xtop vdd dvdd 0 rf_tap iref clk rst_n cal vout vrep_out cal_done
+ code0 code1 code2 code3 code4 code5 code6 gloss_top
xadc_out vout vdd 0 sample sample_n reset gloss_adc_load
xadc_rep vrep_out vdd 0 sample sample_n reset gloss_adc_load

* the band's ends are run with --at f_rf=0.5e9 and 3e9, whose periods also divide the start times
.param f_rf=2e9

* 50 Ohm source into 50 Ohm at the tap; each source adds one step of the peak
* amplitude at the tap, on a whole number of rf periods. A level starts 6 ns after
* the previous window closes, 494 ns before its own window opens, and is averaged
* over the 0.25 us before that window opens.
vstep1 rf_source s1 sin(0 0.04 {f_rf} 49.106u)
vstep2 s1 s2 sin(0 0.10 {f_rf} 49.706u)
vstep3 s2 s3 sin(0 0.04 {f_rf} 50.306u)
vstep4 s3 s4 sin(0 0.04 {f_rf} 50.906u)
vstep5 s4 s5 sin(0 0.04 {f_rf} 51.506u)
vstep6 s5 s6 sin(0 0.04 {f_rf} 52.106u)
vstep7 s6 0 sin(0 0.06 {f_rf} 52.706u)
rsource rf_source rf_tap 50
rterm rf_tap 0 50

.control
set num_threads=1
save vout vrep_out cal_done xadc_out.hold xadc_rep.hold dvdd code0 code1 code2 code3 code4 code5 code6
tran 9.7n 53.35u
let out = v(vout) - v(vrep_out)
let held = v(xadc_out.hold) - v(xadc_rep.hold)
meas tran cal_done_v find v(cal_done) at=48.9u
echo "cal_done_v = $&cal_done_v"

* final code at the ports
let bits = v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5) + 64*v(code6)
meas tran code_v find bits at=48.9u
meas tran dvdd_v find v(dvdd) at=48.9u
let code = floor(code_v / dvdd_v + 0.5)
echo "code = $&code"

* each level before its window, what the adc holds after it, and each input's own hold
let k = 0
foreach level 000 020 070 090 110 130 150 180
  let window = 49e-6 + k * 0.6e-6
  let from = window - 0.25e-6
  let to = window - 0.01e-6
  let after = window + 0.14e-6
  meas tran level_v avg out from=$&from to=$&to
  meas tran held_v find held at=$&after
  meas tran out_held find v(xadc_out.hold) at=$&after
  meas tran rep_held find v(xadc_rep.hold) at=$&after
  echo "lvl_$level = $&level_v"
  echo "held_$level = $&held_v"
  echo "held_out_$level = $&out_held"
  echo "held_rep_$level = $&rep_held"
  let k = k + 1
end
.endc
.end
