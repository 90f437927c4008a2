offset noise: noise at the comparator's filtered inputs, front end at code 64 with the search current on
.include header.spice
.include cells.spice
.include $ROOT/spice/gloss_afe.spice
.include $ROOT/benches/bench_env.spice
.include $ROOT/benches/adc_load.spice

* klu breaks .noise
.options sparse

xenv vdd dvdd iref clk rst_n cal sample sample_n reset gloss_bench_env supply_start=1

* code 64, half-LSB cell on, straight inputs, strobe low
xafe vdd 0 rf_tap iref vout vrep_out 0 0 0 0 0 0 dvdd dvdd 0 0 cmp gloss_afe
xadc_out vout vdd 0 sample sample_n reset gloss_adc_load
xadc_rep vrep_out vdd 0 sample sample_n reset gloss_adc_load

vrf rf_source 0 0
rsource rf_source rf_tap 50
rterm rf_tap 0 50

* the transient's injection, a norton current behind the comparator's input resistor
vdecision decision 0 dc 0 ac 1
gdecision 0 xafe.xcomparator.fp decision 0 10u

.control
set num_threads=1
op
noise v(xafe.xcomparator.fp,xafe.xcomparator.fn) vdecision dec 50 10k 1G 1
setplot noise1
let injection_gain = onoise_spectrum / inoise_spectrum
wrdata injection_gain.txt injection_gain
setplot noise2
let comparator_noise_uv = 1e6 * onoise_total
echo "comparator_noise_uv = $&comparator_noise_uv"
.endc
.end
