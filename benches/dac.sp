dac: current into the replica gate at the codes around each major carry
.options reltol=1e-5

vsupply vdd 0 {vdd}

* 10 uA reference from a pfet mirror, as in the whole-circuit benches
iref_set ref_diode 0 10u
xref_diode ref_diode ref_diode vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0
xref_out iref ref_diode vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0

* the core biases the dac and loads it through Rt, so vgr falls with the code as in the
* circuit; its other bias outputs go to vdd
xcore vdd 0 0 iref vg vgd vgr vrect vrep vdd vdd ib_dac vdd gloss_core
vsense_r vgr dac_vgr 0
xdut vdd 0 ib_dac vg dac_vgr vgd b0 b1 b2 b3 b4 b5 b6 half gloss_dac

vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vb6 b6 0 0
vhalf half 0 0

.control
set num_threads=1
save vsense_r#branch vdd
op
let supply = v(vdd)
set supply = $&supply
destroy all
foreach code 0 7 8 15 16 31 32 63 64 127
  let rest = $code
  foreach bit 0 1 2 3 4 5 6
    let drive = $supply * (rest - 2 * floor(rest / 2))
    alter vb$bit dc = $&drive
    let rest = floor(rest / 2)
  end
  op
  let sink = i(vsense_r)
  echo "code $code $&sink"
  destroy all
end
quit
.endc
.end
