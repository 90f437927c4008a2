supply_logic: controller cell netlist alone at 10 MHz, idle after reset, then through the start of a search
.include header.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/logic/gloss_cal_cells.spice

* reltol stays at the header's 1e-4. At 1e-5 both mean currents came out 1 to 1.5% lower
* (0.06 uA) and the run took twice as long.

vdigital dvdd 0 {dvdd}

* clock and controls through 50 Ohm, 1 ns edges
vclk clk_source 0 pulse(0 {dvdd} 50n 1n 1n 49n 100n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 0.12u 0 0.121u {dvdd})
rrst rst_source rst_n 50
vcal cal_source 0 pwl(0 0 0.77u 0 0.771u {dvdd})
rcal cal_source cal 50

* comparator output, still while idle, then a square wave off the decision grid so that
* decisions differ. Its edges fall 20 ns ahead of a clock edge.
vcmp cmp_source 0 pulse(0 {dvdd} 0.83u 1n 1n 0.85u 1.7u)
rcmp cmp_source cmp 50

xcal dvdd 0 clk rst_n cal cmp code0 code1 code2 code3 code4 code5 code6 half swap strobe cal_done
+ gloss_cal

* the controller's output drivers, one on each output and two on each code bit, on dvdd;
* the analog top's run has bridges in their place
xb0 code0 0 0 dvdd dvdd b0 sky130_fd_sc_hd__buf_2
xb1 code1 0 0 dvdd dvdd b1 sky130_fd_sc_hd__buf_2
xb2 code2 0 0 dvdd dvdd b2 sky130_fd_sc_hd__buf_2
xb3 code3 0 0 dvdd dvdd b3 sky130_fd_sc_hd__buf_2
xb4 code4 0 0 dvdd dvdd b4 sky130_fd_sc_hd__buf_2
xb5 code5 0 0 dvdd dvdd b5 sky130_fd_sc_hd__buf_2
xb6 code6 0 0 dvdd dvdd b6 sky130_fd_sc_hd__buf_2
xcode0 code0 0 0 dvdd dvdd code0_out sky130_fd_sc_hd__buf_2
xcode1 code1 0 0 dvdd dvdd code1_out sky130_fd_sc_hd__buf_2
xcode2 code2 0 0 dvdd dvdd code2_out sky130_fd_sc_hd__buf_2
xcode3 code3 0 0 dvdd dvdd code3_out sky130_fd_sc_hd__buf_2
xcode4 code4 0 0 dvdd dvdd code4_out sky130_fd_sc_hd__buf_2
xcode5 code5 0 0 dvdd dvdd code5_out sky130_fd_sc_hd__buf_2
xcode6 code6 0 0 dvdd dvdd code6_out sky130_fd_sc_hd__buf_2
xhalf half 0 0 dvdd dvdd half_out sky130_fd_sc_hd__buf_2
xswap swap 0 0 dvdd dvdd swap_out sky130_fd_sc_hd__buf_2
xstrobe strobe 0 0 dvdd dvdd strobe_out sky130_fd_sc_hd__buf_2
xcal_done cal_done 0 0 dvdd dvdd cal_done_out sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save dvdd half strobe cal_done vdigital#branch

* A run to cal_done would take over half an hour. The controller idles after reset as it
* does after cal_done, with busy low and every flop clocked on unchanged data, so the idle
* window is five cycles after reset. The search window is 20 cycles from the first count,
* with the first strobe and decision.
tran 10n 3.25u
let run_end = time[length(time) - 1]
let half_dvdd = 0.5 * v(dvdd)[length(time) - 1]
let window_end = 3.22e-6
meas tran idle_dvdd avg vdigital#branch from=0.22u to=0.72u
meas tran search_dvdd avg vdigital#branch from=1.22u to=$&window_end
meas tran idle_half_max max v(half) from=0.22u to=0.72u
meas tran search_half_min min v(half) from=1.22u to=$&window_end
meas tran search_strobe_max max v(strobe) from=1.22u to=$&window_end
meas tran cal_done_max max v(cal_done) from=0.22u to=$&window_end

echo "measure run_end = $&run_end"
echo "measure half_dvdd = $&half_dvdd"
echo "measure window_end = $&window_end"
echo "measure idle_dvdd = $&idle_dvdd"
echo "measure search_dvdd = $&search_dvdd"
echo "measure idle_half_max = $&idle_half_max"
echo "measure search_half_min = $&search_half_min"
echo "measure search_strobe_max = $&search_strobe_max"
echo "measure cal_done_max = $&cal_done_max"
.endc
.end
