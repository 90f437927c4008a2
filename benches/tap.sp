tap: input capacitance of the rf tap, coupling capacitor and gate bias included
.include $ROOT/spice/gloss_afe.spice

vsupply vdd 0 {vdd}
iref_source vdd iref 10u
rref_out vdd iref 10meg
vlow low 0 0
vhigh high 0 {vdd}
vtap rf_tap 0 dc 0 ac 1
xafe vdd 0 rf_tap iref vout vrep_out low low low low low low high low low low cmp gloss_afe

.control
set num_threads=1
ac lin 11 0.5G 3G
let cin = -imag(i(vtap)) / (2 * pi * frequency)
let cin_ff = 1e15 * vecmax(cin)
let cin_2g_ff = 1e15 * cin[6]
echo "cin_ff = $&cin_ff"
echo "cin_2g_ff = $&cin_2g_ff"
.endc
.end
