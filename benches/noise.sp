noise: vout - vrep_out at a fixed code with no rf, its noise spectrum and its supply rejection
.include $ROOT/spice/gloss_afe.spice
.include $ROOT/benches/adc_load.spice

* klu breaks .noise
.options sparse

vsupply vdd 0 dc {vdd} ac 0
iref_source vdd iref 10u
rref_out vdd iref 10meg

* code 64 with the search cells off
vlow low 0 0
vhigh high 0 {vdd}
xafe vdd 0 rf_tap iref vout vrep_out low low low low low low high low low low cmp gloss_afe

* both adc inputs at the end of their sample, switch closed
xadc_out vout vdd 0 high low low gloss_adc_load
xadc_rep vrep_out vdd 0 high low low gloss_adc_load

vrf rf_source 0 dc 0 ac 1
rsource rf_source rf_tap 50
rterm rf_tap 0 50

.control
set num_threads=1
op
let offset_mv = 1000 * (v(vout) - v(vrep_out))
echo "offset_mv = $&offset_mv"
noise v(vout,vrep_out) vrf dec 100 100 1G 1
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
setplot noise2
print all

* supply rejection: 1 V of ripple on vdd, the rf source quiet
alter vrf acmag=0
alter vsupply acmag=1
ac dec 20 1k 100meg
let rejection_db = -db(v(vout) - v(vrep_out))
meas ac psrr_1khz_db find rejection_db at=1k
meas ac psrr_1mhz_db find rejection_db at=1meg
meas ac psrr_worst_db min rejection_db
let near_worst = psrr_worst_db + 0.01
meas ac psrr_worst_hz when rejection_db=near_worst fall=1
echo "psrr_1khz_db = $&psrr_1khz_db"
echo "psrr_1mhz_db = $&psrr_1mhz_db"
echo "psrr_worst_db = $&psrr_worst_db"
echo "psrr_worst_hz = $&psrr_worst_hz"
.endc
.end
