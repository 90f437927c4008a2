GLOSS amplifier open-loop gain, loaded as in the difference amplifier

vdd vdd 0 {vdd}

* 10 uA sunk from ib by an nfet mirror, as the core's amplifier bias
iref vdd ref 10u
xref ref ref 0 0 sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
xsink ib ref 0 0 sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0

* inputs at the replica level, inn held at the output's dc level by a 1 GOhm, 1 F low-pass
vcm cm 0 0.33
vin inp cm dc 0 ac 1
rdc out inn 1g
cdc inn 0 1

xamp vdd 0 inp inn out ib gloss_opamp

* feedback network to the replica level, and the vout follower's input filter
rfb out cm 210k
rfol out fol 8k
cfol fol 0 5p

.control
set num_threads=1
op
print v(out) v(ib) v(inn)
ac dec 20 1 1g
let gain_db = db(v(out))
meas ac dc_gain_db find gain_db at=10
meas ac unity_hz when gain_db=0
let ugf_mhz = unity_hz / 1e6
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
