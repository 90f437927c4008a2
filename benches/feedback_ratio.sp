feedback_ratio: R2 / R1 of both sides of the feedback network, and their mismatch

* each string carries 10 mV per 10 kOhm unit, about the current of a full-scale reading
vrect vrect 0 0.51
vrep vrep 0 0.51
vref vref 0 0.30
vout vout 0 0.30

xdut vrect vrep vref inp inn vout 0 gloss_feedback

.control
set num_threads=1
op
let ratio_a = (v(inp) - v(vref)) / (v(vrect) - v(inp))
let ratio_b = (v(inn) - v(vout)) / (v(vrep) - v(inn))
let ratio_mismatch_pct = 100 * (ratio_a / ratio_b - 1)
echo "ratio_a = $&ratio_a"
echo "ratio_b = $&ratio_b"
echo "ratio_mismatch_pct = $&ratio_mismatch_pct"
.endc
.end
