core_tap: input capacitance of the core's rf input, coupling capacitor and gate bias included
.include $ROOT/build/xschem/gloss_dac.spice
.include $ROOT/build/xschem/gloss_feedback.spice

vsupply vdd 0 {vdd}

* 10 uA reference from a pfet mirror, as in the whole-circuit benches
iref_set ref_diode 0 10u
xref_diode ref_diode ref_diode vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0
xref_out iref ref_diode vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0

* the dac at mid code sets vg, vgd and vgr; the amplifier and buffer bias outputs go to vdd
vtap rf_in 0 dc 0 ac 1
xcore vdd 0 rf_in iref vg vgd vgr vrect vrep vdd vdd ib_dac vdd gloss_core
xdac vdd 0 ib_dac vg vgr vgd low low low low low low high low gloss_dac
vlow low 0 0
vhigh high 0 {vdd}

* hold nodes loaded by the feedback network, its output at the no-signal level
xfeedback vrect vrep vrep inp inn vrep 0 gloss_feedback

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
