GLOSS loop gain of the difference amplifier and both output followers

vdd vdd 0 {vdd}
vss vss 0 0

* bias from the core
xcore vdd vss rf_in iref vg vgd vgr vrect vrep ib_amp ib_buf ib_dac ib_out gloss_core
rrf rf_in 0 50
iref vdd iref 10u
rref vdd iref 10meg

* trim at midscale
xdac vdd vss ib_dac vg vgr vgd vss vss vss vss vss vss vdd vss gloss_dac

* amplifiers and network
xamp vdd vss inp inn amp_out ib_amp gloss_opamp
xfb vrect vrep vrep inp inn vout vss gloss_feedback
xbuf vdd vss vrep vrep_out ib_buf gloss_buffer
xfol vdd vss follower_in vout_f ib_out gloss_buffer
xr_follower amp_out follower_in vss sky130_fd_pr__res_high_po_1p41 L=33.6 mult=1
xc_follower follower_in vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=4 m=4

* amplifier probe, output side first
vprobe vout amp_out dc 0 ac 0
iprobe 0 amp_out dc 0 ac 0

* buffer probe: a current across its feedback strap is a series voltage
ivbuf vrep_out xbuf.sense dc 0 ac 0
iibuf 0 vrep_out dc 0 ac 0

* vout follower probe, the same way
ivfol vout_f xfol.sense dc 0 ac 0
iifol 0 vout_f dc 0 ac 0

* copy of the dc twin at the rectifier's operating point, for its ft; the source
* follows vrect through a probe source, so the core's currents are untouched
xft vdd vgd ft_source ft_source sky130_fd_pr__nfet_01v8 L=0.7 W=6.4 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
eft ft_source 0 vrect 0 1

* wiring estimates
cw_inp inp 0 3f
cw_inn inn 0 3f
cw_out vout 0 5f
cw_amp_out amp_out 0 20f
cw_first xamp.first 0 3f
cw_mirror xamp.mirror 0 3f
cw_tail xamp.tail 0 3f
cw_btail xbuf.tail 0 3f
cw_bmirror xbuf.mirror 0 3f
cw_ftail xfol.tail 0 3f
cw_fmirror xfol.mirror 0 3f

* fringe of R2 to substrate, beyond the area term in the kit model
cf_inp1 xfb.inp1 0 5f
cf_inp2 xfb.inp2 0 5f
cf_inp3 xfb.inp3 0 5f
cf_inp4 xfb.inp4 0 5f
cf_inp5 xfb.inp5 0 5f
cf_inp6 xfb.inp6 0 5f
cf_inp7 xfb.inp7 0 5f
cf_inp8 xfb.inp8 0 5f
cf_inp9 xfb.inp9 0 5f
cf_inp10 xfb.inp10 0 5f
cf_inp11 xfb.inp11 0 5f
cf_inp12 xfb.inp12 0 5f
cf_inp13 xfb.inp13 0 5f
cf_inp14 xfb.inp14 0 5f
cf_inp15 xfb.inp15 0 5f
cf_inp16 xfb.inp16 0 5f
cf_inp17 xfb.inp17 0 5f
cf_inp18 xfb.inp18 0 5f
cf_inp19 xfb.inp19 0 5f
cf_inn1 xfb.inn1 0 5f
cf_inn2 xfb.inn2 0 5f
cf_inn3 xfb.inn3 0 5f
cf_inn4 xfb.inn4 0 5f
cf_inn5 xfb.inn5 0 5f
cf_inn6 xfb.inn6 0 5f
cf_inn7 xfb.inn7 0 5f
cf_inn8 xfb.inn8 0 5f
cf_inn9 xfb.inn9 0 5f
cf_inn10 xfb.inn10 0 5f
cf_inn11 xfb.inn11 0 5f
cf_inn12 xfb.inn12 0 5f
cf_inn13 xfb.inn13 0 5f
cf_inn14 xfb.inn14 0 5f
cf_inn15 xfb.inn15 0 5f
cf_inn16 xfb.inn16 0 5f
cf_inn17 xfb.inn17 0 5f
cf_inn18 xfb.inn18 0 5f
cf_inn19 xfb.inn19 0 5f

* sampling inputs, switch closed (ron) or open
.param ron=1k
rs_out vout_f s_out {ron}
cs_out s_out 0 1p
cw_fol vout_f 0 2p
cw_rep vrep_out 0 2p
rs_rep vrep_out s_rep {ron}
cs_rep s_rep 0 1p

.control
set num_threads=1
op
print v(vrect) v(vrep) v(vout) v(vrep_out) v(vout_f) v(ib_amp) v(ib_buf) v(ib_out) v(xamp.tail) v(xbuf.tail) v(xfol.tail)
let ft_ghz = @m.xft.msky130_fd_pr__nfet_01v8[gm] / (2 * pi * @m.xft.msky130_fd_pr__nfet_01v8[cgg]) / 1e9
let ft_id_ua = 1e6 * @m.xft.msky130_fd_pr__nfet_01v8[id]
echo "rectifier_ft_ghz = $&ft_ghz"
echo "rectifier_id_ua = $&ft_id_ua"

foreach r 1k 1g
  alterparam ron=$r
  reset

  * amplifier, series voltage then shunt current
  alter vprobe acmag=1
  ac dec 40 1k 10g
  let tv = -v(amp_out)/v(vout)
  let gain = v(amp_out)/(v(inp)-v(inn))
  let gaindb = db(gain)
  meas ac gain_1meg find gaindb at=1e6
  let gbw_mhz = 10^(gain_1meg/20)
  echo "amp_gbw_mhz = $&gbw_mhz"
  set vplot = $curplot
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 40 1k 10g
  let ib = -i(vprobe)
  let ti = (1-ib)/ib
  let t = ({$vplot}.tv*ti-1)/({$vplot}.tv+ti+2)
  let tdb = db(t)
  meas ac amp_fc when tdb=0 fall=1
  wrdata amp_loop_{$r}.txt t
  alter iprobe acmag=0
  let dc_db = tdb[0]
  let fc_mhz = amp_fc/1e6
  echo "amp_loop_dc_db = $&dc_db"
  echo "amp_crossover_mhz = $&fc_mhz"

  * buffer, series voltage then shunt current
  alter ivbuf acmag=1
  ac dec 40 1k 10g
  let bv = -v(vrep_out)/v(xbuf.sense)
  let strap = real(v(xbuf.sense)-v(vrep_out))
  set bplot = $curplot
  alter ivbuf acmag=0
  alter iibuf acmag=1
  ac dec 40 1k 10g
  let ibs = (v(vrep_out)-v(xbuf.sense))/{$bplot}.strap
  let bti = (1-ibs)/ibs
  let bt = ({$bplot}.bv*bti-1)/({$bplot}.bv+bti+2)
  let btdb = db(bt)
  meas ac buf_fc when btdb=0 fall=1
  wrdata buffer_loop_{$r}.txt bt
  alter iibuf acmag=0
  let bdc_db = btdb[0]
  let bfc_mhz = buf_fc/1e6
  echo "buffer_loop_dc_db = $&bdc_db"
  echo "buffer_crossover_mhz = $&bfc_mhz"

  * vout follower
  alter ivfol acmag=1
  ac dec 40 1k 10g
  let fv = -v(vout_f)/v(xfol.sense)
  let fstrap = real(v(xfol.sense)-v(vout_f))
  set fplot = $curplot
  alter ivfol acmag=0
  alter iifol acmag=1
  ac dec 40 1k 10g
  let ifs = (v(vout_f)-v(xfol.sense))/{$fplot}.fstrap
  let fti = (1-ifs)/ifs
  let ft = ({$fplot}.fv*fti-1)/({$fplot}.fv+fti+2)
  let ftdb = db(ft)
  meas ac fol_fc when ftdb=0 fall=1
  wrdata follower_loop_{$r}.txt ft
  alter iifol acmag=0
  let ffc_mhz = fol_fc/1e6
  echo "follower_crossover_mhz = $&ffc_mhz"
end
.endc
.end
