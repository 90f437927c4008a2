drift: output at 100 mV peak from -20 to 85 C after a trim at 27 C
.include $ROOT/spice/gloss_afe.spice

* newton tolerance below 1e-5 leaves a false dc at the rf gate
.options reltol=1e-5

.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0 c6=1 half_on=1

vsupply vdd 0 {vdd}
iref_source vdd iref 10u
rref_out vdd iref 10meg
vb0 b0 0 {c0*vdd}
vb1 b1 0 {c1*vdd}
vb2 b2 0 {c2*vdd}
vb3 b3 0 {c3*vdd}
vb4 b4 0 {c4*vdd}
vb5 b5 0 {c5*vdd}
vb6 b6 0 {c6*vdd}
vhalf half 0 {half_on*vdd}
vlow low 0 0
xafe vdd 0 rf_tap iref vout vrep_out b0 b1 b2 b3 b4 b5 b6 half low low cmp gloss_afe
cload_out vout 0 1p
cload_rep vrep_out 0 1p

vrf rf_source 0 sin(0 0.2 2G 0.6u)
rsource rf_source rf_tap 50
rterm rf_tap 0 50

* the trim is found at 27 C by a successive approximation on operating points, with
* the half-LSB cell on as in the controller's search; it stands in for the controller,
* whose clocked comparator has no operating point
.control
set num_threads=1
option temp=27
let code = 0
let bit = 6
while bit ge 0
  let trial = code + 2^bit
  let rest = trial
  let k = 0
  while k lt 7
    let value = rest - 2 * floor(rest / 2)
    alterparam c{$&k}=$&value
    let rest = floor(rest / 2)
    let k = k + 1
  end
  reset
  op
  if v(vout) lt v(vrep_out)
    let code = trial
  end
  let bit = bit - 1
end
let rest = code
let k = 0
while k lt 7
  let value = rest - 2 * floor(rest / 2)
  alterparam c{$&k}=$&value
  let rest = floor(rest / 2)
  let k = k + 1
end
alterparam half_on=0
echo "code = $&code"

reset
option temp=-20
tran 9.7n 1.6u
meas tran level avg v(vout) from=1.2u to=1.58u
meas tran reference avg v(vrep_out) from=1.2u to=1.58u
let out_cold = level - reference
echo "out_cold = $&out_cold"

reset
option temp=27
tran 9.7n 1.6u
meas tran level avg v(vout) from=1.2u to=1.58u
meas tran reference avg v(vrep_out) from=1.2u to=1.58u
let out_room = level - reference
echo "out_room = $&out_room"

reset
option temp=85
tran 9.7n 1.6u
meas tran level avg v(vout) from=1.2u to=1.58u
meas tran reference avg v(vrep_out) from=1.2u to=1.58u
let out_hot = level - reference
echo "out_hot = $&out_hot"

.endc
.end
