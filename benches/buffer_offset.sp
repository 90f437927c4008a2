GLOSS output follower offset, with the ADC sampling load

vdd vdd 0 {vdd}

* 10 uA sunk from ib by an nfet mirror, as the core's buffer bias
iref vdd ref 10u
xref ref ref 0 0 sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
xsink ib ref 0 0 sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0

* replica level in, sampling switch closed
vin in 0 0.33
xbuf vdd 0 in out ib gloss_buffer
cwire out 0 2p
rswitch out sample 1k
csample sample 0 1p

.control
set num_threads=1
op
let offset = 1000 * (v(out) - v(in))
print v(out) v(ib) v(xbuf.tail)
echo "offset_mv = $&offset"
.endc
.end
