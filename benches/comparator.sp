comparator: input offset by bisection with the swap low and high, decision time and input low-pass time constant
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* the trip is resolved to 16 uV, so the newton tolerance is tighter than the default
.options reltol=1e-5

.param common_mode=0.3

vsupply vdd 0 {vdd}
vdigital dvdd 0 {dvdd}

* inputs at the common mode of vout through about 1 kOhm, the followers' output resistance
vcommon common 0 {common_mode}
vhalf_p source_p common dc 0
vhalf_n common source_n dc 0
vstep step_p source_p pulse(0 0 10n 1n 1n 10u 20u)
xsource_p step_p inp 0 sky130_fd_pr__res_high_po_1p41 l=4 mult=1
xsource_n source_n inn 0 sky130_fd_pr__res_high_po_1p41 l=4 mult=1

* strobe and swap through the controller's output buffers, 100 ps edges as from its bridge
vstrobe strobe_a 0 pulse(0 {dvdd} 5n 100p 100p 49.9n 100n)
xstrobe strobe_a 0 0 dvdd dvdd strobe sky130_fd_sc_hd__buf_2
vswap swap_a 0 dc 0
xswap swap_a 0 0 dvdd dvdd swap sky130_fd_sc_hd__buf_2

xdut vdd 0 inp inn swap strobe out gloss_comparator

* controller input bridge
aload [%vd(out 0)] [out_d] comparator_load
.model comparator_load adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p

.control
set num_threads=1
save vdd dvdd out strobe xdut.x xdut.y xdut.plus xdut.minus

* logic supply, for the swap level
tran 0.1n 1n
let logic_value = v(dvdd)[0]
set logic_supply = "$&logic_value"
destroy all

* bisection over inp - inn from -16 to 16 mV, with the swap low and then high
* Each trial starts from an operating point with the comparator in reset and takes one
* strobe, as a decision does after the controller's wait. With the swap high a high output
* means inp below inn.
foreach swap_state 0 1
  let swap_volts = $swap_state * $logic_supply
  alter vswap dc = $&swap_volts
  set low = -16e-3
  set high = 16e-3
  let count = 1
  repeat 13
    if count eq 1
      let trial = $low
    else
      if count eq 2
        let trial = $high
      else
        let trial = ($low + $high) / 2
      end
    end
    let half_trial = trial / 2
    alter vhalf_p dc = $&half_trial
    alter vhalf_n dc = $&half_trial
    tran 0.5n 55n
    let final = length(time) - 1
    let decision = v(out)[final]
    let supply = v(vdd)[final]
    echo "trial $swap_state $&trial $&decision $&supply"
    set middle = "$&trial"
    if count gt 2
      let above = (decision gt supply / 2) ne ($swap_state eq 1)
      if above
        set high = $middle
      else
        set low = $middle
      end
    end
    let count = count + 1
    destroy all
  end
  if $swap_state eq 0
    let trip_value = ($low + $high) / 2
    set trip_straight = "$&trip_value"
  end
end
alter vswap dc = 0

* decision time, 1 mV on each side of the trip with the swap low
foreach overdrive -1e-3 1e-3
  let half_trial = ($trip_straight + $overdrive) / 2
  alter vhalf_p dc = $&half_trial
  alter vhalf_n dc = $&half_trial
  tran 0.05n 55n
  let logic_half = v(dvdd)[0] / 2
  let analog_half = v(vdd)[0] / 2
  let spread = abs(v(xdut.x) - v(xdut.y))
  meas tran strobe_edge when v(strobe) = logic_half rise = 1
  meas tran latch_regenerated when spread = analog_half rise = 1
  echo "decision $overdrive $&strobe_edge $&latch_regenerated"
  destroy all
end

* input low-pass, 10 mV step on inp with the strobe held low
alter vhalf_p dc = 0
alter vhalf_n dc = 0
alter @vstrobe[pulse] = [ 0 0 5n 100p 100p 49.9n 100n ]
alter @vstep[pulse] = [ 0 10m 10n 1n 1n 10u 20u ]
tran 2n 1u
let swing = v(xdut.plus) - v(xdut.minus)
meas tran lowpass_crossing when swing = 6.3212m rise = 1
echo "lowpass 10.5e-9 $&lowpass_crossing"
quit
.endc
.end
