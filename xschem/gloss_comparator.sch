v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -700 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 0 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 -480 0 0 {name=p4 lab=inn}
C {ipin.sym} -200 480 0 0 {name=p5 lab=swap}
C {ipin.sym} 340 480 0 0 {name=p6 lab=clk}
C {opin.sym} 2800 480 0 0 {name=p7 lab=out}
T {input low-pass} -120 -800 0 0 0.4 0.4 {}
T {input swap} 420 -800 0 0 0.4 0.4 {}
T {strongarm} 2160 -800 0 0 0.4 0.4 {}
T {clock and swap drivers} -100 200 0 0 0.4 0.4 {}
T {set-reset latch} 720 200 0 0 0.4 0.4 {}
T {output} 1920 200 0 0 0.4 0.4 {}
N -200 -700 2330 -700 {lab=vdd}
N 2330 -700 2360 -700 {lab=vdd}
N -200 0 -20 0 {lab=vss}
N -20 0 160 0 {lab=vss}
N 160 0 1960 0 {lab=vss}
N 1960 0 2060 0 {lab=vss}
N 2060 0 2160 0 {lab=vss}
N 2160 0 2500 0 {lab=vss}
N 2500 0 2600 0 {lab=vss}
N 2600 0 2720 0 {lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -170 0 0 {name=R1 L=93 model=res_high_po_0p35 spiceprefix=X mult=1}
T {93 um, so that the
extracted low-pass is
284 ns at ss_85C_1v62
with res and cap high,
under the 300 ns wait
(100 um gave 305)} -190 -150 0 0 0.2 0.2 {}
N -200 -200 0 -200 {lab=inp}
N -20 -170 -20 0 {lab=vss}
N 0 -140 0 -120 {lab=fp}
N 0 -120 160 -120 {lab=fp}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -450 0 0 {name=R2 L=93 model=res_high_po_0p35 spiceprefix=X mult=1}
T {equal to R1} -180 -430 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -450 0 0 {name=l1 sig_type=std_logic lab=vss}
N -200 -480 0 -480 {lab=inn}
N 0 -420 0 -400 {lab=fn}
N 0 -400 160 -400 {lab=fn}
N 160 -400 300 -400 {lab=fn}
N 300 -400 300 -160 {lab=fn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -90 0 0 {name=C1 model=cap_mim_m3_1 W=22.34 L=22.34 MF=2 spiceprefix=X}
T {2 pF in two units, the kit's
largest MIM being 30 um square} 180 -50 0 0 0.2 0.2 {}
N 160 -60 160 0 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -370 0 0 {name=C2 model=cap_mim_m3_1 W=22.34 L=22.34 MF=2 spiceprefix=X}
T {equal to C1} 180 -320 0 0 0.2 0.2 {}
C {lab_pin.sym} 160 -340 0 1 {name=l2 sig_type=std_logic lab=vss}
N 300 -160 540 -160 {lab=fn}
N 540 -160 900 -160 {lab=fn}
N 160 -120 1260 -120 {lab=fp}
N 1260 -120 1620 -120 {lab=fp}
N 540 -420 1260 -420 {lab=plus}
N 1260 -420 2120 -420 {lab=plus}
N 900 -340 1620 -340 {lab=minus}
N 1620 -340 2460 -340 {lab=minus}
N 2460 -340 2460 -420 {lab=minus}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 0 {name=MISP L=0.15 W=0.84 nf=1 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 560 0 0 {name=MISN L=0.15 W=0.42 nf=1 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum inverter,
swap holds through
each search} -180 620 0 0 0.2 0.2 {}
N -200 480 80 480 {lab=swap}
N 80 400 80 480 {lab=swap}
N 80 480 80 560 {lab=swap}
N 120 430 120 480 {lab=swapb}
N 120 480 120 530 {lab=swapb}
N 120 480 200 480 {lab=swapb}
C {lab_pin.sym} 200 480 0 1 {name=l30 sig_type=std_logic lab=swapb}
N 120 370 120 300 {lab=vdd}
N 120 400 150 400 {lab=vdd}
N 150 400 150 300 {lab=vdd}
N 120 560 150 560 {lab=vss}
N 150 560 150 590 {lab=vss}
N 150 590 120 590 {lab=vss}
N 120 590 120 820 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -250 2 1 {name=MSN1 L=0.15 W=4 nf=1 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -250 0 0 {name=l11 sig_type=std_logic lab=swapb}
C {lab_pin.sym} 1160 -250 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -250 0 0 {name=MSP1 L=0.15 W=4 nf=1 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -250 0 0 {name=l13 sig_type=std_logic lab=swap}
C {lab_pin.sym} 1360 -250 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {equal to MSN2
and MSP2} 1100 -90 0 0 0.2 0.2 {}
N 1160 -220 1260 -220 {lab=fp}
N 1260 -220 1360 -220 {lab=fp}
N 1260 -220 1260 -120 {lab=fp}
N 1160 -280 1260 -280 {lab=plus}
N 1260 -280 1360 -280 {lab=plus}
N 1260 -280 1260 -420 {lab=plus}
C {sky130_fd_pr/nfet_01v8.sym} 420 -250 2 1 {name=MSN2 L=0.15 W=4 nf=1 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -250 0 0 {name=l3 sig_type=std_logic lab=swap}
C {lab_pin.sym} 440 -250 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 -250 0 0 {name=MSP2 L=0.15 W=4 nf=1 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -250 0 0 {name=l5 sig_type=std_logic lab=swapb}
C {lab_pin.sym} 640 -250 0 1 {name=l6 sig_type=std_logic lab=vdd}
T {4/0.15 each, wide so that
kickback through the
switches stays small} 380 -90 0 0 0.2 0.2 {}
N 440 -220 540 -220 {lab=fn}
N 540 -220 640 -220 {lab=fn}
N 540 -220 540 -160 {lab=fn}
N 440 -280 540 -280 {lab=plus}
N 540 -280 640 -280 {lab=plus}
N 540 -280 540 -420 {lab=plus}
C {sky130_fd_pr/nfet_01v8.sym} 780 -250 2 1 {name=MSN3 L=0.15 W=4 nf=1 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 -250 0 0 {name=l7 sig_type=std_logic lab=swapb}
C {lab_pin.sym} 800 -250 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 -250 0 0 {name=MSP3 L=0.15 W=4 nf=1 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -250 0 0 {name=l9 sig_type=std_logic lab=swap}
C {lab_pin.sym} 1000 -250 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {equal to MSN2
and MSP2} 740 -90 0 0 0.2 0.2 {}
N 800 -220 900 -220 {lab=fn}
N 900 -220 1000 -220 {lab=fn}
N 900 -220 900 -160 {lab=fn}
N 800 -280 900 -280 {lab=minus}
N 900 -280 1000 -280 {lab=minus}
N 900 -280 900 -340 {lab=minus}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -250 2 1 {name=MSN4 L=0.15 W=4 nf=1 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -250 0 0 {name=l15 sig_type=std_logic lab=swap}
C {lab_pin.sym} 1520 -250 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -250 0 0 {name=MSP4 L=0.15 W=4 nf=1 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -250 0 0 {name=l17 sig_type=std_logic lab=swapb}
C {lab_pin.sym} 1720 -250 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {equal to MSN2
and MSP2} 1460 -90 0 0 0.2 0.2 {}
N 1520 -220 1620 -220 {lab=fp}
N 1620 -220 1720 -220 {lab=fp}
N 1620 -220 1620 -120 {lab=fp}
N 1520 -280 1620 -280 {lab=minus}
N 1620 -280 1720 -280 {lab=minus}
N 1620 -280 1620 -340 {lab=minus}
C {sky130_fd_pr/pfet_01v8.sym} 460 400 0 0 {name=MICP L=0.15 W=4 nf=1 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 560 0 0 {name=MICN L=0.15 W=2 nf=1 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4 and 2 wide, so that clkb
drives the tail and the four
resets with a sharp edge} 200 620 0 0 0.2 0.2 {}
N 340 480 440 480 {lab=clk}
N 440 400 440 480 {lab=clk}
N 440 480 440 560 {lab=clk}
N 480 430 480 480 {lab=clkb}
N 480 480 480 530 {lab=clkb}
N 480 480 560 480 {lab=clkb}
C {lab_pin.sym} 560 480 0 1 {name=l31 sig_type=std_logic lab=clkb}
N 480 370 480 300 {lab=vdd}
N 480 400 510 400 {lab=vdd}
N 510 400 510 300 {lab=vdd}
N 480 560 510 560 {lab=vss}
N 510 560 510 590 {lab=vss}
N 510 590 480 590 {lab=vss}
N 480 590 480 820 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2310 -600 0 0 {name=MT L=0.15 W=4 nf=2 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {tail 4/0.15 in triode,
the pair sets the current} 2430 -650 0 0 0.2 0.2 {}
C {lab_pin.sym} 2290 -600 0 0 {name=l19 sig_type=std_logic lab=clkb}
N 2330 -630 2330 -700 {lab=vdd}
N 2330 -600 2360 -600 {lab=vdd}
N 2360 -600 2360 -700 {lab=vdd}
N 2330 -570 2330 -540 {lab=tail}
N 2160 -540 2330 -540 {lab=tail}
N 2330 -540 2500 -540 {lab=tail}
N 2160 -540 2160 -450 {lab=tail}
N 2500 -540 2500 -450 {lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 2140 -420 0 0 {name=M1 L=1.2 W=80 nf=2 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {80/1.2, 96 um2, sized with
the cross pairs for 0.90 mV
sigma (30 samples at
ss_m20C_1v62)} 1820 -540 0 0 0.2 0.2 {}
N 2160 -420 2260 -420 {lab=vdd}
C {lab_pin.sym} 2260 -420 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2480 -420 0 0 {name=M2 L=1.2 W=80 nf=2 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {equal to M1} 2640 -460 0 0 0.2 0.2 {}
N 2500 -420 2600 -420 {lab=vdd}
C {lab_pin.sym} 2600 -420 0 1 {name=l21 sig_type=std_logic lab=vdd}
N 2160 -390 2160 -300 {lab=p1}
N 2160 -300 2160 -270 {lab=p1}
N 2500 -390 2500 -300 {lab=p2}
N 2500 -300 2500 -270 {lab=p2}
C {sky130_fd_pr/pfet_01v8.sym} 2180 -240 0 1 {name=M3 L=0.5 W=32 nf=2 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2160 -240 2060 -240 {lab=vdd}
C {lab_pin.sym} 2060 -240 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2480 -240 0 0 {name=M4 L=0.5 W=32 nf=2 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2500 -240 2600 -240 {lab=vdd}
C {lab_pin.sym} 2600 -240 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {32/0.5 and 16 um2 for M3
and M4, because their
mismatch reaches the input
nearly unattenuated} 2840 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 -70 0 1 {name=M5 L=0.5 W=8 nf=1 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2480 -70 0 0 {name=M6 L=0.5 W=8 nf=1 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {8/0.5 for M5 and M6, short
for regeneration near vdd =
Vtn + |Vtp| at ss_m20C_1v62} 2840 -120 0 0 0.2 0.2 {}
N 2160 -210 2160 -190 {lab=x}
N 2160 -190 2160 -160 {lab=x}
N 2160 -160 2160 -100 {lab=x}
N 2160 -190 2460 -190 {lab=x}
N 2460 -240 2460 -190 {lab=x}
N 2460 -190 2460 -70 {lab=x}
N 2500 -210 2500 -160 {lab=y}
N 2500 -160 2500 -120 {lab=y}
N 2500 -120 2500 -100 {lab=y}
N 2500 -120 2200 -120 {lab=y}
N 2200 -240 2200 -120 {lab=y}
N 2200 -120 2200 -70 {lab=y}
N 2160 -70 2130 -70 {lab=vss}
N 2130 -70 2130 -40 {lab=vss}
N 2130 -40 2160 -40 {lab=vss}
N 2160 -40 2160 0 {lab=vss}
N 2500 -70 2530 -70 {lab=vss}
N 2530 -70 2530 -40 {lab=vss}
N 2530 -40 2500 -40 {lab=vss}
N 2500 -40 2500 0 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1940 -270 0 0 {name=MR1 L=0.3 W=2 nf=1 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -270 0 0 {name=l24 sig_type=std_logic lab=clkb}
N 2160 -300 1960 -300 {lab=p1}
N 1960 -270 1990 -270 {lab=vss}
N 1990 -270 1990 -240 {lab=vss}
N 1990 -240 1960 -240 {lab=vss}
N 1960 -240 1960 0 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2740 -270 0 1 {name=MR2 L=0.3 W=2 nf=1 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2760 -270 0 1 {name=l26 sig_type=std_logic lab=clkb}
N 2500 -300 2720 -300 {lab=p2}
N 2720 -270 2690 -270 {lab=vss}
N 2690 -270 2690 -240 {lab=vss}
N 2690 -240 2720 -240 {lab=vss}
N 2720 -240 2720 0 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2040 -130 0 0 {name=MR3 L=0.3 W=2 nf=1 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 0 {name=l25 sig_type=std_logic lab=clkb}
N 2160 -160 2060 -160 {lab=x}
N 2060 -130 2090 -130 {lab=vss}
N 2090 -130 2090 -100 {lab=vss}
N 2090 -100 2060 -100 {lab=vss}
N 2060 -100 2060 0 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2620 -130 0 1 {name=MR4 L=0.3 W=2 nf=1 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2640 -130 0 1 {name=l27 sig_type=std_logic lab=clkb}
N 2500 -160 2600 -160 {lab=y}
N 2600 -130 2570 -130 {lab=vss}
N 2570 -130 2570 -100 {lab=vss}
N 2570 -100 2600 -100 {lab=vss}
N 2600 -100 2600 0 {lab=vss}
T {resets MR1 to MR4 pull p1, p2,
x and y low while clk is low,
2/0.3 and alike for matching,
and their junctions clamp p1 and
p2, which the pair pulls below
ground at the strobe} 2840 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 60 300 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 820 0 0 {name=l29 sig_type=std_logic lab=vss}
N 60 300 120 300 {lab=vdd}
N 120 300 150 300 {lab=vdd}
N 150 300 480 300 {lab=vdd}
N 480 300 510 300 {lab=vdd}
N 510 300 780 300 {lab=vdd}
N 780 300 810 300 {lab=vdd}
N 810 300 960 300 {lab=vdd}
N 960 300 990 300 {lab=vdd}
N 990 300 1130 300 {lab=vdd}
N 1130 300 1160 300 {lab=vdd}
N 1160 300 1400 300 {lab=vdd}
N 1400 300 1430 300 {lab=vdd}
N 1430 300 1570 300 {lab=vdd}
N 1570 300 1600 300 {lab=vdd}
N 1600 300 1730 300 {lab=vdd}
N 1730 300 1760 300 {lab=vdd}
N 1760 300 1980 300 {lab=vdd}
N 1980 300 2010 300 {lab=vdd}
N 60 820 120 820 {lab=vss}
N 120 820 480 820 {lab=vss}
N 480 820 780 820 {lab=vss}
N 780 820 960 820 {lab=vss}
N 960 820 1600 820 {lab=vss}
N 1600 820 1760 820 {lab=vss}
N 1760 820 1980 820 {lab=vss}
N 1980 820 2080 820 {lab=vss}
N 2080 820 2200 820 {lab=vss}
N 2200 820 2300 820 {lab=vss}
N 2300 820 2400 820 {lab=vss}
N 2400 820 2500 820 {lab=vss}
N 2500 820 2600 820 {lab=vss}
N 2600 820 2700 820 {lab=vss}
N 2700 820 2800 820 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 760 400 0 0 {name=MIXP L=0.15 W=0.84 nf=1 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 560 0 0 {name=MIXN L=0.15 W=0.42 nf=1 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum inverters
load x and y alike} 600 620 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 480 0 0 {name=l32 sig_type=std_logic lab=x}
N 680 480 740 480 {lab=x}
N 740 400 740 480 {lab=x}
N 740 480 740 560 {lab=x}
N 780 430 780 480 {lab=xb}
N 780 480 780 530 {lab=xb}
N 780 480 920 480 {lab=xb}
N 780 370 780 300 {lab=vdd}
N 780 400 810 400 {lab=vdd}
N 810 400 810 300 {lab=vdd}
N 780 560 810 560 {lab=vss}
N 810 560 810 590 {lab=vss}
N 810 590 780 590 {lab=vss}
N 780 590 780 820 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1780 400 0 1 {name=MIYP L=0.15 W=0.84 nf=1 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1780 560 0 1 {name=MIYN L=0.15 W=0.42 nf=1 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {equal to MIX} 1800 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1860 480 0 1 {name=l35 sig_type=std_logic lab=y}
N 1800 480 1860 480 {lab=y}
N 1800 400 1800 480 {lab=y}
N 1800 480 1800 560 {lab=y}
N 1760 430 1760 480 {lab=yb}
N 1760 480 1760 530 {lab=yb}
N 1760 480 1640 480 {lab=yb}
N 1760 370 1760 300 {lab=vdd}
N 1760 400 1730 400 {lab=vdd}
N 1730 400 1730 300 {lab=vdd}
N 1760 560 1730 560 {lab=vss}
N 1730 560 1730 590 {lab=vss}
N 1730 590 1760 590 {lab=vss}
N 1760 590 1760 820 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1620 400 0 1 {name=MNQPA L=0.15 W=0.84 nf=1 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1380 400 0 0 {name=MNQPB L=0.15 W=0.84 nf=1 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1620 560 0 1 {name=MNQNA L=0.15 W=0.84 nf=1 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1600 560 1500 560 {lab=vss}
C {lab_pin.sym} 1500 560 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1580 680 0 0 {name=MNQNB L=0.15 W=0.84 nf=1 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {equal to MNQB} 1380 700 0 0 0.2 0.2 {}
N 1640 400 1640 480 {lab=yb}
N 1640 480 1640 560 {lab=yb}
N 1360 400 1360 460 {lab=qb}
N 1360 460 1360 680 {lab=qb}
N 1360 680 1560 680 {lab=qb}
N 1360 680 1360 780 {lab=qb}
N 1600 430 1600 500 {lab=q}
N 1600 500 1600 530 {lab=q}
N 1400 430 1400 500 {lab=q}
N 1400 500 1600 500 {lab=q}
N 1400 500 1200 500 {lab=q}
N 1600 590 1600 650 {lab=mnq_mid}
N 1600 680 1630 680 {lab=vss}
N 1630 680 1630 710 {lab=vss}
N 1630 710 1600 710 {lab=vss}
N 1600 710 1600 820 {lab=vss}
N 1600 370 1600 300 {lab=vdd}
N 1600 400 1570 400 {lab=vdd}
N 1570 400 1570 300 {lab=vdd}
N 1400 370 1400 300 {lab=vdd}
N 1400 400 1430 400 {lab=vdd}
N 1430 400 1430 300 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 940 400 0 0 {name=MNQBPA L=0.15 W=0.84 nf=1 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1180 400 0 1 {name=MNQBPB L=0.15 W=0.84 nf=1 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 940 560 0 0 {name=MNQBNA L=0.15 W=0.84 nf=1 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 960 560 1060 560 {lab=vss}
C {lab_pin.sym} 1060 560 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 680 0 1 {name=MNQBNB L=0.15 W=0.84 nf=1 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.84/0.15 nands hold the
decision while x and y
are reset low} 1010 700 0 0 0.2 0.2 {}
N 920 400 920 480 {lab=xb}
N 920 480 920 560 {lab=xb}
N 1200 400 1200 500 {lab=q}
N 1200 500 1200 680 {lab=q}
N 1200 680 1000 680 {lab=q}
N 960 430 960 460 {lab=qb}
N 960 460 960 530 {lab=qb}
N 1160 430 1160 460 {lab=qb}
N 960 460 1160 460 {lab=qb}
N 1160 460 1360 460 {lab=qb}
N 960 590 960 650 {lab=mnqb_mid}
N 960 680 930 680 {lab=vss}
N 930 680 930 710 {lab=vss}
N 930 710 960 710 {lab=vss}
N 960 710 960 820 {lab=vss}
N 960 370 960 300 {lab=vdd}
N 960 400 990 400 {lab=vdd}
N 990 400 990 300 {lab=vdd}
N 1160 370 1160 300 {lab=vdd}
N 1160 400 1130 400 {lab=vdd}
N 1130 400 1130 300 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1960 400 0 0 {name=MIOP L=0.15 W=1.68 nf=1 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1960 560 0 0 {name=MION L=0.15 W=0.84 nf=1 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {twice the minimum,
drives the input of
the controller} 2100 580 0 0 0.2 0.2 {}
N 1360 780 1940 780 {lab=qb}
N 1940 400 1940 560 {lab=qb}
N 1940 560 1940 780 {lab=qb}
N 1980 430 1980 480 {lab=out}
N 1980 480 1980 530 {lab=out}
N 1980 480 2080 480 {lab=out}
N 2080 480 2800 480 {lab=out}
N 1980 370 1980 300 {lab=vdd}
N 1980 400 2010 400 {lab=vdd}
N 2010 400 2010 300 {lab=vdd}
N 1980 560 2010 560 {lab=vss}
N 2010 560 2010 590 {lab=vss}
N 2010 590 1980 590 {lab=vss}
N 1980 590 1980 820 {lab=vss}
C {lab_wire.sym} 230 -400 0 0 {name=l43 sig_type=std_logic lab=fn}
C {lab_wire.sym} 1000 -120 0 0 {name=l44 sig_type=std_logic lab=fp}
C {lab_wire.sym} 1700 -420 0 0 {name=l45 sig_type=std_logic lab=plus}
C {lab_wire.sym} 1700 -340 0 0 {name=l46 sig_type=std_logic lab=minus}
C {lab_wire.sym} 2240 -540 0 0 {name=l47 sig_type=std_logic lab=tail}
C {lab_wire.sym} 2160 -370 0 0 {name=l48 sig_type=std_logic lab=p1}
C {lab_wire.sym} 2500 -370 0 0 {name=l49 sig_type=std_logic lab=p2}
C {lab_wire.sym} 2160 -130 0 0 {name=l50 sig_type=std_logic lab=x}
C {lab_wire.sym} 2500 -140 0 0 {name=l51 sig_type=std_logic lab=y}
C {lab_wire.sym} 850 480 0 0 {name=l52 sig_type=std_logic lab=xb}
C {lab_wire.sym} 1060 460 0 0 {name=l53 sig_type=std_logic lab=qb}
C {lab_wire.sym} 1500 500 0 0 {name=l54 sig_type=std_logic lab=q}
C {lab_wire.sym} 1700 480 0 0 {name=l55 sig_type=std_logic lab=yb}
C {lab_wire.sym} 960 620 0 0 {name=l56 sig_type=std_logic lab=mnqb_mid}
C {lab_wire.sym} 1600 620 0 0 {name=l57 sig_type=std_logic lab=mnq_mid}
