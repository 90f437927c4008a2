v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 300 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -40 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 -100 0 0 {name=p4 lab=inn}
C {opin.sym} 960 0 0 0 {name=p5 lab=out}
C {iopin.sym} -200 -240 0 1 {name=p6 lab=ib}
T {bias} 40 -490 0 0 0.4 0.4 {}
T {input stage} 260 -490 0 0 0.4 0.4 {}
T {output stage} 700 -490 0 0 0.4 0.4 {}
N -200 -400 50 -400 {lab=vdd}
N 50 -400 80 -400 {lab=vdd}
N 80 -400 280 -400 {lab=vdd}
N 280 -400 310 -400 {lab=vdd}
N 310 -400 840 -400 {lab=vdd}
N 840 -400 870 -400 {lab=vdd}
N -200 300 250 300 {lab=vss}
N 250 300 280 300 {lab=vss}
N 280 300 480 300 {lab=vss}
N 480 300 510 300 {lab=vss}
N 510 300 840 300 {lab=vss}
N 840 300 870 300 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 1 {name=M0 L=1 W=40 nf=1 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {bias diode, 10 uA,
four 10/1 fingers,
the unit of M7 and M6} -150 -370 0 0 0.2 0.2 {}
N 80 -330 80 -400 {lab=vdd}
N 80 -300 50 -300 {lab=vdd}
N 50 -300 50 -400 {lab=vdd}
N 80 -270 80 -240 {lab=ib}
N -200 -240 80 -240 {lab=ib}
N 80 -240 140 -240 {lab=ib}
N 140 -240 140 -300 {lab=ib}
N 120 -300 140 -300 {lab=ib}
N 140 -300 240 -300 {lab=ib}
C {sky130_fd_pr/pfet_01v8.sym} 260 -300 0 0 {name=M7 L=1 W=120 nf=3 mult=1
ad=17.4
as=20.3
pd=123.5
ps=144.1
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {tail, 30 uA,
three units of M0} 390 -330 0 0 0.2 0.2 {}
N 280 -330 280 -400 {lab=vdd}
N 280 -300 310 -300 {lab=vdd}
N 310 -300 310 -400 {lab=vdd}
N 280 -270 280 -180 {lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 260 -100 0 0 {name=M1 L=0.5 W=240 nf=4 mult=1
ad=34.8
as=37.7
pd=247
ps=267.5
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {wide and short, in weak
inversion, so vsg fits
at 0.3 V input} 60 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 1 {name=M2 L=0.5 W=240 nf=4 mult=1
ad=34.8
as=37.7
pd=247
ps=267.5
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {120 um2 for 1 mV
sigma, n-wells tied
to the tail} 500 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -100 0 1 {name=l1 sig_type=std_logic lab=inp}
N -200 -100 240 -100 {lab=inn}
N 280 -180 280 -130 {lab=tail}
N 280 -180 310 -180 {lab=tail}
N 310 -180 450 -180 {lab=tail}
N 450 -180 480 -180 {lab=tail}
N 480 -180 480 -130 {lab=tail}
N 280 -100 310 -100 {lab=tail}
N 310 -100 310 -180 {lab=tail}
N 480 -100 450 -100 {lab=tail}
N 450 -100 450 -180 {lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 1 {name=M3 L=4 W=12 nf=2 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long load, small
share of the offset} 100 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 100 0 0 {name=M4 L=4 W=12 nf=2 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {equal to M3} 520 140 0 0 0.2 0.2 {}
N 280 -70 280 0 {lab=mirror}
N 280 0 280 70 {lab=mirror}
N 280 0 380 0 {lab=mirror}
N 380 0 380 100 {lab=mirror}
N 320 100 380 100 {lab=mirror}
N 380 100 440 100 {lab=mirror}
N 480 -70 480 0 {lab=first}
N 480 0 480 70 {lab=first}
N 480 0 640 0 {lab=first}
N 280 130 280 300 {lab=vss}
N 280 100 250 100 {lab=vss}
N 250 100 250 300 {lab=vss}
N 480 130 480 300 {lab=vss}
N 480 100 510 100 {lab=vss}
N 510 100 510 300 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 100 0 0 {name=M5 L=4 W=32 nf=2 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same current density
as M3, so no
systematic offset} 920 110 0 0 0.2 0.2 {}
N 640 0 640 100 {lab=first}
N 640 100 800 100 {lab=first}
N 840 130 840 300 {lab=vss}
N 840 100 870 100 {lab=vss}
N 870 100 870 300 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 820 -100 0 0 {name=M6 L=1 W=160 nf=4 mult=1
ad=23.2
as=26.1
pd=164.6
ps=185.2
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {40 uA, four units
of M0, halved to hold
the supply current} 920 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -100 0 0 {name=l2 sig_type=std_logic lab=ib}
N 840 -130 840 -400 {lab=vdd}
N 840 -100 870 -100 {lab=vdd}
N 870 -100 870 -400 {lab=vdd}
N 840 -70 840 -60 {lab=out}
N 840 -60 840 0 {lab=out}
N 840 0 840 70 {lab=out}
N 840 0 960 0 {lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -60 3 0 {name=C1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
T {0.30 pF miller, GBW
87 to 131 MHz over
the corners} 620 -210 0 0 0.2 0.2 {}
N 640 0 640 -60 {lab=first}
N 640 -60 690 -60 {lab=first}
N 750 -60 840 -60 {lab=out}
C {lab_wire.sym} 380 -180 0 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_wire.sym} 330 0 0 0 {name=l4 sig_type=std_logic lab=mirror}
C {lab_wire.sym} 560 0 0 0 {name=l5 sig_type=std_logic lab=first}
