* supplies, reference, clock and controls shared by the whole-circuit benches
* supplies ramp in 1 us, rst_n releases at 2 us, cal is held from 5 to 7 us, after the
* 20 pF dac bias line has settled. supply_start = 1 starts the supplies at their full
* value, from an operating point.

.subckt gloss_bench_env vdd dvdd iref clk rst_n cal sample sample_n reset adc_start=27u supply_start=0
+ adc_period=1u adc_reset=0.4u
vsupply vdd 0 pwl(0 {supply_start * vdd} 1u {vdd})
vdigital dvdd 0 pwl(0 {supply_start * dvdd} 1u {dvdd})

* 10 uA reference from a pfet mirror on the same supply, so that it has a finite
* output resistance and cannot pull iref above vdd while the bias starts
iref_set ref_diode 0 10u
xref_diode ref_diode ref_diode vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0
xref_out iref ref_diode vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0

* 10 MHz clock and controls through 50 Ohm, 1 ns edges
vclk clk_source 0 pulse(0 {dvdd} 0.5u 1n 1n 49n 100n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 2u 0 2.001u {dvdd})
rrst rst_source rst_n 50
vcal cal_source 0 pwl(0 0 5u 0 5.001u {dvdd} 7u {dvdd} 7.001u 0)
rcal cal_source cal 50

* adc sampling: the chip's adc is idle while cal_done is low, so it starts at
* adc_start, after the calibration; then a 100 ns sample every adc_period, with the
* input reset for adc_reset until 100 ns before each sample
vsample sample 0 pulse(0 {vdd} {adc_start} 1n 1n 98n {adc_period})
vsample_n sample_n 0 pulse({vdd} 0 {adc_start} 1n 1n 98n {adc_period})
vreset reset 0 pulse(0 {vdd} {adc_start - 0.1u - adc_reset} 1n 1n {adc_reset - 2n} {adc_period})
.ends gloss_bench_env
