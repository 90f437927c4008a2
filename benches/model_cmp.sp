model_cmp: comparator input low-pass, 10 mV step with the strobe held low
.include header.spice
.include cells.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vsupply vdd 0 {vdd}
vdigital dvdd 0 {dvdd}

* inputs at the common mode of vout through about 1 kOhm, the followers' output resistance
vcommon common 0 0.3
vstep step_p common pulse(0 10m 10n 1n 1n 10u 20u)
xsource_p step_p inp 0 sky130_fd_pr__res_high_po_1p41 l=4 mult=1
xsource_n common inn 0 sky130_fd_pr__res_high_po_1p41 l=4 mult=1
vlow low 0 0
xstrobe low 0 0 dvdd dvdd strobe sky130_fd_sc_hd__buf_2
xswap low 0 0 dvdd dvdd swap sky130_fd_sc_hd__buf_2
xdut vdd 0 inp inn swap strobe out gloss_comparator

.control
set num_threads=1
save xdut.plus xdut.minus
tran 2n 1.5u
let swing = v(xdut.plus) - v(xdut.minus)
meas tran settled avg swing from=1.3u to=1.5u
let crossing_level = (1 - exp(-1)) * settled
meas tran lowpass_crossing when swing = crossing_level rise = 1
echo "settled = $&settled"
echo "step_start = 10.5e-9"
echo "lowpass_crossing = $&lowpass_crossing"
.endc
.end
